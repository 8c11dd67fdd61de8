# ---------------------------------------------------------------------------
# Makefile
# Set-up, build, audit and tests of TACT
# ---------------------------------------------------------------------------
JOBS ?= $(shell nproc)

# CI sample at the slow and fast corners (README Section 8). The flip-flops
# and a221oi_1 are measured there by make audit only, because their
# transients would take a 2-core CI run past 45 minutes.
SKY130HD_SAMPLE = sky130_fd_sc_hd__nor2_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2 \
                  sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4
SG13G2_SAMPLE   = sg13g2_nor2_2 sg13g2_inv_1 sg13g2_ebufn_4

.PHONY: deps build audit sample test signoff

deps:
	bash .ci/deps

build: deps
	cmake -S . -B build -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build build -j $(JOBS)

# Every cell of both kits at every corner
audit: build
	build/tact audit -j $(JOBS) --corner all

# The CI sample: every cell at the typical corners, the sample at the others
sample: build
	build/tact audit -j $(JOBS)
	build/tact audit -j $(JOBS) --kit sky130hd --corner ss_100C_1v60 --corner ff_n40C_1v95 \
	    $(addprefix --cell ,$(SKY130HD_SAMPLE))
	build/tact audit -j $(JOBS) --kit sg13g2 --corner slow_1p08V_125C --corner fast_1p32V_m40C \
	    $(addprefix --cell ,$(SG13G2_SAMPLE))

test: build
	cd build && ctest --output-on-failure -j $(JOBS)

signoff: sample
	build/tact corners --kit sky130hd
	build/tact corners --kit sg13g2
	signoff run signoff/sky130hd.toml
	signoff run signoff/sky130hd_corners.toml
	signoff run signoff/sg13g2.toml
	signoff run signoff/sg13g2_corners.toml
