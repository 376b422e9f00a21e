# CI budget

Measured on one run of `.ci/run` on a clean clone of commit b89e55d, under `taskset -c 0,1` with an
empty HOME, with no other work on the machine. The step times come from the timestamps that the
script prints, rounded to a tenth of a minute. The Python packages came from PyPI in this run, which
is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 825 unit tests | 2.5 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, xnor2_1 and ufc_inv_svt_1 in two) | 4.3 |
| fit pfet_g5v0d10v5 again and compare it with its committed row | 0.2 |
| merge the committed per-cell libraries | 0.1 |
| proofs on direct runs, in two shares of 14.8 and 18.3 minutes | 18.4 |
| `signoff run signoff/hd.toml` (logic, liberty, arcs, reference and three faults on four hd cells) | 1.2 |
| `signoff run signoff/own1v8.toml` (logic, liberty and arcs on three inverters, three faults on ufc_inv_svt_1) | 1.2 |
| `signoff run signoff/own3v3.toml` (logic, liberty and arcs on ufc_inv_g5v_1) | 0.1 |
| whole run, wall clock | 28.0 |

The limit is 60 minutes on 2 cores.

The proofs take most of the run. The energy proof judges every committed library at every grid cell
centre and every input-pin table at every slew centre, and a2bb2oi_1 has twelve side states and twenty
steady states. The share that holds a2bb2oi_1's energy proof ends last.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed point) | 24.9 | 103.5 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 49.5 | 103.5 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 30.8 | 103.5 MiB |
| sky130_fd_sc_hd__xnor2_1 | first (base grid, centres) | 101.5 | 103.5 MiB |
| sky130_fd_sc_hd__xnor2_1 | pass 2 | 154.4 | 103.5 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 29.6 | 103.5 MiB |
| ufc_inv_svt_1 | pass 2 | 22.6 | 103.5 MiB |

Each session peaks at about the size of the model load.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
