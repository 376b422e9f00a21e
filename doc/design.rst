ufcellpower design
==================

We characterise sky130 cells from their transistor netlists with ngspice and write one whole Liberty
library per cell, library and corner. The plan of record is the project's architecture. This note
says how the code follows it and where we changed the plan.

Flow
----

- ``ufcellpower characterise`` loads ``inputs/cells.toml`` and ``inputs/corners.toml``, checks the
  cell's port list against its netlist, reads the kit header and the cell's index grids, and runs one
  ngspice session per bench in ``build/run/LIB/CORNER/CELL/``: DC truth table, max_capacitance
  bisection (own cells), arc transients, leakage ``.op`` and pin capacitance. The raw results go to
  ``build/raw/LIB/CORNER/CELL/`` in SI units, with charges rather than energies.
- ``ufcellpower write`` turns raw results into ``liberty/CORNER/LIB/CELL.lib``. The energy
  accounting (supply energy less the window's leakage, less C_load x VDD x dV on a rising output)
  happens here and nowhere else.
- ``make merge`` joins the per-cell files of each library folder into
  ``build/lib/CORNER/ufcellpower_LIB.lib``.
- ``make qa`` runs the proofs on direct ngspice runs. ``signoff run`` judges the merged libraries.

Benches
-------

Every bench is a jinja2 template under ``decks/``. A session loads the models once, loops over arcs,
slews and loads with ``alterparam`` and ``reset``, prints each point between ``POINT`` and ``END``
lines and destroys the plot. The parser refuses a session with any ngspice error line, a failed
``.measure``, a value of nan, a missing point or a missing value.

The arc window starts at the input edge and lasts slew / 0.6 plus 1 ns plus six times
default_max_transition per max_capacitance of load. A point whose window has not settled by the
architecture's rule is run again with the window doubled, at most three times, and then fails the
cell.

Transient settings (gear, maximum step, reltol) come from ``inputs/transient.toml``, which the
convergence study writes.

Misses and the pending list
---------------------------

- A cell whose written tables miss an accuracy gate is left out. Its per-cell file is deleted, a row
  in ``reports/misses.csv`` gives the figure and the measured error, and ``signoff/pending`` names
  it.
- ``merge`` reads ``reports/misses.csv`` and fails when a listed cell still has a per-cell file for
  that library and corner. ``make merge`` merges every library folder present, so a stale file of a
  listed miss is refused wherever it lies.
- The proof re-measures each listed unseen-point miss on the sample that CI has just rebuilt, as a
  strict expected failure. A miss that starts to pass fails CI until its row is removed.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - The unseen-point proof runs in CI on every committed per-cell library at every corner, not
       only on the sample.
     - ``signoff`` compares energy only within a factor of 1.35, so an old committed file could
       ship outside the 5% or 2 fJ bound.
   * - No wider bound is ever used. The project reads only the base bounds of
       ``spec/accuracy.toml``. A miss leaves the cell out.
     - A bound widened to a measured miss would let the miss pass.
   * - ``merge`` reads ``reports/misses.csv`` and refuses a listed cell's file.
     - A cell could reach the library through its old committed file.
   * - The short-circuit tables get their own gate: both edges of ``short_circuit_power`` from the
       written Liberty against an independent channel-current integral at one slow-slew point with
       unequal edges, within 10%, for an inverter and buf_8.
     - Without it a factor of 2 or swapped edges in the short-circuit tables pass every row.
   * - The closed form matches the PMOS slope S at (tn + tp)/2, as a named branch, wherever tp/2 is
       not well inside tn to tp. The 3% solver comparison also runs with each flavour's fitted
       parameters and supply.
     - With VTHN = VTHP = VDD/3, tp/2 equals tn and the slope divides by zero.
   * - Each fit writes only ``build/fit/CORNER/``. One make rule builds ``models/alpha_power.csv``
       from both corners' fits.
     - Two fits under ``make -j`` would otherwise overwrite each other's rows.

The last three belong to parts not built yet. Their rules stand here and their cases on the pending
list.
