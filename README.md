# ufcellpower

ufcellpower characterises sky130 standard cells from their transistor netlists with ngspice and
writes Liberty that OpenSTA and Yosys read: NLDM delay and transition tables, internal power per
related pin and side state, input-pin internal power per steady state, leakage per input state, pin
capacitance, functions and timing senses.
Every number in a written library comes from this project's own ngspice runs.

## Set-up

On a fresh Debian machine with the tools listed below, from the root of a clone:

| what | command | time on 2 cores, 24 GiB |
|---|---|---|
| run the main job: characterise and write the CI sample under `build/`, merge the committed libraries | `make setup sample merge` | about 9 minutes |
| pass the tests | `make setup test` | about 3 minutes |

The times come from the CI run on 849a3bb that `reports/ci-budget.md` gives. `make setup` creates a
virtual environment in `.venv` inside the clone and installs the package with its test extra, in
about a minute. `.ci/run` calls `make setup test` and then characterises the CI sample, merges, runs
the proofs, maps in Yosys and signs off.

## What it gives

The result is one merged Liberty file per library and corner:

| file | cells |
|---|---|
| `build/lib/nominal-bench/ufcellpower_hd-plain.lib` | `sky130_fd_sc_hd__` `inv_4`, `nor3_1`, `a2bb2oi_1`, `mux2i_2` and `buf_8`, from the kit's plain netlists |
| `build/lib/nominal-bench/ufcellpower_own1v8.lib` | `ufc_inv_svt_1`, `ufc_inv_lvt_1` and `ufc_inv_hvt_1` |
| `build/lib/nominal-bench/ufcellpower_own3v3.lib` | `ufc_inv_g5v_1` |

`make merge` writes them from the per-cell libraries committed under `liberty/CORNER/LIB/`, each with
its proof record beside it. The tables lie on grids that refinement extended from the kit's index.
`sky130_fd_sc_hd__xnor2_1` is left out as a listed miss of the kit comparison of internal power
(`reports/misses.csv`). Every cell, corner and part not built yet stands on `signoff/pending`.

Each `timing` group has no `when`. At each grid point it holds the slowest side state's delay and the
largest transition of the arc, so it bounds max-delay analysis and is optimistic for min-delay (hold)
analysis where the side states differ.

CI characterises the sample, inv_4, xnor2_1 and ufc_inv_svt_1, again under `build/liberty/` and
compares inv_4 and ufc_inv_svt_1 with the committed files. xnor2_1 has no committed file, so CI
measures its listed miss again and runs the planted fault that swaps its edges on the file just
written.

The command line is installed in the virtual environment as `.venv/bin/ufcellpower`. Make calls it as
`.venv/bin/python -m ufcellpower.cli`, which is the same program.

## Building a whole corner

`make -j8 lib` characterises, writes, proves and merges every cell of the written libraries at
`CORNER`, nominal-bench by default. On 8 cores it takes about as long as its slowest cell and that
cell's proofs. In the rebuild that wrote the committed files, a2bb2oi_1's sessions took 33 minutes and
mux2i_2's 24, and `make -j8 records` at f3c7a54 proved all nine files in 21 minutes. Flight-cold (-55 C, ss) is the second
corner of the specification:

```
make -j8 lib CORNER=flight-cold
```

which writes `liberty/flight-cold/LIB/CELL.lib` with its proof records and merges them into
`build/lib/flight-cold/`. No flight-cold library is committed yet, and its rows stand on the pending
list.

## Reading a library

OpenSTA reads a merged file as it stands, with its internal power and the short-circuit groups
declared by `define_group`:

```
read_liberty build/lib/nominal-bench/ufcellpower_hd-plain.lib
read_verilog chain.v
link_design chain
create_clock -name clock -period 10
set_power_activity -input_ports [all_inputs] -activity 0.5 -duty 0.5
report_checks
report_power
```

`tests/cases/report_power/` holds such a run, and a proof checks that `report_power` gives the same
figures with and without the short-circuit groups.

Yosys maps with `abc -liberty`. Set TMPDIR to a short folder, because Yosys's abc hangs under a long
TMPDIR where TERM is dumb or unset:

```
TMPDIR=/tmp yosys -p "read_verilog design.v; synth -top top; \
    abc -liberty build/lib/nominal-bench/ufcellpower_hd-plain.lib; \
    stat -liberty build/lib/nominal-bench/ufcellpower_hd-plain.lib"
```

ABC's mappers need a two-input gate of the AND kind, which no written library holds yet, so hd-plain
maps inverters only. ABC refuses a library of fewer than three functions, which own1v8 and own3v3 are
today. `make yosys-map` runs the designs of `synth/` this way.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | device models (`libs.tech/combined`), hd SPICE, LEF and Liberty headers |
| `signoff` | the project's sign-off: `make signoff` or `signoff run signoff/NAME.toml` |
| Yosys with its ABC | `make yosys-map` |
| Python 3.11, GNU make, patch | the package, the job graph, the planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints on every run.

Python packages: numpy, scipy, lmfit, jinja2, liberty-parser, pandas and matplotlib, with pytest for
the tests. All are served by PyPI under these names.

## Make targets

| target | what it does |
|---|---|
| `lib` | characterise, write, prove and merge every cell of the written libraries at `CORNER` (default nominal-bench), with a proof record beside each file |
| `test` | unit tests; four of them start ngspice on short decks, and seven start Yosys on a hand-made library |
| `qa` | the record check of the committed files, then the proofs on direct ngspice runs in two shares, one a core. The per-cell proofs judge the sample's files (internal energy at unseen points, grid cell centres and three grid points of each edge, leakage against a lower gmin, internal energy by hand). The kit comparison and the step rule's rerun against a quarter step run in the same shares |
| `qa-records` | the proof record of every committed file, read without simulating, which must be present, passed and match every digest |
| `records` | every committed file proved again as it stands and its record rewritten, one cell a job under `-j` |
| `signoff` | `signoff run` for each configuration |
| `yosys-map` | merge, then map a design of `synth/` with `abc -liberty` against each merged library at `CORNER`, failing unless Yosys exits 0 and `stat -liberty` counts only cells of that library, at least one |
| `sample` | the CI sample, characterised and written under `build/` |
| `convergence` | the transient settings study, one run a cell for inv_4, buf_8 and ufc_inv_lvt_1, three at once, then a join that rewrites `inputs/transient.toml` and `reports/convergence.md` |
| `short-circuit-report` | the share of internal energy that is short-circuit energy over the sample's grids, into `reports/short_circuit_split.md` and its PNG |
| `short-circuit-load` | short-circuit energy of each flavour's unit inverter, buf_8 and mux2i_2's S to Y arcs at both side states at three loads, judged to fall strictly, into `reports/short_circuit.md` |
| `models/alpha_power.csv` | sweep every device at both corners in ngspice and fit the alpha-power law |
| `fit-check` | fit one device again and compare it with its committed row within 1% |
| `reports/short_circuit_parameters.csv` | the short-circuit study's set of device parameters, fitted by the same fits on each flavour's unit inverter through its input ramp, at both corners |
| `short-circuit-ngspice` | each flavour's unit inverter in ngspice at both corners, 12 input ramps, three loads and both edges, beside the closed form and the solver on the study set, one job a flavour and corner, into `reports/short_circuit_ngspice.md` and its table of points |
| `playback` | every accepted device of `models/alpha_power.csv` played back in ngspice at its corner against the law, and each flavour whose devices are both accepted as an inverter against the transistor netlist, into `reports/playback.md` |
| `histograms` | error histograms into `reports/CORNER/`, of the closed form and the solver against ngspice per flavour from `SHORT_CIRCUIT_CSV`, and of the unseen-point energy of each written library from the comparisons that `make records` leaves under `build/run/proof/` |
| `closed-form-report` | the closed form against the numerical solver over Table I, two stand-in supplies, a sky130-like unit inverter and each flavour's study set, with the study of its segment count, into `reports/closed_form.md` and every point into `reports/closed_form.csv` |
| `speed` | on one core, one session per cell against one ngspice start per grid point, into `reports/speed.md` |
| `qa-committed` | the energy proof on the committed per-cell libraries alone, or on `QA_CELL` |
| `kit-comparison` | internal power of the committed hd-plain cells at `CORNER` against the kit's Liberty, judged by the median bound |
| `kit-report` | the same comparison, written into `reports/kit_comparison.md` |
| `edge-check` | each edge's internal energy of `EDGE_CELL` (LIBRARY/CELL) at three grid points of every power table against direct runs |
| `short-circuit-edges` | both edges of the written `short_circuit_power` of `SC_EDGE_CELL` (LIBRARY/CELL) under `SC_EDGE_LIBERTY` at each of the cell's named grid points, against a hand deck's stage-current integral within 10%, failing on a miss at any point |
| `rewrite-built` | `REWRITE` (LIBRARY/CELL) written again from its raw results under `build/liberty/`, for a planted fault |

`ufcellpower fixed-points --library LIB --corner CORNER --liberty build/liberty CELL` runs a cell's
fixed check points directly against its written tables and exits 1 while any point misses the
refinement bound.

`ufcellpower prove --library LIB --corner CORNER [--liberty ROOT] [--record PATH] CELL` runs every
per-cell proof on one written file and writes its record, `CELL.proof.json` beside the file unless
`--record` names another path. It exits 1 when a proof fails, after writing the record with verdict
fail. `ufcellpower qa records [--liberty ROOT] [FILE ...]` checks the records of every per-cell file
under `ROOT`, or of the files named, prints one line per file and exits 1 on any refusal.

`ufcellpower histograms --short-circuit CSV [--liberty ROOT] [--run RUN] [--out DIR]` draws both
kinds of histogram. A figure that cannot be drawn is printed and the command exits 1 after drawing
the others.

`ufcellpower qa kit --liberty ROOT --library hd-plain --corner CORNER [--report PATH] [CELL ...]` compares
the internal power of every cell with a per-cell library under `ROOT`, or of the cells named, with the
kit's Liberty of the corner. It prints one line per cell and exits 1 when a cell misses unlisted, a
listed miss passes, or a cell cannot be compared.

## Layout

| path | holds |
|---|---|
| `src/ufcellpower/` | the package, with `bench/`, `liberty/` and `qa/` as `doc/design.rst` lays out |
| `inputs/` | cell list, corner list, transient settings |
| `cells/` | the project's own netlists |
| `synth/` | the designs and the Yosys script of `make yosys-map` |
| `decks/` | SPICE deck templates of the benches |
| `templates/` | the Liberty template |
| `liberty/CORNER/LIB/CELL.lib` | per-cell libraries, generated and committed |
| `liberty/CORNER/LIB/CELL.proof.json` | the proof record of each per-cell library, generated and committed |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `spec/accuracy.toml` | the accuracy bounds, locked |
| `tests/cases/fixed_points/` | fixed check points of cells whose tables missed between grid points |
| `models/alpha_power.csv` | the fitted device law per device and corner, generated and committed |
| `reports/` | short reports, their figures and `misses.csv` |
| `reports/CORNER/` | the error histograms of the corner |
| `build/` | raw results, run folders, merged libraries (not committed) |
