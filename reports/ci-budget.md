# CI budget

Measured on one run of `.ci/run` on a clean clone of commit ba2a3d9, under `taskset -c 0,1` with an
empty HOME. The step times come from the timestamps that the script prints, rounded to a tenth of a
minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 614 unit tests | 1.5 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, ufc_inv_svt_1 in two) | 1.9 |
| fit pfet_g5v0d10v5 again and compare it with its committed row | 0.3 |
| merge the committed per-cell libraries | 0.1 |
| proofs on direct runs (energy and short-circuit energy at every cell centre and at the draws of five libraries, leakage, energy by hand, the joined sessions, report_power, the short-circuit cases, the device capacitances) | 3.5 |
| `signoff run signoff/hd.toml` (logic, liberty, arcs, reference and one fault on inv_4) | 0.3 |
| `signoff run signoff/own1v8.toml` (logic, liberty and arcs on three inverters, three faults on ufc_inv_svt_1) | 3.5 |
| whole run, wall clock | 11.1 |

The limit is 60 minutes on 2 cores.

Against the run of 1624c2c, the proofs and own1v8's sign-off take longer because ufc_inv_lvt_1 and
ufc_inv_hvt_1 joined the committed libraries. The energy proof judges every committed library, and
signoff's arcs simulates every cell of the lib.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed point) | 22.2 | 102.8 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 48.3 | 102.8 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 41.0 | 102.8 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 24.9 | 102.9 MiB |
| ufc_inv_svt_1 | pass 2 | 24.4 | 102.9 MiB |

Each session peaks at about the size of the model load. The transients add little, because each
bench destroys its plot once it is measured.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
