#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# measure.sh
# Fresh build, then some cells at one corner
# ---------------------------------------------------------------------------
# Usage: tests/faults/measure.sh KIT CORNER CELL...
# Paths stay relative, because a copied CMake cache would point at the
# original tree.
set -euo pipefail
[ $# -ge 3 ] || { echo "usage: tests/faults/measure.sh KIT CORNER CELL..." >&2; exit 2; }
kit=$1 corner=$2
shift 2
cells=()
for cell in "$@"; do cells+=(--cell "$cell"); done

# Compiler cache outside the copy, shared with make build. The build folder
# lies at the depth of the main build folder, so that the paths relative to
# the source folder, which key the cache, are the same in every copy.
command -v ccache >/dev/null || { echo "error: ccache is not on PATH, so the fault build cannot use its compiler cache (bash .ci/deps installs it)" >&2; exit 1; }

rm -rf build-fault build/fault-run
cmake -S . -B build-fault -DTACT_COMPILER_CACHE=ON > build-fault.log
cmake --build build-fault -j "$(nproc)" --target tact >> build-fault.log

# The gates run after a failed audit too, so that a figure that the audit
# could not form is named by its gate. Only the gate figure's pin edge is
# swept, because no fault is judged on the others.
status=0
build-fault/tact --build build/fault-run audit --kit "$kit" --corner "$corner" "${cells[@]}" --skew figure -j 2 || status=1
build-fault/tact --build build/fault-run gates --kit "$kit" --corner "$corner" || status=1
exit $status
