# CI budget

Measured on one run of `.ci/run` on a clean clone of commit 849a3bb, under `taskset -c 0,1` with an
empty HOME. For its first two minutes a `signoff run` of the faults in another working tree ran on
other cores of the machine. The step times come from the timestamps that the script prints, rounded to
a tenth of a minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 1043 unit tests | 2.8 |
| characterise the sample into `build/` with `make -j2` (inv_4 in three sessions, xnor2_1 and ufc_inv_svt_1 in two) | 7.9 |
| fit pfet_g5v0d10v5 again and compare it with its committed row | 0.2 |
| merge the committed per-cell libraries | 0.1 |
| record check of the nine committed files, then the proofs on the sample's direct runs in two shares of 6.4 and 3.7 minutes | 6.5 |
| Yosys mapping with every merged library, after a merge | 0.1 |
| `signoff run signoff/hd.toml` (lock, inv_4 rebuilt, logic, liberty, arcs, reference and three faults on five hd cells) | 0.8 |
| `signoff run signoff/own1v8.toml` (lock, ufc_inv_svt_1 rebuilt, logic, liberty and arcs on three inverters, four faults on ufc_inv_svt_1) | 1.1 |
| `signoff run signoff/own3v3.toml` (lock, logic, liberty and arcs on ufc_inv_g5v_1) | 0.1 |
| whole run, wall clock | 19.6 |

The limit is 60 minutes on 2 cores.

The proofs fell from 29.5 minutes on d17152e to 6.5, because CI no longer simulates the committed
files. Each committed file carries the record of its own proof, written by `make records` at
f3c7a54 on 8 cores, and CI checks the records by their digests in seconds. The per-cell proofs run on
the three cells of the sample only, so their time follows the sample, which is fixed by count, and not
the library. A new corner or library adds its `signoff run`, its merge and its mapping, and its files join
the record check, which reads them without simulating.

## Sessions

| cell | session | seconds | peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | first (base grid, centres, fixed points) | 41.6 | 99.0 MiB |
| sky130_fd_sc_hd__inv_4 | pass 2 | 94.9 | 99.0 MiB |
| sky130_fd_sc_hd__inv_4 | pass 3 | 57.2 | 99.0 MiB |
| sky130_fd_sc_hd__xnor2_1 | first (base grid, centres) | 196.0 | 98.9 MiB |
| sky130_fd_sc_hd__xnor2_1 | pass 2 | 271.0 | 98.9 MiB |
| ufc_inv_svt_1 | first (base grid, centres, fixed points) | 59.4 | 99.0 MiB |
| ufc_inv_svt_1 | pass 2 | 39.2 | 99.0 MiB |

Each session peaks at about the size of the model load.

`reports/speed.md` times the sessions of 6c4be21 on one core against one ngspice start per grid point.
