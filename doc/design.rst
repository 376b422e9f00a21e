ufcellpower design
==================

We characterise sky130 cells from their transistor netlists with ngspice and write one whole Liberty
library per cell, library and corner. The benches keep charges, not energies, so that ``write`` does
all of the energy accounting and a planted fault in it rebuilds without ngspice. ``signoff`` judges
what we write. We prove what it leaves to us on direct runs of our own.

Flow
----

- ``ufcellpower characterise`` loads ``inputs/cells.toml`` and ``inputs/corners.toml``, checks the
  cell's port list against its netlist, reads the kit header and the cell's index grids, and runs one
  ngspice session for the cell and corner in ``build/run/LIB/CORNER/CELL/``. The raw results go to
  ``build/raw/LIB/CORNER/CELL/`` in SI units.
- ``ufcellpower write`` turns raw results into ``liberty/CORNER/LIB/CELL.lib``. Internal energy is the
  supply energy less the window's leakage, less C_load x VDD x dV on a rising output. Each ``timing``
  group has no ``when``. At each grid point it holds the slowest side state's delay and the largest
  transition of the arc, so it bounds max-delay analysis and is optimistic for min-delay (hold)
  analysis where the side states differ.
- ``ufcellpower prove`` runs the per-cell proofs on a written file and writes its proof record
  ``liberty/CORNER/LIB/CELL.proof.json`` beside it.
- ``make merge`` joins the per-cell files of each library folder into
  ``build/lib/CORNER/ufcellpower_LIB.lib``.
- ``make lib`` characterises, writes, proves and merges every cell of the written libraries.
- ``make qa`` runs the proofs on direct ngspice runs of the CI sample and checks the proof record of
  every committed file. ``signoff run`` judges the merged libraries.

Code layout
-----------

.. list-table::
   :header-rows: 1

   * - folder under ``src/ufcellpower/``
     - holds
   * - top level
     - command line, inputs and netlists, logic and group names, kit facts and the kit header, the
       bounds of ``spec/accuracy.toml`` with the rule that applies them, and the commit line of reports
   * - ``bench/``
     - the ngspice runner, the session, one module per bench, the window, gmin and step rules,
       interpolation, the fixed-point reader, refinement, raw results, the completion record and run
       folders
   * - ``liberty/``
     - energy accounting, the writer, the reader of written files, table checks, the misses file and
       merge
   * - ``device/``
     - the alpha-power law, the sweep, the fitter and playback
   * - ``shortcircuit/``
     - the closed form, the numerical solver, Table I and short-circuit energy against load
   * - ``qa/``
     - the proofs, the proof records and their check, the kit comparison, the fixed-point check, the
       convergence study, Yosys mapping, the speed run, the error histograms and the pending-list check

Imports run down this table only. ``bench/`` reads its fixed points and step rule from itself, and the
proofs import them from there. One import runs the other way: refinement in ``bench/`` judges energy
at grid-cell centres with the energy accounting of ``liberty/``, which imports nothing of the package.
``tests/unit/test_imports.py`` holds the graph to these rules and finds no circle.

A new bench needs a template under ``decks/``, a module under ``bench/`` and a line in
``bench.session.BENCHES``.

Benches
-------

Every bench is a jinja2 template under ``decks/`` and a module under ``src/ufcellpower/bench/``.
``decks/session.sp`` includes the benches of one session into a single ``.control`` block after one
load of the models. ``bench.session.BENCHES`` lists them in the order they run.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - what it leaves for the benches after it
   * - ``truth``
     - an ``.op`` per input vector
     - nothing. On a mismatch the session quits before any transient
   * - ``max_capacitance``
     - for own cells, the bisection to ``default_max_transition`` and then the geometric load grid up
       to it. For kit cells, the kit's loads and max_capacitance
     - the vectors ``loads`` and ``maxcap``
   * - ``arcs``
     - every arc at every slew and load of the grid
     - nothing
   * - ``input_power``
     - every input toggle that leaves every output steady, at every slew of the grid and the
       smallest load
     - ``half`` back at 1 s
   * - ``pin_cap``
     - a 1 ns ramp on each input with the output unloaded
     - nothing
   * - ``leakage``
     - an ``.op`` per input state down the gmin ladder
     - gmin options, which is why it runs last

One circuit serves every bench. Each input is a ramp with ``start`` and ``end`` parameters and a return
edge after ``half``, and the output load is set with ``alter cload`` after each ``reset``.
Each block is announced by a ``BENCH`` line and prints each point between ``POINT`` and ``END``
lines, then destroys the plot. The parser files every ngspice error line under the bench it falls in,
or under set-up before the first one. It refuses a bench with any error line, a failed ``.measure``, a
value of nan, a missing point or a missing value, and names the bench.

The proofs, the fixed points and the convergence study run their own sessions with the ``arcs``,
``input_power`` or ``leakage`` bench alone, on the loads they give. The convergence study of an own
cell first runs ``truth`` and ``max_capacitance`` for its load grid.

The input is a straight ramp from rail to rail over slew / 0.6, starting 20 ps into the transient.

Edge window
~~~~~~~~~~~

Every arc point integrates its supply charge over one window, and the load energy uses the output
swing inside the same window.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - start
     - the start of the input ramp
   * - first length
     - slew / 0.6 + 1 ns + 6 x ``default_max_transition`` x load / ``max_capacitance``, with the
       stretch after the ramp rounded up to a whole number of maximum steps
   * - settled when, all three
     - the ramp is over, the output lies within 0.1% of VDD of its rail, and the supply current is
       below 0.1% of its peak in the window
   * - not settled
     - the deck runs the point again with the window doubled, at most three times. The reader judges
       the last run by the same rule, and a point still unsettled fails its cell

The integrals end 1 ps before the transient's stop time, because a ``.measure`` at the stop time
itself fails. A stretch that ends a small part of a step past a whole number of maximum steps stops
ngspice 45 with 'Timestep too small' (mux2i_2 at 1.5 ns with a doubled window and a 4 ps step), so
both the arcs and the toggle decks round their stretches up.

Transient settings
~~~~~~~~~~~~~~~~~~

``inputs/transient.toml`` holds the integration method, reltol, a maximum step ``step_s`` and a
share ``step_per_ramp``. The maximum step of an arc point is the smallest of ``step_s``, the share of
the input ramp (slew / 0.6) and the same share of the output edge (transition / 0.6). The max_capacitance
bisection uses the step of the fastest slew, and the pin capacitance bench the step of its 1 ns ramp.

The output edge is known only after the run, so the arcs deck runs each point first under the ramp
rule and then applies the step rule.

.. list-table::
   :header-rows: 1

   * - case
     - what the deck does
   * - the edge holds at least 1 / ``step_per_ramp`` steps
     - keeps the run
   * - it holds fewer
     - runs the point again at the step that the edge asks for, divided by 1.5, and judges the rerun by
       its own edge
   * - still fewer after two reruns
     - keeps the last run, and the reader fails the point and its cell

A finer step measures a faster edge (inv_4 at 80.65 ps and 0.537 fF falls in 14.8 ps at an 8 ps step and
in 12.3 ps at 0.8 ps), so a rerun at exactly the asked step would ask again. The reader judges the kept
run once more in ``bench/rules.py``, and ``arcs.csv`` records each point's step in ``step_s``.

``make convergence`` writes the file. The study runs where outputs are fastest as well as at the
grid's corners, on every arc of inv_4, buf_8 and ufc_inv_lvt_1.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - study points
     - the four corners of the base grid, every slew at the two smallest loads, and the centres of the
       grid cells between those loads
   * - base grid
     - the kit's slews, with the kit's loads for an hd cell and the loads of the max_capacitance bench,
       run with the finest candidate, for an own cell
   * - candidates
     - five, each halving the step, its share and reltol, from 16 ps, 1/4 and 2e-3
   * - reference
     - a step and share 16 times and a reltol 25 times smaller than the finest candidate's
   * - figures
     - delay, transition, internal energy, and short-circuit energy judged with the energy bound
   * - chosen
     - the coarsest candidate whose figures lie within a quarter of the unseen-point bounds of the
       reference at every point of every cell

Every run goes through the arcs deck with its reruns, as the characteriser's do. A candidate is never
judged by its own halving, because at the fastest slew the moves need not shrink.

Each cell runs in its own process and run folder and writes ``build/convergence/CORNER/CELL.json``
with every candidate and the reference, per point and figure, with the step and reruns of each point.
``make convergence`` runs the three cells three at once and then the join, which refuses a missing,
garbled or incomplete cell file or one whose candidate settings differ from the others'. The join
writes the settings file when a candidate is inside, and the convergence report in any case, naming
the run of each cell and its commit.

Proofs
------

Delay and transition, on the grid and between its points, are ``signoff``'s direct runs. Grid
refinement is the method that makes them hold between points. Our proofs judge what ``signoff``
compares only roughly or not at all.

.. list-table::
   :header-rows: 1

   * - proof
     - points
     - bound
   * - internal and short-circuit energy against direct runs
     - a fixed-seed draw per power group, off every index value, and the centre of every grid cell
     - ``[unseen_points]`` energy
   * - internal and short-circuit energy of each edge against direct runs
     - the first, middle and last grid point of every power table
     - ``[unseen_points]`` energy
   * - input-pin internal energy against direct runs
     - a fixed-seed draw of slews per steady state, off every index value, and every slew centre
     - ``[unseen_points]`` energy
   * - nor3_1 input-pin internal energy against a plain deck with 10 ns windows and a 1 ps step
     - pin A when B&!C, both edges, the index slew nearest 0.1 ns
     - 5%
   * - leakage against a run one decade below the lowest gmin of the ladder
     - every input state
     - 5%
   * - internal energy at the largest load against C_load x VDD^2
     - every slew of every power table
     - a tenth of C_load x VDD^2
   * - transition of the run that the step rule kept, against a run at a quarter of the step and share
     - inv_4 at 80.65 ps and 0.537 fF, both edges
     - a quarter of ``[unseen_points]`` time

``tests/proof/test_library.py`` runs the per-cell proofs on the sample that CI has just written under
``build/liberty``, which holds xnor2_1 too, since its miss is the kit comparison and not refinement.
``make qa-committed`` runs the energy proof again on every committed file, and ``QA_CELL`` narrows
it to one cell. A committed file is not simulated again in CI. It carries the record of its own
proof instead.

``signoff`` compares a pin's rise plus fall energy, which does not change when the two edges trade
tables. The grid-point proof judges each edge on its own, and ``make edge-check`` runs it on one cell
as the command of the planted fault that swaps ``rise_power`` and ``fall_power`` of xnor2_1.

``make qa`` runs the proofs as two pytest processes, one a core. ``--share K/N`` deals the proofs out
heaviest first to the lighter share. A proof that simulates a per-cell library weighs that file's
size, which follows its count of tables and grid points, and every other proof weighs the same fixed
amount.

Proof records
~~~~~~~~~~~~~

``make lib`` proves each cell it writes and commits the proof beside the file, so that CI reads the
proof of a committed file instead of running it again and its proof time does not grow with the
library. A record covers the four per-cell proofs of ``tests/proof/test_library.py``, under the names
of its tests.

.. list-table::
   :header-rows: 1

   * - proof
     - judges
   * - ``energy_points``
     - internal, short-circuit and input-pin energy at the draws and grid cell centres
   * - ``edge_points``
     - each edge's energy at three grid points of every power table
   * - ``leakage_against_lower_gmin``
     - every leakage state
   * - ``internal_energy_at_largest_load_by_hand``
     - internal energy at the largest load, without a run

The record is JSON with sorted keys and a trailing newline, so that proving an unchanged file again
gives the same bytes.

.. list-table::
   :header-rows: 1

   * - field
     - holds
   * - ``cell``, ``library``, ``corner``
     - the file proved
   * - ``generator``
     - the command that wrote the record
   * - ``verdict``
     - ``pass`` when every comparison of every proof lies within its bound, else ``fail``
   * - ``worst_share``
     - the greatest error over bound of any comparison
   * - ``comparisons``
     - the points judged, one comparison per figure and point
   * - ``proofs``
     - the verdict, worst share, count and worst comparison of each proof
   * - ``digests``
     - a SHA-256 of each input below

.. list-table::
   :header-rows: 1

   * - digest
     - of
   * - ``written_file``
     - the bytes of the per-cell file
   * - ``cell_inputs``
     - the cell's entry in the cell list, its netlist and its corner, the parts of the raw results'
       input digest that belong to the cell
   * - ``deck_templates``
     - the templates that a characterisation includes, among them the benches that the proofs run
   * - ``transient_settings``
     - the settings of ``inputs/transient.toml``, as the raw results digest them
   * - ``accuracy_bounds``
     - ``spec/accuracy.toml``
   * - ``proof_code``
     - the files of ``qa.records.PROOF_CODE``, the proof module and the modules whose numbers it uses

A unit test holds ``PROOF_CODE`` to every package module that ``qa/proofs.py`` imports.

- ``ufcellpower prove --library LIB --corner CORNER CELL`` runs the four proofs and writes the
  record once they have run to their end. A failing proof writes verdict ``fail`` and exits 1. A
  proof that stops, or an input that changes while it runs, writes no record.
- The rule ``liberty/%.proof.json: liberty/%.lib`` makes the record, and ``make lib`` needs the record
  of every cell it writes. It then checks those records, because make takes a record with verdict
  ``fail`` as up to date on the next run.
- ``make records`` proves every committed file again as it stands and rewrites its record, without
  raw results, after a change that rewrites the committed files or what their proofs read.
- ``prove`` also keeps the comparisons of ``energy_points``, one row a figure and point, in
  ``energy_points.csv`` of its run folder, headed by the record's digests. They stay under ``build/``
  and feed the error histograms.
- ``make qa-records`` (``ufcellpower qa records``) reads the record of every committed file without
  simulating and prints one line per file. ``make qa`` runs it before the proofs of the sample.

The check refuses a file whose record is missing, garbled, short of a field, of another cell or
holds verdict ``fail``, and names each digest that differs. A record without its file fails too, and
``characterise`` removes the record with the file when a cell misses.

inv_4 and ufc_inv_svt_1 are sample cells with committed files. CI proves their files under
``build/liberty``, and their committed files still need a passing record. ``signoff``'s
``[[rebuilt]]`` lets a rebuilt figure differ from the committed one by 1% or 0.5 ps, so the proof of
the rebuilt file does not prove the committed bytes. The record does.

The planted fault ``edited_committed_file`` raises ufc_inv_svt_1's committed ``rise_power`` as
``stale_committed_energy`` does, and the record check must print ``digest written_file differs``.

Kit comparison
--------------

``ufcellpower qa kit`` compares the internal power of the hd cells on plain kit netlists with the
kit's Liberty of the corner's header, ``sky130_fd_sc_hd__tt_025C_1v80.lib`` at nominal-bench. It reads
the kit's values and never writes them into our files.

- We cut the cell's group out of the kit's file and parse it alone. The kit writes one
  ``internal_power`` group per related pin on the output, with no ``when``. A missing cell, a second
  group for one related pin, a ``when``, or a rise plus fall of exactly zero at a point stops the cell
  with the file and the cell named.
- The points are the kit table's own index values, turned into seconds and farads with each file's
  units. Our value at a point is bilinear lookup in our table, and a kit point outside our grid fails.
  Our index holds the kit's values to six significant digits, so a point within that rounding of our
  grid's end is taken at the end.
- At each related pin and point, ours is the mean over our side states, with equal weights, of
  ``rise_power`` plus ``fall_power``. The error is ours / kit - 1.
- A cell's figure is the median of the error's magnitude over every related pin and point. The cell
  passes at or below ``[kit_internal_power] median_pct`` of ``spec/accuracy.toml``.

Beside the figure the report gives three more medians, which are not judged.

.. list-table::
   :header-rows: 1

   * - column
     - what changes against the figure
   * - smallest state, largest state
     - the side state of least or greatest rise plus fall at each point in place of the mean
   * - per edge as written
     - each edge on its own, ours being the state mean of that edge, both edges pooled
   * - per edge, half C_load x VDD^2 moved
     - as written, with C_load x VDD^2 / 2 added to our rise and taken from our fall, C_load the
       point's load and VDD the library's supply at the corner

The kit's ``fall_power`` goes negative by about C_load x VDD^2 / 2 at large loads. The last column
shows how much of the per-edge error that split explains.

The cells are every cell of the library in ``inputs/cells.toml`` with a per-cell library under the
given root, or the cells named on the command line.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - a written cell at or below the bound
     - passes
   * - a written cell above the bound that ``reports/misses.csv`` does not list
     - fails
   * - a cell listed with the figure ``kit-internal-power`` that is still above the bound
     - measured and printed, does not fail
   * - a listed cell at or below the bound
     - fails, its listing must go
   * - a named cell without a file, a garbled file, a kit point outside our grid
     - fails
   * - kit tables at another temperature or supply than the corner, as at flight-cold
     - the run stops, since the comparison does not apply

``make kit-comparison`` judges ``liberty/`` at ``CORNER`` and ``make kit-report`` also writes
``reports/kit_comparison.md``, which names its command and commit. ``tests/proof/test_kit_comparison_runs.py``
runs the same gate over the committed files and over the sample's files under ``build/liberty`` that
have no committed file.

Short-circuit split
-------------------

The short-circuit part of internal energy is taken per channel-connected stage, and within a stage
only over the devices that can carry current from VPWR to VGND at the arc's side state. Current one
stage draws to switch the next, and current of a branch that a side input cuts off, is never booked as
a crowbar current.

- ``stages.find_stages`` groups the transistors of the cell's subcircuit that share a drain or source
  net other than VPWR and VGND. Gates and bodies never join stages.
- ``stages.held_levels`` gives the nets that keep one level through an arc. These are the rails, the
  side inputs at the arc's state, and every channel net that one rail reaches through devices held on
  while the other rail cannot reach it through any device that may conduct. A device is held off when
  its gate is held at 0 (NMOS) or 1 (PMOS).
- ``stages.path_devices`` gives the devices of a stage on a simple path from VPWR to VGND through
  devices that are not held off. These are the devices in the block (biconnected component) of the
  stage's graph that holds an added VPWR-VGND edge.
- ``stages.ammeters`` groups a stage's VPWR and VGND terminals by the side states at which their devices
  lie on such a path, over every side state of the cell's arcs. ``stages.rewrite`` moves each group
  onto a node of its own, which reaches the rail through a 0 V source ``vpwr_stageK`` or
  ``vgnd_stageK`` for the group on a path at every state and ``vpwr_stageK_J`` or ``vgnd_stageK_J`` for
  the others. Terminals on no path at any state stay on the rail. The session includes this rewrite,
  written into the run folder, instead of the netlist. Bodies and capacitors stay where they are.
- For each arc the deck sums i_P,k and i_G,k over the groups of stage k counted at the arc's side state
  and integrates max(0, min(i_P,k, i_G,k)) over the edge window, for each stage with a counted group
  on both rails. The raw results keep the sum over stages as ``short_circuit_charge_c`` beside the
  supply charge. The supply charge is read at the bench's own rail sources, so the rewrite does not
  change the internal energy.
- ``write`` puts VDD times that charge into a ``short_circuit_power`` group with ``rise_power`` and
  ``fall_power`` inside each ``internal_power`` group, on the same grid, and declares the group with
  ``define_group (short_circuit_power, internal_power)`` in the header.
- ``reports/short_circuit_split.md`` gives the share of internal energy that is short-circuit energy
  over the sample's grids.

A single-input cell has one side state and every device on a path, so each stage keeps one source a
rail. The table gives the groups of mux2i_2's arcs from S.

.. list-table::
   :header-rows: 1

   * - side state
     - output stage, VPWR
     - output stage, VGND
     - select inverter
   * - A0&!A1
     - X14, X17 (``vpwr_stage0_2``)
     - X0, X3 (``vgnd_stage0_1``)
     - X15, X12
   * - !A0&A1
     - X10, X16 (``vpwr_stage0_1``)
     - X8, X9 (``vgnd_stage0_2``)
     - X15, X12

Short-circuit energy against load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make short-circuit-load`` runs the unit inverter of each flavour (svt, lvt and hvt in own1v8, g5v in
own3v3), buf_8 and mux2i_2 at the kit's slew index, on both input edges, at three loads. The loads are
the first, middle and last point of the cell's load index before refinement, which is the kit's index
for a kit cell and the seven geometric points up to the written ``max_capacitance`` for an own cell.
The energy is the arcs bench's own, so the test follows whatever rule the bench books.

- mux2i_2 runs only its S to Y arcs, at both side states A0&!A1 and !A0&A1. A ``Target`` of
  ``shortcircuit/load.py`` names the output and related pin where a cell runs only some of its arcs.
- A slew is judged where the smallest load gives at least ``[short_circuit_against_load] floor_fj``.
  Its energy must then fall strictly from load to load. Faster slews are reported only.
- A missing run fails the cell. So does a cell with no judged slew, since nothing was checked, and a
  target whose output and related pin name no arc.
- ``reports/short_circuit.md`` names the judged slews per cell, and each row its side state.
  ``tests/proof/test_short_circuit_load_runs.py`` runs the same test in CI. buf_8 and mux2i_2 are
  listed misses there, under ``ufcellpower:case:short-circuit-load/CELL``.

At fa4c0e1 three of mux2i_2's four judged rows fall. At A0&!A1 on the rising input at 1.5 ns it gives
1.37, 1.371 and 1.372 fJ, which is the select inverter's energy, since that stage does not see the load
and the hand decks of the edge check give the output stage below 0.001 fJ there.

Short-circuit edges
~~~~~~~~~~~~~~~~~~~

``signoff`` leaves the written ``short_circuit_power`` to us, and the load test still holds after a
factor of 2 or swapped edges. ``make short-circuit-edges`` (``ufcellpower qa short-circuit-edges``)
therefore judges both edges of a cell's written table at each of its named points against a second
simulation of its own. ``SC_EDGE_CELL`` names the cell as LIBRARY/CELL and ``SC_EDGE_LIBERTY`` the
root of the written files. Each point runs in a folder of its own, ``point_N`` under the cell's run
folder, and the command fails when any point fails.

- ``tests/cases/short_circuit_edges/points.toml`` names grid points by cell, corner, power group with
  its side state, slew and load. The check reads the written table at exactly that index value and
  refuses a point off the grid or a point named twice.
- A deck written by hand beside it, not rendered from ``decks/``, runs two copies of the cell, one for
  each output edge, on the bench's straight ramp of slew / 0.6 with the corner's models, temperature and
  supply, the point's load and the side inputs held at the point's state. It takes its own 1 ps step
  and reltol of 1e-4, and runs 3 ns past the ramp unless the point gives ``settle_s``.
- Each stage reaches the rails through 0 V ammeters of the deck's own, and ``wrdata`` writes their
  currents and both outputs. Python integrates VDD x sum over stages of max(0, min(i_P,k, i_G,k)) by
  trapezoids, once each output has reached its rail and the current has fallen below 0.1% of its peak.
- The kit's buf_8 ties both stages to the cell's rails, so its deck includes a copy whose stages have
  rail ports of their own. The check refuses the copy unless its transistors, with those ports read as
  VPWR and VGND, are the kit's.
- Each written edge must lie within 10% of its integral. At a point that guards the swap, which is
  the default, the written edges and the integrated edges must both lie 25% of the larger apart, so
  that swapped edges cannot pass. A point with ``guards_swap = false`` is judged on 10% alone, and the
  check refuses a file in which no point guards the swap. The locked accuracy file holds neither
  figure, so ``qa/short_circuit_edges.py`` gives them.
- A missing or empty samples file, a line that does not read, a value that is not finite, fewer than
  two samples, a missing column or any ngspice error fails the check.

mux2i_2 has six points on S to Y, at A0&!A1 and at !A0&A1, each at 1.5 ns and at the first, middle
and last load of the written grid (0.5, 7.3499 and 108.042 fF). At 108.042 fF the output takes longer
than 3 ns to settle, so those points run 6 ns. The integrated edges of a point lie at most 8% apart,
so no mux2i_2 point guards the swap.

- Its copy gives each branch rail ports of its own. These are the select inverter (X12, X15), the
  devices on S (X8/X9, X10/X16) and the devices on the inner select node a_27_47# (X0/X3, X14/X17).
- The deck of each side state writes the select inverter as stage 1 and, as stage 2, only the branch
  that has a path from rail to rail at that state. That is the a_27_47# branch at A0&!A1 and the S
  branch at !A0&A1. The other branch keeps its ammeters but is not integrated.
- Y follows S at A0&!A1 and !S at !A0&A1, so the copy with the rising output has S rising in the first
  deck and falling in the second.
- The comparison with the kit cannot see a device moved to another branch's port, so
  ``tests/unit/test_short_circuit_edges.py`` pins each branch's devices, each deck's side inputs,
  stage ammeters and ramp directions.

``tests/proof/test_short_circuit_edges_runs.py`` runs the check at every named point of the committed
files. The planted faults ``short_circuit_edges_swapped`` and ``short_circuit_energy_doubled`` of ``signoff/own1v8.toml``
patch the writer, write ufc_inv_svt_1 again from its raw results and run the check. At 17d57d9
``signoff run signoff/own1v8.toml --only faults`` saw the check catch both. With the swap the rising
edge was written at 2.908 fJ against 5.675 fJ integrated, and with the doubling at 11.35 fJ. At
3369fad each patch, applied with ``git apply`` and followed by the fault's build and command, failed the
check with the same figures and lines.

.. list-table:: Short-circuit edges of the committed files, ``make short-circuit-edges`` at 30370c4
   :header-rows: 1

   * - cell
     - side state
     - slew (ps)
     - load (fF)
     - edge
     - written (fJ)
     - integrated (fJ)
     - error
   * - ufc_inv_svt_1
     - -
     - 1500
     - 17.58
     - rise
     - 5.675
     - 5.675
     - +0.01%
   * - ufc_inv_svt_1
     - -
     - 1500
     - 17.58
     - fall
     - 2.908
     - 2.909
     - -0.01%
   * - sky130_fd_sc_hd__buf_8
     - -
     - 1775
     - 0.5
     - rise
     - 5.146
     - 5.144
     - +0.06%
   * - sky130_fd_sc_hd__buf_8
     - -
     - 1775
     - 0.5
     - fall
     - 7.267
     - 7.264
     - +0.05%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 0.5
     - rise
     - 1.37
     - 1.369
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 0.5
     - fall
     - 1.404
     - 1.404
     - +0.01%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 7.35
     - rise
     - 1.371
     - 1.371
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 7.35
     - fall
     - 1.404
     - 1.404
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 108
     - rise
     - 1.372
     - 1.371
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - A0&!A1
     - 1500
     - 108
     - fall
     - 1.403
     - 1.403
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 0.5
     - rise
     - 2.381
     - 2.381
     - +0.00%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 0.5
     - fall
     - 2.564
     - 2.564
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 7.35
     - rise
     - 1.968
     - 1.968
     - +0.01%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 7.35
     - fall
     - 2.123
     - 2.122
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 108
     - rise
     - 1.404
     - 1.403
     - +0.02%
   * - sky130_fd_sc_hd__mux2i_2
     - !A0&A1
     - 1500
     - 108
     - fall
     - 1.371
     - 1.371
     - +0.02%

At buf_8's four slowest slews, 2.58 ns to 5 ns, the written edges lie at most 19% apart, so its point
is the slowest slew whose edges lie 25% apart, 29% at the smallest load. Most of the difference is the
output stage's, as the samples that the run above left in its run folder show when integrated per
stage.

.. list-table:: buf_8 per stage at 1775 ps and 0.5 fF, from the samples of the run at 17d57d9
   :header-rows: 1

   * - output edge
     - input stage (fJ)
     - output stage (fJ)
   * - rise
     - 4.959
     - 0.184
   * - fall
     - 5.096
     - 2.168

Error histograms
----------------

``make histograms`` (``ufcellpower histograms``) draws two kinds of histogram into
``reports/CORNER/``. Each figure gives its count of points, the median of the errors' magnitudes and
the worst error with its sign, and names its command and commit.

.. list-table::
   :header-rows: 1

   * - figure
     - one per
     - points
     - error
   * - ``short_circuit_FLAVOUR.png``
     - flavour and corner
     - the judged points of the closed form and the solver against ngspice
     - (model - ngspice) / ngspice in percent, both models overlaid
   * - ``unseen_energy_LIBRARY.png``
     - written library and corner
     - every comparison of ``energy_points`` of the library's committed cells
     - (table - direct run) / allowed error, signed, so that the bound lies at -1 and +1

We draw the unseen points as a share of the allowed error, since that is what the proof judges. Where
the absolute floor of ``[unseen_points]`` is the larger bound, a relative error would mostly show how
small the direct value is. Their count is logarithmic, so that the few points of the tails show.

The short-circuit axis is linear within 10% and logarithmic beyond, because a few closed-form points
can lie hundreds of percent off while most lie within tens.

``SHORT_CIRCUIT_CSV`` names the short-circuit comparison, ``reports/short_circuit_ngspice.csv`` by
default, with a generator line and the columns ``flavour``, ``corner``, ``input_edge``, ``tau_s``,
``load_f``, ``ngspice_j``, ``closed_form_j``, ``solver_j`` and ``judged``. The reader refuses the
whole file, naming the file and line, for

- a missing file, a first line that does not name its generator, another header row or no rows
- an unknown flavour, corner or input edge, or a value that is not a finite number
- a point given twice
- a ``judged`` that disagrees with ``[closed_form_ngspice] floor_fj``

A flavour and corner of ``inputs/corners.toml`` without a row has no histogram and fails on its own.
One whose rows reach no judged point, as svt and hvt at flight-cold do, gets a figure that says so and
names its row on the pending list.

An unseen-point histogram reads ``energy_points.csv`` of every committed cell of the library from the
proof run folders. A cell whose file is missing, carries other digests than its record, counts other
comparisons or belongs to another version of the written file fails its library, since a cell not
proved is not a zero. ``make clean`` removes these files, so ``make records`` runs again first.

Every figure is drawn on its own. One that fails is printed, the command exits 1, and the others are
still drawn. The committed short-circuit figures come from ``make histograms`` at eecd0be, on the
comparison at 3fa45d2, and the unseen-point figures from ``make histograms`` at 30370c4, on the
comparisons of the proofs that ``make lib`` and ``make prove/...`` ran at 9fbd2ca. Of that run we
committed the three unseen-point figures only.

.. list-table:: Unseen-point energy at nominal-bench, ``make histograms`` at 30370c4 on the comparisons of the proofs at 9fbd2ca
   :header-rows: 1

   * - library
     - cells
     - comparisons
     - median magnitude of the share
     - worst share
   * - hd-plain
     - 5
     - 12084
     - 0.00348
     - -0.186
   * - own1v8
     - 3
     - 1600
     - 0.00449
     - +0.187
   * - own3v3
     - 1
     - 560
     - 0.0195
     - +0.322

Input-pin internal power
------------------------

A toggle that leaves every output steady still moves charge inside the cell, through gate
capacitance and the nodes of transistor stacks. We write it in the input pin's group.

- ``logic.steady_states`` lists, for each input, every state of the other inputs under which a
  toggle of the pin changes no output. It is the complement of the side states.
- The ``input_power`` bench drives the pin from 0 to VDD and back with the ``half`` return edge,
  holds the other inputs at the state and loads the output with the smallest load of the cell's
  grid. Each edge has a window of its own, judged by the arcs' rule, and both windows double
  together.
- ``input_power.csv`` keeps per toggle, edge and slew the window and the VPWR plus VPB charge.
  ``write`` takes off the final state's leakage over the window. There is no load energy, because
  the output does not move.
- Each input pin holds one ``internal_power`` group per steady state with its ``when``, and
  ``rise_power`` and ``fall_power`` for the input's edges. The tables have one index, the cell's
  slews, on a template of ``input_transition_time`` alone, whose variable comes from the kit's
  ``power_inputs_1``.

.. list-table::
   :header-rows: 1

   * - cell
     - steady states
   * - sky130_fd_sc_hd__nor3_1
     - 9
   * - sky130_fd_sc_hd__a2bb2oi_1
     - 20
   * - sky130_fd_sc_hd__mux2i_2
     - 6
   * - inv_4, xnor2_1, buf_8 and the own inverters
     - 0

A toggle inside a stack leaves a floating node whose junction current decays over tens of
nanoseconds, while a slow toggle draws a peak below a microampere. nor3_1's B at 1.5 ns with A high
needed 50 ns before its current fell below 0.1% of that peak. The first window of a toggle is
therefore slew / 0.6 + 1 ns + 6 x ``default_max_transition``, the arcs' first length at
``max_capacitance``. Each stretch between the ramps and the stop lasts a whole number of maximum
steps, because ngspice 45 stops with 'Timestep too small' where a quiet stretch ends half a step off
a breakpoint.

Grid refinement
---------------

The first session runs every arc on the base grid, at the centre of every grid cell and at the cell's
fixed check points. The centre is the arithmetic midpoint of both intervals, where bilinear error
peaks and where ``signoff`` samples between grid points.

- Delay, transition and internal energy at each centre and fixed point are judged against bilinear
  interpolation of the arc's own table, by the ``[grid_refinement]`` bound of
  ``spec/accuracy.toml``.
- Each input-pin table is judged at the midpoint of every slew interval against linear interpolation,
  by the same energy bound.
- A miss adds the midpoints of both intervals of its grid cell to the index, and an input-pin miss
  adds its slew midpoint, which adds a row to every table of the cell. One more session runs the new
  rows and columns and the centres of the cells they create, and the judgement runs again.
- At most ``passes`` such sessions run. The centres of the final grid have always run when the cell's
  verdict is taken.
- A cell that still misses keeps its raw results with the verdict ``miss`` and its misses in
  ``completion.json``. ``characterise`` removes its committed library, and ``write`` leaves it out
  only when ``reports/misses.csv`` lists it, and otherwise fails.

Templates and merge
-------------------

Refinement gives each cell a grid of its own, so we write each table on a template of exactly its
size. ABC's Liberty reader in Yosys stops with an assertion in ``Scl_LibertyScanTable`` on a table
whose index is longer or shorter than its template's.

.. list-table::
   :header-rows: 1

   * - tables
     - group
     - name
     - variables, from the kit's
   * - delay and transition
     - ``lu_table_template``
     - ``delay_S_L``
     - ``del_1_7_7``
   * - internal power and its short-circuit part
     - ``power_lut_template``
     - ``power_S_L``
     - ``power_outputs_1``
   * - input-pin internal power
     - ``power_lut_template``
     - ``input_power_S``
     - ``power_inputs_1``

S is the count of slews and L of loads. A template's own index is 1 to N, as in the kit, because every
table gives its own.

- A per-cell file declares the templates its tables use and the kit's ``driver_waveform_template``,
  which its ``normalized_driver_waveform`` names. The kit's constraint templates are not written, as
  no cell has a constraint table.
- The table checks refuse a table whose template is missing or has another count of points on any
  index, naming the table. ``write`` and ``merge`` both run them.
- ``merge`` takes the header without its templates from each file and refuses any difference. It
  declares the union of the templates once, in the order of their names with sizes as numbers, and
  refuses one name with two definitions, naming both files.

``merge --corner C`` checks each file against corner C of ``inputs/corners.toml`` and the library's
supply before it compares files, so the file of another corner is named whatever its place in the
folder's order. The message names the file, the line and both values.

.. list-table::
   :header-rows: 1

   * - quantity
     - where a per-cell file states it
   * - corner name
     - the library name, ``operating_conditions``, ``default_operating_conditions``, ``--corner`` in
       the comment's command
   * - process
     - ``nom_process`` and the process of ``operating_conditions``, both 1 at every corner, and the
       process corner's name (tt, ss) in the header comment
   * - temperature
     - ``nom_temperature`` and the temperature of ``operating_conditions``
   * - voltage
     - ``nom_voltage``, the voltage of ``operating_conditions``, and ``voltage_map`` of VPWR, VPB,
       VGND and VNB
   * - model range
     - the note in the header comment at flight-cold

Liberty's process items are numbers, so the comment line ``Process corner tt.`` carries the name.
A file written before the corner list changed a corner's process is refused by that line.

Device fits
-----------

The short-circuit model needs each device as the alpha-power law with a quadratic linear region.
``device/law.py`` holds the law once, for the fitter, the playback deck and the closed form.

- ``decks/device_iv.sp`` runs one session per corner. It loads the models once and sweeps every
  device of the flavour table at its unit width and length, VGS from 0 to VDD and VDS from -0.1 V
  to VDD, both in 0.05 V steps. PMOS values are magnitudes.
- The same session prints the BSIM4 capacitances along an inverter trajectory (VGS + VDS = VDD).
  Cgd is cgdo less cdg, Cgs is cgso less csg and Cdb is capbd, each averaged and divided by the
  width.
- ``device/fitter.py`` fits alpha, IDO, VDO and VTH with lmfit on relative error over the points
  above 1% of ID(VDD, VDD) with VDS of zero or more, from fixed starting values. It refuses a fit
  past the ``[fitter]`` bounds, and the refused device and corner stand on the pending list with
  their errors.
- ``make models/alpha_power.csv`` fits each corner into ``build/fit/CORNER/`` and joins them. CI
  fits one device again with ``make fit-check`` and compares it with its committed row within 1%.
- ``device/playback.py`` plays back every accepted row of ``models/alpha_power.csv`` at its own
  corner. ``decks/playback_devices.sp`` makes each device a B-source that carries the law, with its
  source at its rail, and sweeps the gate from 0 V to VDD and the drain from 0.2 V below ground to
  0.2 V above VDD in 0.05 V steps. One session a corner holds every accepted device and loads no
  models. The current must equal ``drain_current`` within ``[playback] dc_pct`` wherever the law
  gives at least 1 pA.
- Where both devices of a flavour are accepted, ``decks/playback.sp`` also builds the flavour's unit
  inverter from two such sources and six capacitors, and compares its delay and short-circuit energy
  with the transistor netlist. Both results go to ``reports/playback.md``.

The same session also runs each flavour's unit inverter through its input ramp, for the
short-circuit study's own parameters.

- Every unit inverter runs in every transient, each with its own supply, input and load, at the
  kit's seven slews and both input edges. The loads are the two that lie geometrically midway
  between neighbouring loads of the study (the first, middle and last load of the inverter's
  written index at nominal-bench). A third midway load, of the outer two, would be the middle study
  load itself on a geometric index, and ``trajectory_loads`` refuses any load that the study also
  takes.
- ``wrdata`` keeps VGS and VDS of both devices and the BSIM4 channel current ``[id]`` of each.
  ngspice gives that current as a magnitude whichever way it flows, so only samples with the
  device's own VDS positive are kept. A ``reset`` drops the save list, so the deck saves again
  before every transient.
- Each sample inside the ramp stands for half of its two neighbouring intervals. Samples above 1% of
  ID(VDD, VDD) enter the fit, which takes the fitter's parameters, starting values and ranges, with
  each relative error weighted by the time its sample stands for.
- ``make reports/short_circuit_parameters.csv`` joins both corners into the study set, one row a
  flavour, device and corner, with the RMS error over the trajectory and over the whole sweep and the
  trajectory capacitances. Its second line says that it is the study's set and not the written
  model. ``models/alpha_power.csv``, the fitter's gate and its refusals are untouched by it.

Of the fourteen devices and corners, only pfet_g5v0d10v5 passes the fitter's bounds at either
corner. The law has no output conductance and no current below VTH, and the sky130 devices have
both. So pfet_g5v0d10v5 is played back at DC at both corners, and no flavour's inverter can be played
back yet.

Closed form and solver
----------------------

``shortcircuit/closed_form.py`` holds two forms of the short-circuit energy for a rising input, and
the falling input is the rising input of the mirrored inverter. ``energy`` is ours and the model.
``document_energy`` is the reference document's form, kept for the comparison. Both share region 3
and the Taylor t1. Every branch is named in the result.

- Regions 1 and 2 are marched in ``SEGMENTS`` segments each, of equal length tn/k from 0 and
  (tp - tn)/k from tn. Each segment freezes the PMOS's ID0' and VD0' at its middle and, in region 2,
  the saturated NMOS current at its mean over the segment. With u = VDD - Vout each segment then
  solves (Co + CM) du/dt = b u^2 - a u + c from the value carried over, with c = -CM VDD/tau in
  region 1 and c = In - CM VDD/tau in region 2.
- ``verhulst`` writes the closed solution once, as the Moebius map of v = u - a/2b in t, with the
  ratio tanh(x)/x for real roots, tan(x)/x for complex roots and 1 where they coincide. The three
  forms join continuously as the discriminant changes sign. ``pole`` gives the time where a solution
  grows without bound, and no segment is evaluated past it.
- The march stops in the segment where u reaches VD0' of the PMOS, found by bracketing on that
  segment's closed solution, which gives tsatp.
- The window starts at t2, where the law's current along the closed output meets Cgsp VDD/tau. From
  t2 to tsatp a five-point Gauss-Legendre sum in each segment integrates that current, and from
  tsatp to t3 the saturated integral is closed. Where the PMOS saturates only after t3, the window
  closes where the current falls back below the Cgsp current.

``shortcircuit/solver.py`` integrates the same output equation with the full device law, with Radau
at rtol 1e-9 between the break points tn, tp and tau. It also gives the largest Ip - Cgsp VDD/tau
while the PMOS conducts, which the report prints at each zero. ``tests/fixtures/table_i.csv`` is
written by ``ufcellpower table-i`` from the reference document's text, and CI reads only the fixture.

``make closed-form-report`` (``shortcircuit/study.py``) runs the solver and both forms over 32 cases.

- Table I at 130 fF.
- Two stand-in inverters at 1.8 V and 3.3 V, built from Table I's devices with IDO and VDO scaled by
  the law, each at 130 fF, 13 fF and 1.3 fF.
- The unit inverter of sky130-like parameters at 0.5 fF from
  ``tests/cases/closed_form/sky130_like_inverter.toml``, where lines in time broke down.
- Each flavour's study set at each corner that ``reports/short_circuit_parameters.csv`` holds, at its
  own supply and its three study loads, Co adding both drain junctions.

Every count of 1 to 128 segments runs every point, with the same count in both regions. The study
takes the smallest count from which every larger count holds two thirds of the bound, 2%, at every
judged point and matches every zero, while the proof judges 3%. Near the onset of conduction a point's
error grows as its energy falls towards the judged share, so a count chosen on the edge of 3% could
fail after a refit. The constant in the code must equal the report's choice, which a unit test reads.
The report also gives each region's count on its own with the other at 128, and at each zero the
solver's margin. ``reports/closed_form.csv`` holds every point, and the report gives the point tables
of Table I and the sky130-like inverter only.

.. list-table:: Closed form against the solver at 48 segments, ``make closed-form-report`` at 3fa45d2
   :header-rows: 1

   * - cases
     - judged points within 3%
     - zeros matched
     - worst judged error
   * - Table I, 130 fF
     - 15 of 15
     - 6 of 6
     - +0.02%
   * - 1.8 V stand-in, three loads
     - 45 of 45
     - 20 of 20
     - +0.03%
   * - 3.3 V stand-in, three loads
     - 53 of 53
     - 10 of 10
     - +0.02%
   * - sky130-like inverter, 0.5 fF
     - 23 of 23
     - 0 of 0
     - +0.05%
   * - study sets at nominal-bench, four flavours
     - 166 of 166
     - 96 of 96
     - +0.29%
   * - study sets at flight-cold, four flavours
     - 77 of 77
     - 202 of 202
     - +1.22%

The document's form lies above the solver at 231 of the 379 judged points, since its single line
through the PMOS current at tp/2 lies far below the true current in mid region 2 and its S' ramp
overstates a current that rises, peaks and sags.

The count has moved twice. Region 2 was first marched in lines in time, which needed 96 segments on
the stand-ins at 1.3 fF and broke down on the sky130-like inverter at 0.5 fF, since a line matched at
a segment's middle multiplies an error by more than 1 a segment once the segment spans about four
output time constants. The Verhulst segments are exact for their frozen coefficients and stable at any
length. The study sets at flight-cold then showed the limit of one region-1 piece frozen at tn/2.
svt's PMOS there has alpha 3.8 and weakens about fourfold over region 1, and the split table of the
run above gives +19.4% with region 1 in one piece and region 2 in 128 segments. Near the onset of
conduction the count now follows region 2, where 32 segments give the svt flight-cold point at 9.57 fF
and 3.5 ns +2.97% and 48 give +1.22%.


Short-circuit energy against ngspice
------------------------------------

``make short-circuit-ngspice`` (``shortcircuit/against_ngspice.py``) runs one job a flavour and
corner, and a join writes ``reports/short_circuit_ngspice.md`` and ``reports/short_circuit_ngspice.csv``.

- The unit inverter runs through the arcs bench at the closed form's 12 input ramps from 0.1 ns to
  5 ns, rail to rail, at the study's three loads and on both edges. Its short-circuit energy is the
  written definition, the positive part of min(i_P, i_G) at the stage's source ammeters.
- Each load runs in a session of its own. A load whose session the bench's window or step rule
  refuses is left out of the medians and stands on the pending list with the bench's reason.
- The closed form and the solver take the study set of the same flavour and corner. Co is the load
  plus both drain junctions, and Cgd and Cgs are the study set's trajectory averages.
- Against ngspice, a point is judged where ngspice gives 1 fJ or more. The aim is a closed-form
  median of error magnitudes within 25%, and a flavour and corner that misses it, or has no judged
  point, stands on the pending list.
- The closed form is also judged against the solver on the same study sets, as the closed form's own
  study judges it, and a miss would stand on the pending list as ``ufcellpower:case:closed-form-slope``.

.. list-table:: Short-circuit energy against ngspice, ``make short-circuit-ngspice`` at 3fa45d2
   :header-rows: 1

   * - flavour
     - corner
     - points judged
     - closed form, median
     - closed form, worst
     - solver, median
     - solver, worst
     - closed form within 3% of the solver
   * - svt
     - nominal-bench
     - 28
     - 11.9%
     - +72.1%
     - 12.0%
     - +71.8%
     - 41 of 41
   * - lvt
     - nominal-bench
     - 32
     - 10.1%
     - +17.2%
     - 10.2%
     - +17.2%
     - 48 of 48
   * - hvt
     - nominal-bench
     - 12
     - 23.4%
     - +43.4%
     - 23.3%
     - +43.3%
     - 32 of 32
   * - g5v
     - nominal-bench
     - 43
     - 6.7%
     - +43.6%
     - 6.7%
     - +43.5%
     - 45 of 45
   * - svt
     - flight-cold
     - 0
     -
     -
     -
     -
     - 10 of 10
   * - lvt
     - flight-cold
     - 13
     - 11.6%
     - -18.4%
     - 11.7%
     - -18.5%
     - 30 of 30
   * - hvt
     - flight-cold
     - 0
     -
     -
     -
     -
     - 0 of 0
   * - g5v
     - flight-cold
     - 31
     - 9.6%
     - +49.3%
     - 9.6%
     - +49.2%
     - 37 of 37

Every flavour and corner with a judged point meets the 25% aim, and the closed form and the solver
err alike, so the error is the law's and not the closed form's. At flight-cold, 1.6 V, svt and hvt
reach 1 fJ at no point of the sweep, and lvt at nominal-bench lacks its largest load, whose session
the window rule refused: the off PMOS leaks 3.01 nA there, above a thousandth of the 2.77 uA peak
of that rail, however long the window runs.

At c4554ab, with region 2 in 96 lines in time and region 1 in one piece, the closed form missed the
solver at twelve points of these study sets. Seven lay at 0.5 fF on the falling input of svt and lvt
at nominal-bench, up to +619% and four at exactly zero, and five more were +3.2% to +19.3% at 0.007 fJ
to 0.11 fJ. With the Verhulst segments of both regions every point holds, and the ngspice energies of
the run above equal those of c4554ab digit for digit.

Fixed check points
------------------

Held-out draws that found a table past its bound become fixed points of that cell, in
``tests/cases/fixed_points/CORNER/LIB/CELL.csv``. The first session runs them with the centres.
``ufcellpower fixed-points`` also runs them directly against a written table and judges them by the
refinement bound.

Mapping in Yosys
----------------

``make yosys-map`` merges and then maps one design of ``synth/`` with each merged library.
``synth/map.tcl`` reads the design, runs ``synth``, ``abc -liberty`` and ``stat -liberty``, and
``ufcellpower yosys-map`` runs it once a library. A library passes when Yosys exits 0 and the stat
section counts at least one cell, every one of them a cell of that library. Every other outcome fails
with one line that names the library and quotes ABC's or Yosys's own reason where there is one. These
outcomes are a missing Yosys or library file, a crash or a non-zero exit, a stat section that is
absent or cannot be read, and a count with no cell of the library or with a cell of another.

The design follows the functions of the library's cells, so a library that gains cells or a corner
needs no change here.

.. list-table::
   :header-rows: 1

   * - design
     - logic
     - mapped with a library that holds
   * - ``synth/gates.v``
     - XNOR, inverted mux, NOR3 and the A2BB2OI function
     - a two-input AND, NAND, OR or NOR gate, with any input inverted
   * - ``synth/inverters.v``
     - four inverters
     - an inverter, and no such two-input gate

ABC's mappers (``&nf`` in Yosys's default script, and ``map``) must match every AND node
of the design's AIG in one phase or the other, and only a two-input gate of the AND kind matches
the smallest cut of such a node. Without one, ``&nf`` stops on an assertion in ``Nf_ManCutMatch``
and ``map`` says that it could not match both phases of a node. hd-plain has no such gate
(xnor2_1, its only two-input cell, is a listed miss, and XNOR cannot match an AND node either), so
it maps the inverters today, even for the NOR3 function that nor3_1 itself implements.

Two limits of ABC decide the verdict whatever the design:

- ABC's ``read_lib`` refuses a library of fewer than three functions ("Library with only 1 cell
  classes cannot be used."). own1v8 and own3v3 hold one function today and two once NAND2 joins, so
  both fail, and each stands on the pending list.

- ABC's Liberty reader aborts in ``Scl_LibertyScanTable`` on a table whose index length differs from
  its template's. This is why each table must name a template of its own size.

A library whose mapping stands on the pending list as ``ufcellpower:mapping:LIB`` still runs and
prints its failure, which does not fail the step. A listed library that maps fails the step until its
row leaves the list, and a missing pending list fails it.

Each Yosys run gets a short folder of its own under ``/tmp`` as TMPDIR. Yosys's abc hangs under a
TMPDIR of 45 characters where TERM is dumb or unset, as in CI, and Yosys keeps ABC's reading of each
Liberty file under TMPDIR by the file's path, which served a stale reading after an edit that kept the
file's size. Logs and stat sections go to ``build/synth/CORNER/LIB.log`` and ``LIB.stat``.

Failure handling
----------------

A committed per-cell library changes only when its cell's benches ran and their results failed.

.. list-table::
   :header-rows: 1

   * - what goes wrong
     - what happens
     - committed library
   * - a garbled or wrong input, a netlist that disagrees with its function or does not simulate its
       truth table, a missing kit file
     - stops with the file, and the line where one is known, before any transient. Raw results of an
       earlier run are gone if the session had started
     - kept
   * - ngspice not on ``PATH``
     - stops before the run folder is touched
     - kept
   * - a second run of a cell and corner whose run folder is held
     - refused, the running one goes on
     - kept
   * - SIGINT or SIGTERM
     - ngspice's process group is ended, one line, exit 130 or 143
     - kept
   * - an ngspice error, a failed ``.measure`` or an unsettled point in a bench
     - the message carries ngspice's own error line, no raw results are left
     - removed
   * - raw results without a completion record, of another grid, or made from other inputs
     - ``write`` refuses them
     - kept
   * - a table that does not fill its index, a delay or transition that falls as the load rises,
       a transition of zero or less
     - ``write`` and ``merge`` refuse it, naming the table and the point
     - kept
   * - a table whose template is missing or of another size
     - ``write`` and ``merge`` refuse it, naming the table
     - kept
   * - a per-cell file of another corner, process, temperature or voltage than the merge's corner
     - ``merge`` refuses it, naming the file and both values
     - kept

- A run folder ``build/run/LIB/CORNER/CELL`` is held by a ``flock`` on ``CELL.lock`` beside it and
  emptied when its run starts. The kernel drops the lock however the run ends. The proofs, the
  fixed-point runs and the convergence study claim their folders the same way.
- ngspice runs in a process group of its own, so that an interrupt ends it and whatever it started.
- Old raw results go when the session starts. The last step of a characterisation writes
  ``completion.json`` beside them with the final grid, the passes made, the verdict and a digest
  of what made them.
- The digest has five SHA-256 parts: the cell's entry in the cell list (with the kit and the
  library's supply class), the netlist file, the deck templates the session includes, the corner's
  entry and the transient settings. ``write`` names the parts that changed since the run.
- Negative delays are legal. A slow input with a small load gives them.

Misses and the pending list
---------------------------

- A cell whose tables miss a bound is left out. Its per-cell file is deleted, a row in
  ``reports/misses.csv`` gives the figure and the measured error, and ``signoff/pending`` names it.
- ``merge`` reads ``reports/misses.csv`` and fails when a listed cell still has a per-cell file for
  that library and corner. ``make merge`` merges every library folder present, so a stale file of a
  listed miss is refused wherever it lies.
- A library with no written cell has no ``lib`` in its signoff configuration. Its checks and planted
  faults then cannot run, and each stands on the pending list with that reason.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - Every committed per-cell library carries the record of its own energy proof, which CI checks
       by its digests without simulating. CI proves the sample on direct runs.
     - ``signoff`` compares energy only within a factor of 1.35, so an old committed file could
       ship outside the 5% or 2 fJ bound. The proofs over every committed file took 29.5 of the 41.7
       minutes of the CI run on d17152e, and their time grew with the library.
   * - No wider bound is ever used. The project reads only the base bounds of
       ``spec/accuracy.toml``. A miss leaves the cell out.
     - A bound widened to a measured miss would let the miss pass.
   * - ``merge`` reads ``reports/misses.csv`` and refuses a listed cell's file.
     - A cell could reach the library through its old committed file.
   * - The short-circuit tables get their own gate: both edges of ``short_circuit_power`` from the
       written Liberty against an independent channel-current integral at one slow-slew point with
       unequal edges, within 10%, for an inverter and buf_8.
     - Without it a factor of 2 or swapped edges in the short-circuit tables pass every row.
   * - The document's form matches the PMOS slope S at (tn + tp)/2, as a named branch, wherever tp/2
       is not well inside tn to tp. The 3% solver comparison also runs at each flavour's own supply
       with its study set of parameters, beside the 1.8 V and 3.3 V stand-ins.
     - With VTHN = VTHP = VDD/3, tp/2 equals tn and the slope divides by zero.
   * - Region 1 of the closed form is marched in segments like region 2, with one count for both,
       and the count is chosen where every larger count holds two thirds of the 3% bound.
     - One region-1 piece frozen at tn/2 misses the overshoot where the PMOS weakens steeply over
       region 1, as svt's study set at flight-cold does (alpha 3.8), and no count of region-2 segments
       makes up for it. The split table of ``reports/closed_form.md`` gives the figures. A count chosen
       on the edge of the bound could fail after a refit (review finding Z2).
   * - Each fit writes only ``build/fit/CORNER/``. One make rule builds ``models/alpha_power.csv``
       from both corners' fits.
     - Two fits under ``make -j`` would otherwise overwrite each other's rows.
   * - Within a stage, short-circuit current is booked only at the rail terminals of devices on a path
       from VPWR to VGND at the arc's side state. Those terminals reach the rails through sources of
       their own, grouped by the side states at which they lie on a path.
     - A branch that a side input cuts off still draws capacitive current from one rail while the load
       current flows on the other, and min() over the whole stage booked it (mux2i_2 from S).

