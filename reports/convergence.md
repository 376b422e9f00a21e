# Convergence study of the transient settings

Made by `ufcellpower convergence` on sky130_fd_sc_hd__inv_4 of hd-plain at nominal-bench, at the fastest and slowest slew
with the smallest and largest load of the kit's grid, on both output edges.

Each setting's maximum step at a point is the smaller of its step and its share of the input ramp
(slew / 0.6). Every candidate is compared with a reference run whose step and share are
16 times smaller and whose reltol is 25 times smaller than the finest candidate's.
The chosen setting is the coarsest candidate whose delay, transition and internal energy lie within a
quarter of their bounds of the reference at every point (1.25% or 0.5 ps for time, 1.25% or 0.5 fJ for energy, the larger applying).

## Chosen setting

| method | maximum step | share of the ramp | reltol |
|---|---|---|---|
| gear | 8 ps | 0.125 | 0.001 |

## Candidates against the reference

The worst error of each figure over the study points, as a share of its allowed error.

| run | maximum step | share of the ramp | reltol | delay | transition | internal energy | inside |
|---|---|---|---|---|---|---|---|
| candidate 1 | 16 ps | 0.25 | 0.002 | 0.61 | 0.84 | 1.29 | no |
| candidate 2 | 8 ps | 0.125 | 0.001 | 0.21 | 0.53 | 0.83 | yes |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | 0.05 | 0.26 | 0.15 | yes |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | 0.01 | 0.08 | 0.05 | yes |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | 0.00 | 0.02 | 0.02 | yes |

## Results per setting

| run | maximum step | share of the ramp | reltol | point | delay | transition | internal energy |
|---|---|---|---|---|---|---|---|
| candidate 1 | 16 ps | 0.25 | 0.002 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.7 ps | -5.754 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output fall, slew 1500 ps, load 0.5 fF | -85.72 ps | 105.6 ps | 2.569 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output fall, slew 10 ps, load 563.1 fF | 461.2 ps | 597 ps | -5.243 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output fall, slew 10 ps, load 0.5 fF | 8.534 ps | 3.553 ps | -8.473 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.62 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.9 ps | 30.02 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output rise, slew 10 ps, load 563.1 fF | 1052 ps | 1482 ps | 21.48 fJ |
| candidate 1 | 16 ps | 0.25 | 0.002 | output rise, slew 10 ps, load 0.5 fF | 13.56 ps | 7.729 ps | 17.77 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.5 ps | -5.757 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output fall, slew 1500 ps, load 0.5 fF | -85.73 ps | 104.8 ps | 2.562 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output fall, slew 10 ps, load 563.1 fF | 461.6 ps | 597 ps | -5.177 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output fall, slew 10 ps, load 0.5 fF | 8.718 ps | 3.398 ps | -8.245 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.67 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.2 ps | 30.01 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 21.85 fJ |
| candidate 2 | 8 ps | 0.125 | 0.001 | output rise, slew 10 ps, load 0.5 fF | 13.76 ps | 7.487 ps | 18.17 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.5 ps | -5.758 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output fall, slew 1500 ps, load 0.5 fF | -85.76 ps | 104.7 ps | 2.562 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output fall, slew 10 ps, load 563.1 fF | 461.7 ps | 597 ps | -5.203 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output fall, slew 10 ps, load 0.5 fF | 8.763 ps | 3.264 ps | -7.889 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.1 ps | 30.01 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 22.01 fJ |
| candidate 3 | 4 ps | 0.0625 | 0.0005 | output rise, slew 10 ps, load 0.5 fF | 13.84 ps | 7.365 ps | 18.32 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.4 ps | -5.758 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output fall, slew 1500 ps, load 0.5 fF | -85.77 ps | 104.6 ps | 2.563 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output fall, slew 10 ps, load 563.1 fF | 461.8 ps | 597 ps | -5.203 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output fall, slew 10 ps, load 0.5 fF | 8.77 ps | 3.172 ps | -7.85 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116 ps | 30.01 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 22.06 fJ |
| candidate 4 | 2 ps | 0.03125 | 0.00025 | output rise, slew 10 ps, load 0.5 fF | 13.86 ps | 7.355 ps | 18.37 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.4 ps | -5.758 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output fall, slew 1500 ps, load 0.5 fF | -85.77 ps | 104.6 ps | 2.564 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output fall, slew 10 ps, load 563.1 fF | 461.8 ps | 597 ps | -5.201 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output fall, slew 10 ps, load 0.5 fF | 8.77 ps | 3.143 ps | -7.828 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116 ps | 30.01 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 22.08 fJ |
| candidate 5 | 1 ps | 0.015625 | 0.000125 | output rise, slew 10 ps, load 0.5 fF | 13.87 ps | 7.347 ps | 18.38 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.4 ps | -5.758 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output fall, slew 1500 ps, load 0.5 fF | -85.77 ps | 104.6 ps | 2.564 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output fall, slew 10 ps, load 563.1 fF | 461.8 ps | 597 ps | -5.198 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output fall, slew 10 ps, load 0.5 fF | 8.77 ps | 3.132 ps | -7.829 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116 ps | 30.01 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 22.08 fJ |
| reference | 0.0625 ps | 0.000976562 | 5e-06 | output rise, slew 10 ps, load 0.5 fF | 13.87 ps | 7.346 ps | 18.39 fJ |
