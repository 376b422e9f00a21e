# CI budget

Measured on one run of `.ci/run` on a clean clone of commit 4143cba, under `taskset -c 2,3` with an
empty HOME, while an older run used cores 0 and 1 for its first 25 minutes. The step times come from the
timestamps that the script prints, rounded to a tenth of a minute. The Python packages came from PyPI
in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 701 unit tests | 2.8 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, ufc_inv_svt_1 in two) | 2.2 |
| fit pfet_g5v0d10v5 again and compare it with its committed row | 0.2 |
| merge the committed per-cell libraries | 0.1 |
| proofs on direct runs (energy and short-circuit energy at every cell centre and draw of the eight committed libraries and the sample, leakage, energy by hand, the joined sessions, report_power, the short-circuit cases, the device capacitances, Table I) | 25.0 |
| `signoff run signoff/hd.toml` (logic, liberty, arcs, reference and one fault on five hd cells) | 0.5 |
| `signoff run signoff/own1v8.toml` (logic, liberty and arcs on three inverters, three faults on ufc_inv_svt_1) | 1.1 |
| whole run, wall clock | 31.8 |

The limit is 60 minutes on 2 cores.

The energy proof takes most of the run. It judges every committed library at every grid cell centre,
and a2bb2oi_1 and mux2i_2 have many side states. The stale-energy fault runs the proof on the one
committed file it edits.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed point) | 33.9 | 103.0 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 58.7 | 103.0 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 35.4 | 103.0 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 40.2 | 102.9 MiB |
| ufc_inv_svt_1 | pass 2 | 30.2 | 102.9 MiB |

Each session peaks at about the size of the model load.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
