# CI budget

Measured on one run of `.ci/run` on a clean clone of commit 1624c2c, under `taskset -c 0,1` with an
empty HOME. The step times come from the timestamps that the script prints, rounded to a tenth of a
minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 536 unit tests | 1.7 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, ufc_inv_svt_1 in two) | 1.7 |
| merge the committed per-cell libraries | 0.0 |
| proofs on direct runs (energy and short-circuit energy at every cell centre of the refined grids and at the draws, leakage, energy by hand, the joined sessions, report_power, the short-circuit cases) | 2.1 |
| `signoff run signoff/hd.toml` (logic, liberty, arcs, reference and one fault on inv_4) | 0.3 |
| `signoff run signoff/own1v8.toml` (logic, liberty, arcs and three faults on ufc_inv_svt_1) | 2.4 |
| whole run, wall clock | 8.2 |

The limit is 60 minutes on 2 cores.

Against the run of 6c4be21, characterisation takes 1.3 minutes longer because refinement adds two
sessions to inv_4 and one to ufc_inv_svt_1. The proofs take 1.2 minutes longer, since the energy proof
runs every cell centre of the larger grids. own1v8's sign-off takes 2.2 minutes longer, because its
three planted faults now run against a written cell, and one of them characterises the cell again.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed point) | 21.3 | 102.9 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 42.2 | 102.9 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 34.0 | 102.9 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 26.5 | 102.9 MiB |
| ufc_inv_svt_1 | pass 2 | 20.6 | 102.9 MiB |

Each session peaks at about the size of the model load. The transients add little, because each
bench destroys its plot once it is measured.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
