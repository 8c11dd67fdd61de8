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
| CI | `.ci/run` in a fresh clone, run as `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run`. The clone has no lock folder beside it, so signoff's lock check is not applicable there |

The measurement and independent check times come from the run summary line of `tact audit`, as do the model loads and transients. The independent check never reads the cache, so the warm run repeats it in full, and only the warm measurement time is the cached figure. The ratio is the time of the plain decks over the cold measurement time. Each plain deck's charge is compared with the cold audit's record of the same measurement, and the largest difference is reported.

The options are listed in Table 2.

Table 2. Options

| Option | Effect |
|---|---|
| `--cell NAME` | Measures only the named cells (repeatable), each in the kit that audits it; a kit without a named cell is left out |
| `--no-ci` | Leaves out the CI step, for trials only |

## 2 Requirements

The benchmark needs `taskset`, `ngspice`, `git`, `jq` and `awk`, and cores 0 and 1 free of other work. The CI step clones the committed tree, so the report marks a commit with uncommitted changes. The figures must be renewed by every change that adds cells, corners, sweeps or faults.
