# CI budget

Measured on one run of `.ci/run` on a clean clone of commit 8926e58, under `taskset -c 0,1` with an
empty HOME. The step times come from the timestamps that the script prints, rounded to a tenth of a
minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 398 unit tests | 1.0 |
| characterise the sample into `build/` (inv_4 and ufc_inv_svt_1, 9 ngspice sessions) | 1.5 |
| merge the committed per-cell libraries (none is committed) | 0.0 |
| proofs on direct runs (energy at 88 points, leakage and energy by hand, each on both sample cells) | 0.8 |
| `signoff run signoff/hd.toml` (one fault) | 0.2 |
| `signoff run signoff/own1v8.toml` (three faults, none of which can run) | 0.1 |
| whole run, wall clock | 3.6 |

The limit is 60 minutes on 2 cores.

Against the run of commit f875b76, the proofs take 0.1 minute longer. The energy proof now runs 36 grid
cell centres and 8 drawn points per power table, on the sample's own tables, and no longer runs delay
and transition. Characterisation is 0.4 minute shorter. The chosen setting allows an 8 ps step and
reltol 1e-3 where the old one allowed 4 ps and 2.5e-4, and only slews below about 38 ps take a finer
step. Own1v8's sign-off is 0.7 minute shorter because its checks and faults have no library.

## Sessions

| cell | sessions | longest session | seconds | largest peak memory |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 4 | arcs, 98 transients | 16.8 | 102.5 MiB |
| ufc_inv_svt_1 | 5 | max_capacitance bisection | 18.9 | 102.6 MiB |

Every session peaks at about the size of the model load. The transients add little, because each
bench destroys its plot once it is measured.
