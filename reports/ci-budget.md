# CI budget

Measured on one run of `.ci/run` on a clean clone of commit d17152e, under `taskset -c 0,1` with an
empty HOME, with no other work on the machine. The step times come from the timestamps that the
script prints, rounded to a tenth of a minute. The Python packages came from PyPI in this run, which
is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 899 unit tests | 2.0 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, xnor2_1 and ufc_inv_svt_1 in two) | 7.1 |
| fit pfet_g5v0d10v5 again and compare it with its committed row | 0.2 |
| merge the committed per-cell libraries | 0.1 |
| proofs on direct runs, in two shares of 24.7 and 29.4 minutes | 29.5 |
| `signoff run signoff/hd.toml` (lock, inv_4 rebuilt, logic, liberty, arcs, reference and three faults on five hd cells) | 1.2 |
| `signoff run signoff/own1v8.toml` (lock, ufc_inv_svt_1 rebuilt, logic, liberty and arcs on three inverters, three faults on ufc_inv_svt_1) | 1.6 |
| `signoff run signoff/own3v3.toml` (lock, logic, liberty and arcs on ufc_inv_g5v_1) | 0.1 |
| whole run, wall clock | 41.7 |

The limit is 60 minutes on 2 cores.

The proofs take most of the run, and they grew from 18.4 minutes on b89e55d for two reasons:

- The transient settings study now runs at the small loads after middle slews and chose a 4 ps
  maximum step with a share of 1/16 and reltol 5e-4, where the old study had chosen 8 ps, 1/8 and
  1e-3. Every direct run of the proofs uses the same settings and the step rule's reruns.
- buf_8 passes refinement and the kit comparison under the step rule, so it joined the committed
  libraries that the energy proof judges.

The energy proof judges every committed library at every grid cell centre and every input-pin table
at every slew centre, and a2bb2oi_1 has twelve side states and twenty steady states. The share that
holds a2bb2oi_1's energy proof ends last.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed points) | 41.3 | 101.7 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 81.8 | 101.7 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 45.0 | 101.7 MiB |
| sky130_fd_sc_hd__xnor2_1 | first (base grid, centres) | 177.0 | 101.8 MiB |
| sky130_fd_sc_hd__xnor2_1 | pass 2 | 247.9 | 101.8 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 47.0 | 101.7 MiB |
| ufc_inv_svt_1 | pass 2 | 28.8 | 101.7 MiB |

Each session peaks at about the size of the model load.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
