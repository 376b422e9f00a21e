# CI budget

Measured on one run of `.ci/run` on a clean clone of commit 6c4be21, under `taskset -c 0,1` with an
empty HOME. The step times come from the timestamps that the script prints, rounded to a tenth of a
minute. The Python packages came from PyPI in this run, which is most of the set-up step.

| step | minutes |
|---|---|
| system packages (already present, checked only) | 0.0 |
| set-up (virtual environment, packages) and 476 unit tests | 1.6 |
| characterise the sample into `build/` with `make -j2` (inv_4 and ufc_inv_svt_1, one ngspice session each) | 0.4 |
| merge the committed per-cell libraries (none is committed) | 0.0 |
| proofs on direct runs (energy at 88 points, leakage and energy by hand, each on both sample cells, and the joined sessions against the separate benches) | 0.9 |
| `signoff run signoff/hd.toml` (one fault) | 0.2 |
| `signoff run signoff/own1v8.toml` (three faults, none of which can run) | 0.2 |
| whole run, wall clock | 3.3 |

The limit is 60 minutes on 2 cores.

Against the run of commit 8926e58, characterisation is 1.1 minutes shorter. Each cell now loads the
models once instead of four or five times, and the two cells run side by side on the two cores. Of
the set-up step, the unit tests took 33 s, three of them with ngspice, and the package download the rest.

## Sessions

| cell | sessions | seconds | largest peak memory |
|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 1 | 19.0 | 102.7 MiB |
| ufc_inv_svt_1 | 1 | 23.3 | 102.6 MiB |

The session peaks at about the size of the model load. The transients add little, because each
bench destroys its plot once it is measured.

`reports/speed.md` times the same sessions on one core against one ngspice start per grid point.
