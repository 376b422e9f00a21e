# Short-circuit energy: closed form and solver against ngspice

Made by `make short-circuit-ngspice` at commit 3fa45d266654e226c361eed386eb2f231f9e1f60, from the study set in `reports/short_circuit_parameters.csv`.

## Design

We run each flavour's unit inverter in ngspice through the arcs bench, with input ramps of tau from
0.1 ns to 5 ns from rail to rail (12 geometric points) at the study's three loads, on both input edges, at both corners. Its short-circuit
energy is the written definition, VDD times the integral of the positive part of min(i_P, i_G).

- The closed form and the numerical solver take the study set of the same flavour and corner, fitted on
  the unit inverter's switching trajectory at the loads midway between the study's loads. It is not the
  written model. Co is the load plus both drain junctions, and the Miller and Cgs capacitances are the
  study set's trajectory averages.
- The study's loads are the first, middle and last load of the unit inverter's written load index at
  nominal-bench, at both corners.
- A point is judged where ngspice gives at least 1 fJ. An error is (model - ngspice) / ngspice.
  The median is of the magnitudes and the worst keeps its sign.
- The aim is a closed-form median within 25%. A flavour and corner that misses it stands on
  `signoff/pending` with its figures.
- The closed form is also judged against the solver on the same study set, as the closed form's own
  study judges it: within 3% where the solver gives at least 1% of its sweep's largest
  energy, and exactly zero where the solver gives zero.

## Against ngspice

| flavour | corner | VDD V | loads fF | judged | closed form median | closed form worst | solver median | solver worst | aim |
|---|---|---|---|---|---|---|---|---|---|
| svt | nominal-bench | 1.8 | 0.5, 9.57, 183 | 28 | 11.9% | +72.1% | 12.0% | +71.8% | met |
| lvt | nominal-bench | 1.8 | 0.5, 9.09, 165 | 32 | 10.1% | +17.2% | 10.2% | +17.2% | met |
| hvt | nominal-bench | 1.8 | 0.5, 8.44, 142 | 12 | 23.4% | +43.4% | 23.3% | +43.3% | met |
| g5v | nominal-bench | 3.3 | 0.5, 6.82, 93.1 | 43 | 6.7% | +43.6% | 6.7% | +43.5% | met |
| svt | flight-cold | 1.6 | 0.5, 9.57, 183 | 0 | | |  |  | not judged |
| lvt | flight-cold | 1.6 | 0.5, 9.09, 165 | 13 | 11.6% | -18.4% | 11.7% | -18.5% | met |
| hvt | flight-cold | 1.6 | 0.5, 8.44, 142 | 0 | | |  |  | not judged |
| g5v | flight-cold | 3 | 0.5, 6.82, 93.1 | 31 | 9.6% | +49.3% | 9.6% | +49.2% | met |

Worst points:

- svt at nominal-bench, closed form: +72.1% at input rise, tau 5 ns, 183 fF (ngspice 1.793 fJ)
- svt at nominal-bench, solver: +71.8% at input rise, tau 5 ns, 183 fF (ngspice 1.793 fJ)
- lvt at nominal-bench, closed form: +17.2% at input fall, tau 0.415 ns, 9.09 fF (ngspice 1.358 fJ)
- lvt at nominal-bench, solver: +17.2% at input fall, tau 0.415 ns, 9.09 fF (ngspice 1.358 fJ)
- hvt at nominal-bench, closed form: +43.4% at input rise, tau 3.5 ns, 8.44 fF (ngspice 1.687 fJ)
- hvt at nominal-bench, solver: +43.3% at input rise, tau 3.5 ns, 8.44 fF (ngspice 1.687 fJ)
- g5v at nominal-bench, closed form: +43.6% at input fall, tau 0.415 ns, 6.82 fF (ngspice 1.247 fJ)
- g5v at nominal-bench, solver: +43.5% at input fall, tau 0.415 ns, 6.82 fF (ngspice 1.247 fJ)
- lvt at flight-cold, closed form: -18.4% at input rise, tau 1.72 ns, 0.5 fF (ngspice 1.107 fJ)
- lvt at flight-cold, solver: -18.5% at input rise, tau 1.72 ns, 0.5 fF (ngspice 1.107 fJ)
- g5v at flight-cold, closed form: +49.3% at input fall, tau 0.845 ns, 6.82 fF (ngspice 1.105 fJ)
- g5v at flight-cold, solver: +49.2% at input fall, tau 0.845 ns, 6.82 fF (ngspice 1.105 fJ)

Points that ngspice did not give, left out of the medians and listed on `signoff/pending`:

- lvt at nominal-bench, 165.4 fF: 24 points, the arcs bench refused the session (ufc_inv_lvt_1: 1 points did not settle after 3 doublings of the window, first arc 0 slew 7.233e-10 s load 1.654e-13 F: supply current 3.01e-09 A is above 0.001 of its peak 2.77e-06 A)

## Closed form against the solver

| flavour | corner | judged within bound | worst | zeros matched |
|---|---|---|---|---|
| svt | nominal-bench | 41 of 41 | +0.29% at input fall, tau 1.21 ns, 183 fF (solver 0.1587 fJ) | 24 of 24 |
| lvt | nominal-bench | 48 of 48 | +0.21% at input rise, tau 0.845 ns, 165 fF (solver 0.2209 fJ) | 16 of 16 |
| hvt | nominal-bench | 32 of 32 | +0.17% at input fall, tau 2.46 ns, 142 fF (solver 0.07614 fJ) | 35 of 35 |
| g5v | nominal-bench | 45 of 45 | +0.08% at input fall, tau 0.845 ns, 93.1 fF (solver 0.7798 fJ) | 21 of 21 |
| svt | flight-cold | 10 of 10 | +1.22% at input fall, tau 3.5 ns, 9.57 fF (solver 0.001741 fJ) | 61 of 61 |
| lvt | flight-cold | 30 of 30 | +0.31% at input rise, tau 0.592 ns, 0.5 fF (solver 0.04256 fJ) | 39 of 39 |
| hvt | flight-cold | 0 of 0 |  | 72 of 72 |
| g5v | flight-cold | 37 of 37 | +0.09% at input rise, tau 1.72 ns, 93.1 fF (solver 0.4712 fJ) | 30 of 30 |

Every point with its three energies is in `reports/short_circuit_ngspice.csv`.
