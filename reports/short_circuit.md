# Short-circuit energy against load

Made by `ufcellpower short-circuit-load` on ff952e22d49dea0580e43bc328a5e9d7a9dc9b72, at nominal-bench.

We run each flavour's unit inverter and buf_8 at the kit's slew index and at the first, middle and
last point of the cell's load index, on both input edges. The short-circuit energy is the written
definition, the sum over stages of VDD times the integral of the positive part of min(i_P, i_G).
A slew is judged where the smallest load gives at least 1 fJ, and then the
energy must fall strictly from load to load. Faster slews are reported only.

The comparison with the closed form is not in this report. It needs a fitted device law per
flavour, and the fitter refuses every flavour (see the fit rows of `signoff/pending`).

## ufc_inv_svt_1 (svt)

Loads 0.5, 9.569, 183.1 fF. Judged slews: 650.7, 1500 ps.

| input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|
| rise | 10 | 0.005739 | 0.007059 | 0.0108 | reported |
| rise | 23.05 | 0.007245 | 0.006434 | 0.01037 | reported |
| rise | 53.13 | 0.0008091 | 0.005455 | 0.01015 | reported |
| rise | 122.5 | 0.0523 | 0.002963 | 0.009992 | reported |
| rise | 282.3 | 0.6864 | 0.0008336 | 0.009832 | reported |
| rise | 650.7 | 3.133 | 0.6921 | 0.009449 | falls |
| rise | 1500 | 9.687 | 4.469 | 0.2468 | falls |
| fall | 10 | 0.001716 | 0.002004 | 0.001948 | reported |
| fall | 23.05 | 0.0008875 | 0.0009717 | 0.0009683 | reported |
| fall | 53.13 | 0.0003953 | 0.0004824 | 0.0004969 | reported |
| fall | 122.5 | 0.02577 | 0.0002185 | 0.0002698 | reported |
| fall | 282.3 | 0.8122 | 0.1943 | 0.000189 | reported |
| fall | 650.7 | 3.371 | 1.779 | 0.02673 | falls |
| fall | 1500 | 9.982 | 6.76 | 1.301 | falls |

## ufc_inv_lvt_1 (lvt)

Loads 0.5, 9.095, 165.4 fF. Judged slews: 282.3, 650.7, 1500 ps.

| input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|
| rise | 10 | 0.01267 | 0.01122 | 0.08177 | reported |
| rise | 23.05 | 0.07187 | 0.04921 | 0.08181 | reported |
| rise | 53.13 | 0.01055 | 0.01354 | 0.06245 | reported |
| rise | 122.5 | 0.2889 | 0.007725 | 0.05199 | reported |
| rise | 282.3 | 2.731 | 0.8731 | 0.05234 | falls |
| rise | 650.7 | 10.11 | 6.289 | 0.4418 | falls |
| rise | 1500 | 28.26 | 22.16 | 5.59 | falls |
| fall | 10 | 0.004413 | 0.002986 | 0.003167 | reported |
| fall | 23.05 | 0.00141 | 0.001985 | 0.001895 | reported |
| fall | 53.13 | 0.0005651 | 0.001425 | 0.00152 | reported |
| fall | 122.5 | 0.6262 | 0.07388 | 0.001362 | reported |
| fall | 282.3 | 3.439 | 1.809 | 0.005336 | falls |
| fall | 650.7 | 11.01 | 7.666 | 1.437 | falls |
| fall | 1500 | 29.3 | 23.41 | 8.665 | falls |

## ufc_inv_hvt_1 (hvt)

Loads 0.5, 8.438, 142.4 fF. Judged slews: 1500 ps.

| input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|
| rise | 10 | 0.0007463 | 0.001168 | 0.001179 | reported |
| rise | 23.05 | 0.006848 | 0.0006533 | 0.0006678 | reported |
| rise | 53.13 | 0.0002737 | 0.0003204 | 0.000361 | reported |
| rise | 122.5 | 0.0001002 | 0.0001089 | 0.0001902 | reported |
| rise | 282.3 | 0.002326 | 5.302e-05 | 0.0001366 | reported |
| rise | 650.7 | 0.4196 | 0.02922 | 9.089e-05 | reported |
| rise | 1500 | 2.128 | 0.8331 | 4.063e-05 | falls |
| fall | 10 | 0.001809 | 0.00185 | 0.001941 | reported |
| fall | 23.05 | 0.0009009 | 0.0009787 | 0.0009612 | reported |
| fall | 53.13 | 0.0004019 | 0.0004907 | 0.0004918 | reported |
| fall | 122.5 | 0.0001563 | 0.000235 | 0.0002691 | reported |
| fall | 282.3 | 0.002671 | 0.000111 | 0.000189 | reported |
| fall | 650.7 | 0.4559 | 0.08975 | 0.0001427 | reported |
| fall | 1500 | 2.135 | 1.026 | 0.01479 | falls |

## ufc_inv_g5v_1 (g5v)

Loads 0.5, 6.823, 93.12 fF. Judged slews: 282.3, 650.7, 1500 ps.

| input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|
| rise | 10 | 0.09099 | 0.01164 | 0.01419 | reported |
| rise | 23.05 | 0.006914 | 0.007839 | 0.007683 | reported |
| rise | 53.13 | 0.003496 | 0.004104 | 0.004235 | reported |
| rise | 122.5 | 0.1398 | 0.001636 | 0.002069 | reported |
| rise | 282.3 | 4.653 | 1.216 | 0.001456 | falls |
| rise | 650.7 | 19.59 | 11.48 | 0.8813 | falls |
| rise | 1500 | 56.97 | 43.63 | 12.29 | falls |
| fall | 10 | 0.05619 | 0.004692 | 0.006227 | reported |
| fall | 23.05 | 0.002729 | 0.002576 | 0.003301 | reported |
| fall | 53.13 | 0.001225 | 0.001282 | 0.001228 | reported |
| fall | 122.5 | 0.2179 | 0.000612 | 0.000715 | reported |
| fall | 282.3 | 5.164 | 2 | 0.0004357 | falls |
| fall | 650.7 | 20.3 | 13.4 | 1.725 | falls |
| fall | 1500 | 57.8 | 46.19 | 15.73 | falls |

## sky130_fd_sc_hd__buf_8 (two stages)

Loads 0.5, 50, 5000 fF. Judged slews: 1775, 5000 ps.

| input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) | verdict |
|---|---|---|---|---|---|
| rise | 10 | 0.003404 | 0.01303 | 0.004179 | reported |
| rise | 28.17 | 0.001579 | 0.01287 | 0.005359 | reported |
| rise | 79.37 | 0.0005669 | 0.02672 | 0.02073 | reported |
| rise | 223.6 | 0.0002016 | 0.00296 | 0.00404 | reported |
| rise | 630 | 0.2712 | 0.278 | 0.2701 | reported |
| rise | 1775 | 5.157 | 5.005 | 5.022 | does not fall |
| rise | 5000 | 29.49 | 24.81 | 24.83 | does not fall |
| fall | 10 | 0.02188 | 0.01187 | 0.006961 | reported |
| fall | 28.17 | 0.00245 | 0.01586 | 0.003369 | reported |
| fall | 79.37 | 0.0009947 | 0.001003 | 0.001917 | reported |
| fall | 223.6 | 0.0004214 | 0.0003465 | 0.001243 | reported |
| fall | 630 | 0.5066 | 0.4318 | 0.4252 | reported |
| fall | 1775 | 7.269 | 5.1 | 5.088 | falls |
| fall | 5000 | 31.8 | 23.94 | 23.74 | falls |
