# Short-circuit energy against load

Made by `ufcellpower short-circuit-load` on fa4c0e11ee03a8ab1a19e350fa39f7506816bdaf, at nominal-bench.

We run each flavour's unit inverter, buf_8 and the S to Y arcs of mux2i_2 at the kit's slew index
and at the first, middle and last point of the cell's load index, on both input edges and at each
side state. The short-circuit energy is the written definition, the sum over stages of VDD times
the integral of the positive part of min(i_P, i_G).
A slew is judged where the smallest load gives at least 1 fJ, and then the
energy must fall strictly from load to load. Faster slews are reported only.

The closed form and the solver against ngspice, on the flavours' study sets of device parameters,
are in `reports/short_circuit_ngspice.md`.

## ufc_inv_svt_1 (svt)

Loads 0.5, 9.569, 183.1 fF. Judged slews: 650.7, 1500 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| - | rise | 10 | 0.005774 | 0.006836 | 0.01066 | reported |
| - | rise | 23.05 | 0.001686 | 0.006435 | 0.01036 | reported |
| - | rise | 53.13 | 0.0007894 | 0.005492 | 0.01015 | reported |
| - | rise | 122.5 | 0.0306 | 0.002986 | 0.01001 | reported |
| - | rise | 282.3 | 0.6867 | 0.0008363 | 0.009831 | reported |
| - | rise | 650.7 | 3.132 | 0.69 | 0.009452 | falls |
| - | rise | 1500 | 9.687 | 4.468 | 0.2465 | falls |
| - | fall | 10 | 0.001219 | 0.00166 | 0.001648 | reported |
| - | fall | 23.05 | 0.0006105 | 0.000925 | 0.0009244 | reported |
| - | fall | 53.13 | 0.0003115 | 0.0004726 | 0.000488 | reported |
| - | fall | 122.5 | 0.03007 | 0.0002293 | 0.0002785 | reported |
| - | fall | 282.3 | 0.8067 | 0.1911 | 0.0001862 | reported |
| - | fall | 650.7 | 3.369 | 1.777 | 0.02659 | falls |
| - | fall | 1500 | 9.982 | 6.759 | 1.3 | falls |

## ufc_inv_lvt_1 (lvt)

Loads 0.5, 9.095, 165.4 fF. Judged slews: 282.3, 650.7, 1500 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| - | rise | 10 | 0.005538 | 0.008284 | 0.05208 | reported |
| - | rise | 23.05 | 0.005625 | 0.007993 | 0.05173 | reported |
| - | rise | 53.13 | 0.005584 | 0.008042 | 0.05183 | reported |
| - | rise | 122.5 | 0.2635 | 0.008085 | 0.05201 | reported |
| - | rise | 282.3 | 2.729 | 0.8716 | 0.05235 | falls |
| - | rise | 650.7 | 10.1 | 6.285 | 0.4415 | falls |
| - | rise | 1500 | 28.26 | 22.16 | 5.589 | falls |
| - | fall | 10 | 0.002939 | 0.002957 | 0.002907 | reported |
| - | fall | 23.05 | 0.001356 | 0.001936 | 0.001921 | reported |
| - | fall | 53.13 | 0.0005456 | 0.001422 | 0.001535 | reported |
| - | fall | 122.5 | 0.613 | 0.07256 | 0.001367 | reported |
| - | fall | 282.3 | 3.43 | 1.804 | 0.005015 | falls |
| - | fall | 650.7 | 11.01 | 7.662 | 1.435 | falls |
| - | fall | 1500 | 29.3 | 23.41 | 8.665 | falls |

## ufc_inv_hvt_1 (hvt)

Loads 0.5, 8.438, 142.4 fF. Judged slews: 1500 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| - | rise | 10 | 0.0004426 | 0.0009231 | 0.0009335 | reported |
| - | rise | 23.05 | 0.0002553 | 0.0005955 | 0.0006067 | reported |
| - | rise | 53.13 | 0.000143 | 0.0003049 | 0.0003464 | reported |
| - | rise | 122.5 | 8.376e-05 | 0.0001223 | 0.0002023 | reported |
| - | rise | 282.3 | 0.0003895 | 4.936e-05 | 0.0001333 | reported |
| - | rise | 650.7 | 0.4183 | 0.02864 | 8.942e-05 | reported |
| - | rise | 1500 | 2.128 | 0.8323 | 3.997e-05 | falls |
| - | fall | 10 | 0.0007165 | 0.001582 | 0.001658 | reported |
| - | fall | 23.05 | 0.0006581 | 0.0009198 | 0.0009201 | reported |
| - | fall | 53.13 | 0.0003211 | 0.0004809 | 0.0004849 | reported |
| - | fall | 122.5 | 0.0001516 | 0.0002459 | 0.0002776 | reported |
| - | fall | 282.3 | 0.003275 | 0.0001081 | 0.0001863 | reported |
| - | fall | 650.7 | 0.4545 | 0.08923 | 0.0001416 | reported |
| - | fall | 1500 | 2.134 | 1.025 | 0.01475 | falls |

## ufc_inv_g5v_1 (g5v)

Loads 0.5, 6.823, 93.12 fF. Judged slews: 282.3, 650.7, 1500 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| - | rise | 10 | 0.0207 | 0.008271 | 0.01103 | reported |
| - | rise | 23.05 | 0.004277 | 0.007111 | 0.007145 | reported |
| - | rise | 53.13 | 0.00227 | 0.003881 | 0.00401 | reported |
| - | rise | 122.5 | 0.1332 | 0.001817 | 0.002227 | reported |
| - | rise | 282.3 | 4.651 | 1.219 | 0.001405 | falls |
| - | rise | 650.7 | 19.59 | 11.48 | 0.8808 | falls |
| - | rise | 1500 | 56.97 | 43.62 | 12.29 | falls |
| - | fall | 10 | 0.008843 | 0.004202 | 0.006086 | reported |
| - | fall | 23.05 | 0.002379 | 0.002177 | 0.003375 | reported |
| - | fall | 53.13 | 0.001207 | 0.001338 | 0.001336 | reported |
| - | fall | 122.5 | 0.2179 | 0.0006317 | 0.0007306 | reported |
| - | fall | 282.3 | 5.151 | 1.999 | 0.0004313 | falls |
| - | fall | 650.7 | 20.29 | 13.39 | 1.724 | falls |
| - | fall | 1500 | 57.8 | 46.19 | 15.72 | falls |

## sky130_fd_sc_hd__buf_8 (two stages)

Loads 0.5, 50, 5000 fF. Judged slews: 1775, 5000 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| - | rise | 10 | 0.002755 | 0.01718 | 0.003602 | reported |
| - | rise | 28.17 | 0.001261 | 0.02108 | 0.002324 | reported |
| - | rise | 79.37 | 0.0004177 | 0.013 | 0.00137 | reported |
| - | rise | 223.6 | 0.0001248 | 0.002556 | 0.001029 | reported |
| - | rise | 630 | 0.2687 | 0.2739 | 0.2678 | reported |
| - | rise | 1775 | 5.146 | 5.003 | 5.02 | does not fall |
| - | rise | 5000 | 29.5 | 24.81 | 24.83 | does not fall |
| - | fall | 10 | 0.01659 | 0.01112 | 0.005639 | reported |
| - | fall | 28.17 | 0.00695 | 0.003748 | 0.003832 | reported |
| - | fall | 79.37 | 0.001753 | 0.003868 | 0.001907 | reported |
| - | fall | 223.6 | 0.0003829 | 0.0004796 | 0.001232 | reported |
| - | fall | 630 | 0.4415 | 0.4294 | 0.4227 | reported |
| - | fall | 1775 | 7.267 | 5.098 | 5.086 | falls |
| - | fall | 5000 | 31.8 | 23.93 | 23.73 | falls |

## sky130_fd_sc_hd__mux2i_2 (S to Y)

Loads 0.5, 7.35, 108 fF. Judged slews: 1500 ps.

| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|---|
| !A0&A1 | rise | 10 | 0.002054 | 0.002402 | 0.002508 | reported |
| !A0&A1 | rise | 23.05 | 0.001466 | 0.00211 | 0.001963 | reported |
| !A0&A1 | rise | 53.13 | 0.0005927 | 0.0008264 | 0.0008653 | reported |
| !A0&A1 | rise | 122.5 | 0.0002989 | 0.0003665 | 0.0004338 | reported |
| !A0&A1 | rise | 282.3 | 0.000162 | 0.0001656 | 0.0002206 | reported |
| !A0&A1 | rise | 650.7 | 0.1521 | 0.1458 | 0.1458 | reported |
| !A0&A1 | rise | 1500 | 2.564 | 2.123 | 1.371 | falls |
| !A0&A1 | fall | 10 | 0.005757 | 0.004667 | 0.004641 | reported |
| !A0&A1 | fall | 23.05 | 0.002879 | 0.002864 | 0.002861 | reported |
| !A0&A1 | fall | 53.13 | 0.00134 | 0.001433 | 0.001481 | reported |
| !A0&A1 | fall | 122.5 | 0.0005854 | 0.0006402 | 0.0006714 | reported |
| !A0&A1 | fall | 282.3 | 0.0002366 | 0.0002524 | 0.000362 | reported |
| !A0&A1 | fall | 650.7 | 0.207 | 0.207 | 0.2071 | reported |
| !A0&A1 | fall | 1500 | 2.381 | 1.968 | 1.404 | falls |
| A0&!A1 | rise | 10 | 0.001524 | 0.001415 | 0.001033 | reported |
| A0&!A1 | rise | 23.05 | 0.002711 | 0.002532 | 0.000686 | reported |
| A0&!A1 | rise | 53.13 | 0.000998 | 0.0007943 | 0.0003909 | reported |
| A0&!A1 | rise | 122.5 | 0.0009357 | 0.0007705 | 0.0003646 | reported |
| A0&!A1 | rise | 282.3 | 0.000299 | 0.0001512 | 0.0002018 | reported |
| A0&!A1 | rise | 650.7 | 0.1462 | 0.1464 | 0.146 | reported |
| A0&!A1 | rise | 1500 | 1.37 | 1.371 | 1.372 | does not fall |
| A0&!A1 | fall | 10 | 0.003647 | 0.003674 | 0.004186 | reported |
| A0&!A1 | fall | 23.05 | 0.001148 | 0.0009145 | 0.001405 | reported |
| A0&!A1 | fall | 53.13 | 0.0007149 | 0.0004586 | 0.0009494 | reported |
| A0&!A1 | fall | 122.5 | 0.0002795 | 0.0002102 | 0.0007014 | reported |
| A0&!A1 | fall | 282.3 | 8.891e-05 | 9.356e-05 | 0.0005825 | reported |
| A0&!A1 | fall | 650.7 | 0.207 | 0.2071 | 0.2071 | reported |
| A0&!A1 | fall | 1500 | 1.404 | 1.404 | 1.403 | falls |
