# CI budget

Measured on one run of `.ci/run` on a clean clone of commit f875b76, under `taskset -c 0,1` with an
empty HOME. The step times come from the timestamps that the script prints, rounded to a tenth of a
minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 324 unit tests | 1.0 |
| characterise the sample into `build/` (inv_4 and ufc_inv_svt_1, 9 ngspice sessions) | 1.9 |
| merge the committed per-cell libraries | 0.0 |
| proofs on direct runs (4 passed, 1 listed miss) | 0.7 |
| `signoff run signoff/hd.toml` (one fault) | 0.3 |
| `signoff run signoff/own1v8.toml` (three faults) | 0.8 |
| whole run, wall clock | 4.7 |

The limit is 60 minutes on 2 cores.

## Sessions

| cell | sessions | longest session | seconds | largest peak memory |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 4 | arcs, 98 transients | 23.4 | 100.3 MiB |
| ufc_inv_svt_1 | 5 | max_capacitance bisection | 15.6 | 100.4 MiB |

Every session peaks at about the size of the model load. The transients add little, because each
bench destroys its plot once it is measured.
