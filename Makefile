# ---------------------------------------------------------------------------
# Makefile
# Set-up, build, audit and tests of TACT
# ---------------------------------------------------------------------------
JOBS ?= $(shell nproc)

# Measured ring frequencies. The file holds made-up values for the tests,
# and the ring report says so.
RING_MEASURED = tests/cases/ring/measured.csv

# Kit corners of the CI sample in audit order, one tact audit each
SAMPLE_CORNERS = sky130hd-tt_025C_1v80 sg13g2-typ_1p20V_25C \
                 sky130hd-ss_100C_1v60 sky130hd-ff_n40C_1v95 \
                 sg13g2-slow_1p08V_125C sg13g2-fast_1p32V_m40C
SAMPLE_AUDITS  = $(addprefix sample-,$(SAMPLE_CORNERS))

# Pin edges whose window step is held to a run fine throughout (README Section 4.3)
STEPS_SKY130HD = sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__nor2_8/A sky130_fd_sc_hd__ebufn_4/Z
STEPS_SG13G2   = sg13g2_sdfrbpq_1 sg13g2_nor2_2/A sg13g2_ebufn_4/Z

.PHONY: deps build audit sample sample-corners $(SAMPLE_AUDITS) ring plots steps steps-sky130hd steps-sg13g2 test signoff

# Every tact audit empties the worker folders under build/run, so two audits
# must never run at once, even under make -j.
.NOTPARALLEL:

deps:
	bash .ci/deps

build: deps
	cmake -S . -B build -DCMAKE_BUILD_TYPE=RelWithDebInfo -DTACT_COMPILER_CACHE=ON
	cmake --build build -j $(JOBS)

# Every cell of both kits at every corner, then the rings
audit: build
	build/tact audit -j $(JOBS) --corner all
	build/tact ring -j $(JOBS) --measured $(RING_MEASURED)

# The CI sample: every cell of both kits at every corner, one audit per kit
# corner, then the rings at every corner
sample: $(SAMPLE_AUDITS) ring

# One kit corner of the sample (make sample-KIT-CORNER)
$(SAMPLE_AUDITS): sample-%: build
	build/tact audit -j $(JOBS) --kit $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*))

sample-corners:
	@echo $(SAMPLE_CORNERS)

# Ring correlation at every audited corner of both kits
ring: build
	build/tact ring -j $(JOBS) --measured $(RING_MEASURED)

# Skew curves of every kit corner of the sample, drawn from its skew.csv
plots:
	@for corner in $(SAMPLE_CORNERS); do \
	    report=build/report/$${corner%%-*}/$${corner#*-}; \
	    gnuplot -e "csv='$$report/skew.csv'; png='$$report/skew.png'" plot/skew.gp || exit 1; \
	    echo "$$report/skew.png"; \
	done
	gnuplot -e "csv='build/report/ring.csv'; png='build/report/ring.png'" plot/ring.gp
	@echo build/report/ring.png

# Window step against the fine run at the typical corners, without the
# cache (make -k steps runs both kits whatever the first gives)
steps: steps-sky130hd steps-sg13g2

steps-sky130hd: build
	build/tact steps -j $(JOBS) --kit sky130hd $(addprefix --pin ,$(STEPS_SKY130HD))

steps-sg13g2: build
	build/tact steps -j $(JOBS) --kit sg13g2 $(addprefix --pin ,$(STEPS_SG13G2))

test: build
	cd build && ctest --output-on-failure -j $(JOBS)

signoff: sample
	build/tact corners --kit sky130hd
	build/tact corners --kit sg13g2
	signoff run signoff/sky130hd.toml
	signoff run signoff/sky130hd_corners.toml
	signoff run signoff/sg13g2.toml
	signoff run signoff/sg13g2_corners.toml
	signoff run signoff/sky130hd_timing.toml
	signoff run signoff/sg13g2_timing.toml
