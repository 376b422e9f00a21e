# Convergence study of the transient settings

Made by `ufcellpower convergence` on sky130_fd_sc_hd__inv_4 of hd-plain at nominal-bench. The chosen setting is the
coarsest one whose halving moved no delay, transition or internal energy by a quarter of its bound
or more (1.25% or 0.5 ps for time, 1.25% or 0.5 fJ for energy, the larger applying).

## Chosen setting

| method | maximum step | reltol |
|---|---|---|
| gear | 4 ps | 0.00025 |

## Results per setting

| step | reltol | point | delay | transition | internal energy |
|---|---|---|---|---|---|
| 16 ps | 0.001 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.7 ps | -5.754 fJ |
| 16 ps | 0.001 | output fall, slew 1500 ps, load 0.5 fF | -85.72 ps | 105.6 ps | 2.569 fJ |
| 16 ps | 0.001 | output fall, slew 10 ps, load 563.1 fF | 460.8 ps | 597.2 ps | -5.281 fJ |
| 16 ps | 0.001 | output fall, slew 10 ps, load 0.5 fF | 8.303 ps | 5.125 ps | -8.524 fJ |
| 16 ps | 0.001 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.63 fJ |
| 16 ps | 0.001 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.9 ps | 30.02 fJ |
| 16 ps | 0.001 | output rise, slew 10 ps, load 563.1 fF | 1052 ps | 1483 ps | 21.45 fJ |
| 16 ps | 0.001 | output rise, slew 10 ps, load 0.5 fF | 13.06 ps | 8.705 ps | 16.2 fJ |
| 8 ps | 0.0005 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.5 ps | -5.757 fJ |
| 8 ps | 0.0005 | output fall, slew 1500 ps, load 0.5 fF | -85.73 ps | 104.8 ps | 2.562 fJ |
| 8 ps | 0.0005 | output fall, slew 10 ps, load 563.1 fF | 460.8 ps | 597 ps | -5.214 fJ |
| 8 ps | 0.0005 | output fall, slew 10 ps, load 0.5 fF | 8.345 ps | 4.097 ps | -8.381 fJ |
| 8 ps | 0.0005 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.67 fJ |
| 8 ps | 0.0005 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.2 ps | 30.01 fJ |
| 8 ps | 0.0005 | output rise, slew 10 ps, load 563.1 fF | 1052 ps | 1482 ps | 21.62 fJ |
| 8 ps | 0.0005 | output rise, slew 10 ps, load 0.5 fF | 13.38 ps | 8.501 ps | 17.5 fJ |
| 4 ps | 0.00025 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.5 ps | -5.758 fJ |
| 4 ps | 0.00025 | output fall, slew 1500 ps, load 0.5 fF | -85.76 ps | 104.7 ps | 2.562 fJ |
| 4 ps | 0.00025 | output fall, slew 10 ps, load 563.1 fF | 461.3 ps | 597 ps | -5.248 fJ |
| 4 ps | 0.00025 | output fall, slew 10 ps, load 0.5 fF | 8.545 ps | 3.607 ps | -8.376 fJ |
| 4 ps | 0.00025 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| 4 ps | 0.00025 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116.1 ps | 30.01 fJ |
| 4 ps | 0.00025 | output rise, slew 10 ps, load 563.1 fF | 1052 ps | 1482 ps | 21.75 fJ |
| 4 ps | 0.00025 | output rise, slew 10 ps, load 0.5 fF | 13.58 ps | 7.566 ps | 17.8 fJ |
| 2 ps | 0.000125 | output fall, slew 1500 ps, load 563.1 fF | 1015 ps | 772.4 ps | -5.758 fJ |
| 2 ps | 0.000125 | output fall, slew 1500 ps, load 0.5 fF | -85.77 ps | 104.6 ps | 2.563 fJ |
| 2 ps | 0.000125 | output fall, slew 10 ps, load 563.1 fF | 461.6 ps | 597 ps | -5.179 fJ |
| 2 ps | 0.000125 | output fall, slew 10 ps, load 0.5 fF | 8.726 ps | 3.417 ps | -8.202 fJ |
| 2 ps | 0.000125 | output rise, slew 1500 ps, load 563.1 fF | 1750 ps | 1496 ps | 20.69 fJ |
| 2 ps | 0.000125 | output rise, slew 1500 ps, load 0.5 fF | 218.2 ps | 116 ps | 30.01 fJ |
| 2 ps | 0.000125 | output rise, slew 10 ps, load 563.1 fF | 1053 ps | 1482 ps | 21.89 fJ |
| 2 ps | 0.000125 | output rise, slew 10 ps, load 0.5 fF | 13.78 ps | 7.505 ps | 18.18 fJ |

## Last halving

| point | figure | move | allowed |
|---|---|---|---|
| output fall, slew 1500 ps, load 563.1 fF | delay | 0.003 ps | 12.69 ps |
| output fall, slew 1500 ps, load 563.1 fF | transition | -0.0106 ps | 9.656 ps |
| output fall, slew 1500 ps, load 563.1 fF | energy | -0.00027 fJ | 0.5 fJ |
| output fall, slew 1500 ps, load 0.5 fF | delay | -0.0038 ps | 1.072 ps |
| output fall, slew 1500 ps, load 0.5 fF | transition | -0.0523 ps | 1.308 ps |
| output fall, slew 1500 ps, load 0.5 fF | energy | 0.000936 fJ | 0.5 fJ |
| output fall, slew 10 ps, load 563.1 fF | delay | 0.3607 ps | 5.77 ps |
| output fall, slew 10 ps, load 563.1 fF | transition | -0.0105 ps | 7.462 ps |
| output fall, slew 10 ps, load 563.1 fF | energy | 0.06844 fJ | 0.5 fJ |
| output fall, slew 10 ps, load 0.5 fF | delay | 0.1808 ps | 0.5 ps |
| output fall, slew 10 ps, load 0.5 fF | transition | -0.1903 ps | 0.5 ps |
| output fall, slew 10 ps, load 0.5 fF | energy | 0.1741 fJ | 0.5 fJ |
| output rise, slew 1500 ps, load 563.1 fF | delay | 0.001 ps | 21.87 ps |
| output rise, slew 1500 ps, load 563.1 fF | transition | -0.006 ps | 18.7 ps |
| output rise, slew 1500 ps, load 563.1 fF | energy | 0.0036 fJ | 0.5 fJ |
| output rise, slew 1500 ps, load 0.5 fF | delay | -0.0026 ps | 2.727 ps |
| output rise, slew 1500 ps, load 0.5 fF | transition | -0.0453 ps | 1.45 ps |
| output rise, slew 1500 ps, load 0.5 fF | energy | 0.000288 fJ | 0.5 fJ |
| output rise, slew 10 ps, load 563.1 fF | delay | 0.233 ps | 13.16 ps |
| output rise, slew 10 ps, load 563.1 fF | transition | -0.003 ps | 18.53 ps |
| output rise, slew 10 ps, load 563.1 fF | energy | 0.1368 fJ | 0.5 fJ |
| output rise, slew 10 ps, load 0.5 fF | delay | 0.2046 ps | 0.5 ps |
| output rise, slew 10 ps, load 0.5 fF | transition | -0.06089 ps | 0.5 ps |
| output rise, slew 10 ps, load 0.5 fF | energy | 0.3758 fJ | 0.5 fJ |
