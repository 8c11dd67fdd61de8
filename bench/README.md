# TACT Benchmark

The benchmark times the audit on two cores (cores 0 and 1, `-j 2`) and sets it against the same measurements run as plain ngspice batch decks. It is run by hand and never by a test, and its figures are reported, not judged.

## 1 Running

`bash bench/run` builds `tact`, runs every step of Table 1 and writes `bench/report.txt`, whose first line names the command. A step that fails stops the benchmark with a non-zero exit and no report.

Table 1. Steps

| Step | What is timed |
|---|---|
| Cold audit | `tact --build build/bench/audit audit --kit KIT -j 2` per kit at its typical corner, from an empty build folder and cache |
| Warm audit | The same command again, which must find every measurement record cached |
| Plain decks | `tact decks` writes one deck per measurement of the audit's plan, and each runs as its own `ngspice -b -n` process with an empty HOME, two at a time |
| CI | `.ci/run` in a fresh clone of the commit taken at the start of the benchmark, run as `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run`. The clone has no lock folder beside it, so signoff's lock check is not applicable there. `.ci/run` times its own parts (Section 2) |

The measurement, independent check and skew sweep times come from the run summary line of `tact audit`, as do the model loads and transients. The warm run must find every measurement record and every skew run cached. The independent check never reads the cache, so the warm run repeats it in full, and only the warm measurement time is the cached figure. The ratio is the time of the plain decks over the cold measurement time. Each plain deck's charge is compared with the cold audit's record of the same measurement, and the largest difference is reported. The plain decks hold the same written-out model section as the audit's decks (README Section 5), so a plain deck of sky130 loads its models in well under a second, as the audit does.

The options are listed in Table 2.

Table 2. Options

| Option | Effect |
|---|---|
| `--cell NAME` | Measures only the named cells (repeatable), each in the kit that audits it; a kit without a named cell is left out |
| `--no-ci` | Leaves out the CI step and the CI budget, for trials only, and the report says that they were not run |

## 2 CI Budget

`.ci/run` prints a line as each of its parts ends, in the form `CI part: LABEL SECONDS s` (for example `CI part: audit sky130hd ss_100C_1v60 412.7 s`), and its total last as `CI wall time: SECONDS s`. The benchmark reads these lines from `build/bench/logs/ci.log` and writes them to `bench/report.txt` as the table "CI budget on 2 cores", one row per part with its seconds and its share of the total. A part line that is missing, unreadable, repeated or not expected stops the benchmark with an error that names the log, and so do a missing total and parts that add up to more than the total.

The parts are listed in Table 3.

Table 3. CI parts

| Part | What is timed |
|---|---|
| `build` | `make build` |
| `tests` | `make test`, which finds the build done and runs ctest |
| `audit KIT CORNER` | `make sample-KIT-CORNER`, one `tact audit` for each kit corner that `make sample-corners` names |
| `rings` | `make ring`, the ring correlation of both kits at every corner, with the ring cells' timing tables, the ring pins at every driver ramp, way 4 and the sg13g2 fanout-of-two path |
| `plots` | `make plots`, the skew curves of every kit corner of the sample and the ring periods |
| `corners` | `tact corners` of both kits |
| `signoff CONFIG` | `signoff run signoff/CONFIG.toml` for each configuration in `signoff/`, less its faults check |
| `faults` | The faults check of each configuration that plants faults (`signoff/sky130hd.toml`) |

A signoff run starts its faults check after every other check has ended, so the check's own time in `build/signoff/CONFIG/report.json` is a span of the run that no other check shares. `.ci/run` takes that time out of the configuration's part and prints it as `faults`. Every fault is planted once, and each configuration is still judged by one whole run. The row "Outside the parts" holds the rest of the total, mostly the clean-up of the build folder before the audit.

The table closes with the total and the limits of Table 4. The report then copies the line `ring phases:` that `tact ring` prints in the same run, which splits the rings part into way 1, ways 2 and 3 with the ramp-driven stages and the timing tables (with the tables' own time in the workers), and way 4 with the ring gate. A log without that line stops the benchmark.

Table 4. Limits on 2 cores

| Limit | Time |
|---|---|
| Benchmark decision | 45 min (2700 s) |
| CI | 60 min (3600 s) |

## 3 Requirements

The benchmark needs `taskset`, `ngspice`, `git`, `jq` and `awk`, and cores 0 and 1 free of other work. The CI step clones the commit that the benchmark takes at its start, so the report marks a commit with uncommitted changes, and a commit made while the benchmark runs reaches none of its steps. The figures must be renewed by every change that adds cells, corners, sweeps or faults.
