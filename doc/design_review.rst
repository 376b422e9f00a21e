Design review table
===================

Each finding against the plan, with its failing case, severity, the fix or the reason for none, and
the test or run that covers it. A finding whose part is not built yet names the row of
``signoff/pending`` that holds it.

First round, before any code
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A window that waits for the output to settle within 1% of its final value asks for
       femtoamperes of leakage, far below ngspice's current tolerance, so no point would settle.
     - high
     - The window ends after the ramp, with the output within 0.1% of VDD of its rail and the supply
       current below 0.1% of its peak. The load term uses the charge delivered in the window.
     - ``tests/unit/test_energy.py`` (each limit just inside and just past). The flight-cold point
       at slew 1.5 ns waits for ``ufcellpower:corner:hd-plain/flight-cold``.
   * - R2
     - The default gmin of 1e-12 S adds more current per junction than a unit cell leaks.
     - high
     - Leakage ``.op`` steps gmin and abstol down tenfold until a step moves it by less than 1%.
     - ``tests/unit/test_energy.py`` (the 1% rule both sides) and
       ``tests/proof/test_library.py::test_leakage_against_lower_gmin`` (every state against a run a
       decade below the ladder's lowest gmin). Flight-cold waits for its corner row.
   * - R3
     - The closed form has no defined result where the solver gives exactly zero, and no branch for a
       slope of zero or less, an overshoot past t3 or a complex Taylor root.
     - high
     - Named zero and clamp branches, exact zero where the solver is zero.
     - Not built: ``ufcellpower:part:closed-form``.
   * - R4
     - Summing the rail currents of a whole cell books inner-stage switching and Miller current as
       short-circuit energy, about 36 fJ on buf_8.
     - high
     - Per-stage 0 V sources and a per-stage minimum.
     - ``tests/unit/test_stages.py`` (the stages of nand2, buf_2, buf_8 and xnor2_1 against
       hand-written groups) and ``tests/proof/test_short_circuit.py`` (two stages that switch in
       opposite directions give no short-circuit energy where the whole-cell minimum does).
   * - R5
     - The strict fall of short-circuit energy with load is decided by noise where it is zero.
     - medium
     - Judged only above 1 fJ at the smallest load.
     - Not built: ``ufcellpower:part:closed-form-ngspice``.
   * - R6
     - A cell left out at a corner breaks the timed-path chain, so the path gate never runs.
     - medium
     - Chains built from the cells present, with the removed stage listed.
     - Not built: ``ufcellpower:part:timed-paths``.
   * - R7
     - Faults that patch code without a build leave the copy's Liberty clean.
     - high
     - Raw results keep charges and ``write`` subtracts, so a build rewrites from raw.
     - ``signoff/own1v8.toml``: the energy-unit fault rebuilds with ``make rewrite-sample`` and
       fails ``arcs``, the doubled NMOS length needs no build and fails ``arcs``.
       ``signoff/hd.toml``: the xnor2 swap rewrites xnor2_1 from raw results and fails
       ``make edge-check``, the load charge rewrites the sample and fails ``make kit-comparison``.
   * - R8
     - A verbatim kit header gives own3v3 1.8 V and flight-cold -40 C in its conditions.
     - medium
     - Conditions, nominal values and voltage maps come from the corner list.
     - ``tests/unit/test_liberty.py`` (own1v8 at flight-cold, own3v3 at both corners) and
       signoff's conditions item at nominal-bench. own3v3 waits for ``ufcellpower:library:own3v3``.
   * - R9
     - CI time was feared for ``reset`` after ``alterparam``.
     - low
     - None needed; measured at about 0.1 s a point.
     - ``reports/ci-budget.md``.
   * - R10
     - A coarse time step moves supply energy by 7% at the fastest input, and signoff samples the
       arithmetic midpoint between grid points.
     - medium
     - Convergence study at the worst points, accepted at a quarter of the bound. Refinement at
       arithmetic midpoints.
     - ``reports/convergence.md`` for inv_4, buf_8 and ufc_inv_lvt_1 at nominal-bench, and
       ``tests/unit/test_refinement.py`` for refinement at the centres. flight-cold waits for its row.
   * - R11
     - A session that keeps every plot grows to gigabytes.
     - medium
     - Save only the input, the output and the supply currents, destroy each plot.
     - Peak memory of the longest session in ``reports/ci-budget.md``.
   * - R12
     - The kit writes one power group per related pin, we write one per side state, and the choice
       of state decides the 40% gate.
     - medium
     - Mean over side states with equal weights, smallest and largest state beside it.
     - Not built: ``ufcellpower:part:kit-internal-power``.

Second round, cases from reading the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A factor of 2 or swapped edges in ``short_circuit_power`` pass every gating row, because the
       load test holds after either error and the closed-form comparison reads ngspice, not the
       written tables.
     - high
     - A gate on both edges of the written short-circuit tables against an independent
       channel-current integral at one slow-slew point, within 10%, for an inverter and buf_8.
     - ``make short-circuit-edges`` (``qa/short_circuit_edges.py``), run at every named point by
       ``tests/proof/test_short_circuit_edges_runs.py`` and judged by
       ``tests/unit/test_short_circuit_edges.py``. The faults ``short_circuit_edges_swapped`` and
       ``short_circuit_energy_doubled`` in ``signoff/own1v8.toml``.
   * - S2
     - An old committed library 20% high in energy passes signoff's factor of 1.35 when CI checks only
       the sample.
     - high
     - The unseen-point proof runs in CI on every committed per-cell library at every corner.
     - ``tests/proof/test_library.py::test_energy_points``. The fault ``stale_committed_energy`` in
       ``signoff/own1v8.toml`` stands on the pending list while no own1v8 cell is committed.
   * - S3
     - The plan lets a bound be widened to twice its value with a measured reason, so a measured miss
       could become its own bound.
     - high
     - No code reads a wider bound, and a miss leaves its cell out.
     - ``tests/unit/test_bounds_policy.py``. inv_4's unseen-point miss was handled so.
   * - S4
     - A cell that misses stays in the merged library through its old committed file.
     - high
     - ``merge`` refuses a per-cell file of a cell listed in ``reports/misses.csv``, in every
       library folder present.
     - ``tests/unit/test_merge.py`` and the fault ``stale_file_of_listed_miss`` in
       ``signoff/hd.toml``.
   * - S5
     - With VDD = 1.8 V and VTHN = VTHP = 0.6 V, tn = tau/3 equals tp/2, so the slope S divides by
       zero.
     - high
     - Match S at (tn + tp)/2 as a named branch, and run the 3% solver comparison with each
       flavour's fitted parameters too.
     - Not built: ``ufcellpower:case:closed-form-slope``.
   * - S6
     - Two fits under ``make -j`` each rewrite ``models/alpha_power.csv`` and the last one restores
       the other corner's old rows.
     - medium
     - Each fit writes only ``build/fit/CORNER/``. One rule builds the shared file from both.
     - ``tests/unit/test_fitter.py`` (a fit writes only its own corner's folder, and ``make -n``
       shows both fits before the one join).

Third round, the changed plan
-----------------------------

One reading of the plan with the changes of ``doc/design.rst`` and the requirements alone, hunting
ordinary operation, limits and budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A listed miss measured as a strict expected failure passes whatever goes wrong: a miss outside
       the CI sample has no rebuilt table and its read error counts as the expected failure, and an
       error that grows from 6.9% to 40% keeps CI green with the old figure on the list.
     - high
     - Only an assertion of a still-missing table is the expected failure, so a read error fails. The
       fresh worst error must lie within a tenth of the listed one, or the test fails and asks for
       the row to be updated.
     - The test went with T5, because it measured delay, which is ``signoff``'s. A listed miss is
       now measured by ``ufcellpower fixed-points`` at its fixed points, and grid refinement
       measures it again in every characterisation, where the first session runs the fixed points.
   * - D2
     - A cell whose run fails (a point past the third window doubling, an ngspice error) keeps its
       older committed library, which merge then ships.
     - high
     - ``characterise`` removes the cell's raw results when its session starts, and its per-cell
       library when a bench that ran fails.
     - ``tests/unit/test_failure_handling.py`` (a bench that failed leaves no raw results and
       removes the library).
   * - D3
     - If ``write`` could only write ``liberty/``, CI's rebuild would overwrite the committed file and
       compare it with itself.
     - none
     - None needed. The CI sample is written under ``build/liberty`` and compared with ``liberty/`` by
       ``[[rebuilt]]``.
     - ``signoff/own1v8.toml``.
   * - D4
     - With 24 cells at two corners, the unseen-point proof over every committed library could take a
       large share of the 60 minutes on 2 cores.
     - medium
     - None yet. Two cells take about half a minute. Each issue that adds cells measures CI again.
     - ``reports/ci-budget.md``.
   * - D5
     - ``reports/misses.csv`` and ``signoff/pending`` could drift apart, and a deleted per-cell file
       with no row would leave the pending list short.
     - medium
     - A check that every cell of the specification at every corner has a per-cell library or a
       pending row, never both, and that misses and their rows match.
     - ``tests/unit/test_coverage.py``, run on the repository by ``make test``.
   * - D6
     - If the VPB current were not saved, each edge's internal energy would move by the PMOS drain
       junction charge.
     - none
     - None needed. The arc bench saves and integrates the VPB and VNB sources beside VPWR and VGND.
     - ``decks/arc.sp``.
   * - D7
     - "Not well inside tn to tp" has no number, and the slope may be matched outside region 2.
     - medium
     - The closed-form part sets the limit in its configuration and tests both sides of it.
     - Not built: ``ufcellpower:case:closed-form-slope``.
   * - D8
     - The bisection for max_capacitance needs a window before it knows max_capacitance.
     - none
     - None needed. The bisection deck sizes each window from the slowest transition seen at its
       upper bracket and stops after 12 expansions or 12 bisections. The result is refused past any
       of its limits.
     - ``tests/unit/test_bisection_and_cli.py``.
   * - D9
     - The settings study judges no short-circuit energy and covers only inv_4 at nominal-bench.
     - medium
     - The study stops after six halvings and fails. Short-circuit energy, buf_8 and flight-cold join
       it with their parts.
     - ``tests/unit/test_convergence.py`` (the short-circuit figure judged) and ``reports/convergence.md``
       for inv_4, buf_8 and ufc_inv_lvt_1 at nominal-bench. flight-cold waits for
       ``ufcellpower:corner:hd-plain/flight-cold``.
   * - D10
     - A short-circuit edge gate within 10% misses a swap where the edges differ by less than that.
     - low
     - The gate names its cell, corner, slew and load, needs edges that differ by at least 25%, and
       comes with planted swap and doubling faults.
     - ``tests/cases/short_circuit_edges/points.toml`` (ufc_inv_svt_1 at 1.5 ns and 17.58 fF, buf_8 at
       1.775 ns and 0.5 fF), ``tests/unit/test_short_circuit_edges.py`` (edges just under and just
       over 25% apart, a swap with either edge the larger) and
       ``tests/proof/test_short_circuit_edges_runs.py``. The faults ``short_circuit_edges_swapped``
       and ``short_circuit_energy_doubled`` in ``signoff/own1v8.toml``.

Fourth round, the plan changed after the first landing
------------------------------------------------------

The plan changed to one ngspice session per cell and corner, grid refinement at every grid cell's
centre, the convergence rule against a reference run, failure handling and a code layout. One reading
of the requirements and the changed plan found T1 to T5. The same review found U1 to U3 by a fresh
draw of unseen points and a run of bad inputs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A miss found after characterisation can never take the cell out: refinement adds rows in two
       passes, no session runs the centres of the final grid, and only a completed characterisation
       may remove a committed file.
     - high
     - The centres of the final grid always run before the cell is written, so the
       characterisation's own verdict leaves the cell out.
     - ``tests/unit/test_refinement.py`` (a table that still misses after the last pass leaves its
       cell out and removes its committed file, and ``write`` fails unless the miss is listed).
   * - T2
     - With one session per cell, a function typo is found only after every transient ran, and the
       rule for completed runs deletes a good committed file.
     - high
     - The session runs the truth table first and stops before any transient. A mismatch is an input
       error and removes nothing.
     - ``tests/unit/test_failure_handling.py`` (a wrong function on an own inverter: the session
       log ends its truth bench with the mismatch and holds no later bench, and the committed file
       stays).
   * - T3
     - An interrupted refinement leaves first-pass raw results that a later ``write`` would turn into
       a library.
     - high
     - The last session writes a completion record, and ``write`` refuses raw results without one.
     - ``tests/unit/test_failure_handling.py`` (a run killed after its first session, then
       ``write``, and records that are missing, garbled, of another grid or another verdict).
       Refinement passes are not built, so every record holds one pass.
   * - T4
     - The t1 expansion point can lie past tp, where the PMOS is off, and a negative g_p raised to a
       fractional power gives NaN.
     - high
     - The expansion point is clamped to tp as a named branch.
     - ``tests/unit/test_closed_form.py`` (both sides of 1.5 VTHN + VTHP = VDD and of 2 VTHN + VTHP =
       VDD, with the clamp named in the result).
   * - T5
     - An unseen-point proof of delay and transition judges exactly what ``signoff`` judges between
       grid points.
     - medium
     - The proof judges internal energy only, at a fixed-seed draw and at every grid cell's centre.
       Delay and transition between points are ``signoff``'s, and refinement makes them hold.
     - ``tests/proof/test_library.py`` (energy at every committed cell and corner, and at the CI
       sample) and ``tests/unit/test_qa.py`` (the centres of a table whose corners all differ).
   * - U1
     - Fresh draws with three seeds, 12 points a table, found ``cell_fall`` of ufc_inv_svt_1 5.10% to
       5.35% off at slews of 191 ps to 1417 ps. The proof's own draw had seen 0.83 of the bound.
     - high
     - The three points are fixed check points of the cell for the refinement method, and the cell
       is a listed miss with its measured error until it passes them.
     - ``tests/cases/fixed_points/``, ``tests/unit/test_fixed_points.py`` and the
       ``ufcellpower fixed-points`` run named in ``reports/misses.csv``.
   * - U2
     - The accepted 4 ps step lay 0.54 fJ and 0.58 fJ from a 0.25 ps run at inv_4's fastest point,
       above the quarter of the bound the study claimed, because its halvings did not shrink.
     - high
     - Each candidate is judged against a reference run with a 16 times smaller step and a 25 times
       smaller reltol, and the maximum step is tied to the ramp.
     - ``tests/unit/test_convergence.py`` (halvings that shrink and halvings that do not) and
       ``reports/convergence.md``.
   * - U3
     - Of 18 bad inputs tried in a clean clone, 12 deleted a committed library, 3 passed a wrong table
       silently, two runs of one cell shared a run folder, and SIGTERM left ngspice running.
     - high
     - The failure-handling rules of the plan: committed files change only after benches that ran
       and failed, ngspice's own error line in the message, a locked run folder emptied at its
       start, signals that end ngspice's process group, a digest and a completion record that
       ``write`` checks, and table checks in ``write`` and ``merge``.
     - ``tests/unit/test_failure_handling.py`` (each kind of case that deleted a library, passed
       a wrong table, shared a run folder or left ngspice running, and the digest in each of its
       five parts) and ``tests/unit/test_table_checks.py`` (a row taken out of a
       7 x 7 table, the load rule one step past and just inside, transitions of zero or less).

Fifth round, the plan changed after the third landing
-----------------------------------------------------

The plan changed to a step rule that follows the output edge, proof records, templates of each
table's own size, a corner check in merge, the closed form's region 2 in segments and a study set of
device parameters. One reading of the requirements, the measurements behind the changes and the
changed plan found V1 to V5. A draw with three new seeds, judged at a step four times finer, found W1,
and a new user's run of Yosys and merge in a clean clone found W2. Rows for the other findings come
with their parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A rerun at exactly the step that a fast output edge asks for never passes its own test. inv_4's
       fall at 80.65 ps and 0.537 fF measures a 24.7 ps edge at 8 ps and asks for 3.08 ps, and the
       finer run measures a faster edge, so every rerun asks again.
     - high
     - The rerun takes the asked step divided by 1.5 and is judged by its own edge. One more rerun by
       the same rule is allowed, and a point still short fails its cell. The transient study runs the
       same deck.
     - ``tests/unit/test_step_rule.py`` (an edge just under and just over the share, a rerun that
       holds by its own edge, a rerun at exactly the asked step, a second rerun still short, and the
       reader on a kept rerun and on a point still short), ``tests/proof/test_step_rule_runs.py`` (the
       kept step at inv_4's point against a run at a quarter of the settings, within a quarter of the
       bound), and ``tests/unit/test_convergence.py`` (the study's choice where the coarsest setting
       misses only at a small-load centre). ``reports/convergence.md`` gives the study's run, with the
       steps and reruns of each setting.
   * - V2
     - Proof records and extracted netlists under ``build/`` are absent from a clean clone, so CI's
       record check would fail on every landing (5 files then, 42 of 48 at full size), and the
       extracted variant of ``signoff`` names netlists that no CI step makes.
     - high
     - Each record is committed beside its Liberty file, ``liberty/CORNER/LIB/CELL.proof.json``, with
       the verdict, the worst share, the points judged and digests of the file, the cell's inputs,
       the decks, the transient settings, the bounds and the proof's code. ``make lib`` writes it,
       ``make qa`` proves the CI sample and checks every committed record without simulating. The
       extraction step in CI comes with the extracted library, which stands on the pending list as
       ``ufcellpower:library:hd-extracted``.
     - ``tests/unit/test_records.py`` (a record that is missing, failing, garbled, short of a field,
       of another cell, without its file, or stale in each digest, each refused by name, and one
       that matches passing), the planted fault ``edited_committed_file`` in
       ``signoff/own1v8.toml``, and ``stale_committed_energy``, which ``make qa-committed`` still
       catches.
   * - V3
     - Closed form: after a pass, segments cut over the first tn to tsatp carry more current, so tsatp
       moves past the span searched and no segment holds it. The other way round, a match point past
       tsatp takes the linear law at VDS/VD0' above 1, which falls toward zero (a prototype's points
       at -100%). A count of segments chosen on Table I alone ignores a 1.8 V case that missed by
       16.5%.
     - high
     - Region 2 in segments of fixed length (tp - tn)/k marched from tn, each starting from the law's
       current on the output so far and stopping in the segment where the PMOS saturates. That segment
       is matched again at the middle of its unsaturated part for a fixed count of passes, and a pass
       whose line no longer saturates inside the segment is dropped as ``pass_not_settled``. A match
       with no root on the linear law takes the saturated current as ``match_in_saturation``. The
       study runs 1 to 256 segments and 1 to 4 passes at Table I and at stand-ins of 1.8 V and 3.3 V,
       and takes the smallest count from which every larger count holds. With the stand-ins at 130 fF
       only it chose 8 segments, and a probe then found a PMOS of twice Table I's on 5 fF given
       exactly zero against the solver's 2.01 pJ, its output driven far above VDD in region 3. The
       stand-ins now also run at 13 fF and 1.3 fF, where 8 segments miss by up to 65%, and the study
       chooses 96 segments and 1 pass, with every judged point within 1.06%.
     - ``tests/unit/test_closed_form.py`` (the segment join, tsatp in the first, a middle and the last
       segment, a PMOS that never saturates, both named branches of the match and the pass, the
       quadrature on a polynomial, and the strong PMOS on 5 fF with 8 segments and with the chosen
       count), ``tests/unit/test_closed_form_study.py`` (the choice where a lucky small count holds,
       fewer segments against fewer passes, a study short of a setting, the stand-ins' loads, and
       the constants against the report), ``tests/proof/test_closed_form_runs.py`` (every point of
       the seven cases), and the study table in ``reports/closed_form.md``.
   * - V4
     - Moving the fitter's check to trajectory samples weighted by time and current would accept
       pfet_01v8_lvt (9.7%) and nfet_g5v0d10v5 (8.5%), which the sweep refuses (12.7% and 10.8%),
       with the law unchanged. Pinning IDO to ID(VDD, VDD) makes the 2% check one that cannot fail
       and fits three parameters. The trajectories came from the loads that the study then judged.
     - high
     - The fitter, its gate and its refusals stay as they are. The short-circuit study takes a study
       set of its own, the same four parameters fitted on the unit inverter's switching trajectory
       at the kit's slews, each sample weighted by its time, at the loads geometrically midway
       between the study's loads. It is written to ``reports/short_circuit_parameters.csv``, which
       says that it is not the written model, and only the comparison with ngspice judges it. Three
       study loads have two midway loads, so the trajectory takes two, and a load that the study
       also takes is refused.
     - ``tests/unit/test_trajectory.py`` (the time of each sample with unequal intervals in both
       orders, the midway loads, a shared load refused, each flavour's study and trajectory loads
       apart, a fit on a device that follows the law, the time weights deciding between two laws,
       missing and garbled tables and study sets), ``tests/unit/test_fitter.py`` (the gate's tests
       unchanged, and the join of both corners' study sets),
       ``tests/proof/test_short_circuit_ngspice_runs.py``, and ``reports/short_circuit_ngspice.md``.
   * - V5
     - Refinement accepted 4% or 1.6 ps against runs at the chosen step, and the study allows 1.25% or
       0.5 ps of step error, so a centre with 1.55 ps of interpolation error and 0.48 ps of step error
       in the same direction passes both and misses ``signoff`` at 2.03 ps.
     - medium
     - The refinement bound is 3.75% or 1.5 ps (3.75% or 1.5 fJ), so that the two allowances add up to
       the 5% or 2 ps of the bound.
     - ``spec/accuracy.toml``, compared with the specification's limits by ``signoff run``, and
       ``tests/unit/test_refinement.py`` (a centre just past and just inside the tightened bound, on
       a delay table and on a toggle table of each edge).
   * - W1
     - Four transitions of committed cells lay past 2 ps at small loads after middle slews (inv_4
       twice, nor3_1, ufc_inv_lvt_1). At grid points the tables were up to 8.3% from a converged run
       there.
     - high
     - The step rule of V1, and the four points as fixed check points that refinement runs in every
       characterisation of their cells.
     - ``tests/cases/fixed_points/`` and ``tests/unit/test_fixed_points.py`` (the four points read
       from the committed files).
   * - W2
     - Yosys's ``abc -liberty`` aborted on every merged library in ``Scl_LibertyScanTable``, because
       refined tables of 11 x 13 sat under the kit's 7 x 7 templates. ``merge --corner
       nominal-bench`` took a lone flight-cold file of own1v8 without a word, and beside nominal
       files refused it as a header difference that blamed the good file when the stray one sorted
       first.
     - high
     - Each table names a template of its own size, ``delay_S_L``, ``power_S_L`` or
       ``input_power_S``, which its file declares, and the writer and merge refuse any other size.
       Merge declares the union of templates once. Merge checks each file against the corner list
       before comparing files and names the file and both values. The process corner's name is in
       the header comment, since Liberty's process items are numbers. ``make yosys-map`` maps a
       design of ``synth/`` with every merged library in CI. hd-plain has no two-input gate of the
       AND kind that ABC's mappers need, so it maps the inverter design. ABC refuses own1v8 and
       own3v3, which hold fewer than three functions, and both stand on the pending list.
     - ``tests/unit/test_liberty.py`` (a table of its own size read back through liberty-parser, a
       template of another size refused), ``tests/unit/test_table_checks.py``,
       ``tests/unit/test_merge.py`` (the lone file, the stray file sorting first and last, each
       item of the corner on its own, the union of templates, one name defined twice), and
       ``tests/unit/test_mapping.py`` (a test copy whose template size is wrong, a design that maps
       no cell, a library that ABC refuses, listed and unlisted).
   * - W3
     - The closed form, written as the reference document gives it, lay 6.5% to 57% above the solver
       at every judged Table I point and gave 2.488 fJ at the falling input's 0.2037 ns point, where
       the solver gives exactly 0. The single region-2 line and the S' ramp carried the error.
     - high
     - The segments of V3, and the window by quadrature of the law's current along the closed output
       from t2, the crossing with the Cgsp current, to tsatp. The document's form is computed beside
       ours in the report, and the sixteen Table I misses left the pending list.
     - ``tests/unit/test_closed_form.py`` (the falling 0.2037 ns point exactly zero, the zero branches
       on both sides of each limit) and ``tests/unit/test_solver.py`` (the solver against DOP853 at
       rtol 1e-12 on each edge within 1e-6, with unequal edges).
   * - W4
     - No fit of the four-parameter law over the whole sweep passes 10% on six of the seven devices,
       whatever the starting point, and the best whole-sweep fit is also the worst input to the
       short-circuit study.
     - high
     - The study set of V4. ``make short-circuit-ngspice`` runs each flavour's unit inverter through
       the arcs bench at 12 input ramps from 0.1 ns to 5 ns, the three study loads and both edges at
       both corners, and sets the closed form and the solver on the study set beside it. A flavour
       and corner whose closed-form median misses 25%, that has no point of 1 fJ or more, or whose
       points ngspice did not give, stands on the pending list with its figures.
     - ``tests/unit/test_against_ngspice.py`` (medians of magnitudes and signed worsts in both orders,
       the floor, the aim just inside and just past, a refused load left out and listed, the closed
       form against the solver just inside and past 3% and at zeros),
       ``tests/proof/test_short_circuit_ngspice_runs.py`` (both edges of the comparison's ngspice
       reading of the svt inverter within 2% of a hand-written deck's currents integrated in the
       test, with edges three times apart), and the figures in ``reports/short_circuit_ngspice.md``.

Sixth round, the plan changed after the fourth landing
-------------------------------------------------------

The plan changed in two places after the landings of the study set and the comparison with ngspice.
Region 2 of the closed form became a march of Verhulst segments after a probe, and the mapping step
changed after ABC proved unable to map with the written libraries. One reviewer read the requirements
and the changed plan and stopped at five faults, X1 to X5. Rows X4 and X5 come with the mapping
part. Building region 2 on the flavours' study sets then showed that one region-1 piece frozen at
tn/2 misses the overshoot where the PMOS weakens steeply, and region 1 became a march of segments
too. A second reviewer read the requirements and that change alone and found Z1 to Z5, of which Z1
to Z3 were computed and Z4 and Z5 reasoned.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Bounding each line-in-time segment by a share of the output time constant (Co + CM)/g only
       bounds its length. On C dV/dt = -gV a line matched at a segment's middle multiplies an error
       by (r^2 - 3r + 4)/(r + 4) a segment, r = gh/C, which passes 1 at r = 4. At tau 5 ns the march
       would need about 400 segments at a share of 1.
     - medium
     - Each segment freezes ID0', VD0' and the mean NMOS current and solves its own Verhulst
       equation from the carried value, exact for its frozen coefficients and stable at any length.
       The share of the time constant and the segment limit are gone.
     - ``tests/unit/test_closed_form.py`` (each root form against DOP853 within 1e-9 from three
       start values, a case on each side of the discriminant's sign, the pole of each form, the
       probe's three points within 3% of the solver), the study table in ``reports/closed_form.md``,
       and ``tests/proof/test_closed_form_runs.py``.
   * - X2
     - Choosing a count k and a share s apart has no single answer. With the shorter of the two
       rules, k = 1 leaves only s acting and a large k makes every s hold, so the two choices meet
       at a pair that fails.
     - medium
     - s is gone with X1, and k alone is chosen.
     - ``tests/unit/test_closed_form_study.py`` (a lucky small count, the settings in either order, a
       count twice, the largest count missing) and the study table.
   * - X3
     - A solver zero near the boundary, Table I's falling 0.204 ns, could take a tiny positive energy
       from a closed form that freezes region 1 differently and fail the exact-zero class at every k.
     - medium
     - The rule stays exact. The report gives the solver's margin between the peak of Ip - Cgsp
       VDD/tau and zero at every zero point, and a zero that fails is a listed miss.
     - The zero table of ``reports/closed_form.md`` and ``tests/unit/test_solver.py`` (the margin at
       a zero and at a positive point against a dense DOP853 output, and an input too fast for any
       conduction).
   * - Z1
     - Where a region-2 segment has complex roots its closed solution has a pole, past which the map
       comes back negative. A march that judged saturation by u at the segment's end would step past
       tsatp. On the sky130-like inverter at 0.5 fF, 3.504 ns, falling input and 32 segments that
       gives 55.11 fJ against the solver's 58.33 fJ, and at 1.3 fF, 5 ns, rising input and 16
       segments 68.80 fJ against 82.81 fJ. The reviewer also saw a carried u above the next
       segment's frozen VD0'.
     - high
     - Already in the code. Saturation is searched on the closed solution against the saturation
       voltage of the moment, sampled through the segment short of ``pole``, so no point past the
       pole is evaluated and the window lies before tsatp. The margin at a segment's start is the
       one judged at the end of the segment before, so no segment starts saturated.
     - ``tests/cases/closed_form/poles.toml`` in ``tests/unit/test_closed_form.py`` (both points,
       their pole inside the saturating segment and their energy within 3% of the solver: +0.06%
       and +0.44%) and the test of a hand-made segment whose pole lies inside it.
   * - Z2
     - Near the onset of conduction the closed form's absolute error stays while E_sc falls, so the
       error of a point grows as its share of the sweep's largest falls towards the judged 1%. On
       a stand-in for the svt study set at flight-cold, moving VTHN by 23 mV put the 3.504 ns point
       at a share of 1.1%, and its error at 32 segments rose from +1.5% to +11.0%. A refit could then
       fail the proof at a count chosen on the edge of the bound, which the first count to hold
       (+2.97% at 32 segments) was.
     - high
     - The count is chosen where every larger count holds two thirds of the bound, 2%, while the
       proof still judges 3%. The study chooses 48 segments, whose worst point is +1.22%. Judging
       extra points at the onset found by bisection was not taken: the sweep's points are the
       specification's, and a study set that moves a point nearer the onset fails the proof at the
       fixed count, which sends the study to be run again.
     - ``tests/unit/test_closed_form_study.py`` (a count inside 3% and past 2% not chosen, and chosen
       with the share at 1) and the study table's two columns of ``reports/closed_form.md``.
   * - Z3
     - One count for both regions hides which region needs the segments. Region 1 converges by about
       8 segments, and what raises the count is region 2 near the onset.
     - medium
     - One count stays, since region 1's segments cost little. The report gives each region's count
       on its own, at 1 to 32 segments with the other region at 128.
     - The split table of ``reports/closed_form.md`` and ``tests/unit/test_closed_form.py`` (region 1
       in one piece 40% to 60% off the overshoot of a PMOS of alpha 3.8 integrated by DOP853, and
       within 1% in 32 segments, and one region-1 segment equal to the document's piece).
   * - Z4
     - The rule needs every larger count to hold. If the largest count misses, no count qualifies.
     - low
     - The study then chooses nothing, the report says so and ``ufcellpower closed-form-report``
       exits non-zero. The study table lists every count.
     - ``tests/unit/test_closed_form_study.py`` (no choice when the largest count misses).
   * - Z5
     - Figures of the prototype at 8 and 16 segments in the plan clash with the study of the
       flavours' study sets, and the plan said that the count follows tau alone.
     - medium
     - The design notes give no such figure and name the study's run for each they do give. The
       count follows the onset of conduction of the study's cases, which the study measures.
     - ``doc/design.rst``, Closed form and solver.

Seventh round, the short-circuit split at side states
-----------------------------------------------------

The plan changed in one place. Within a stage, short-circuit current is now booked only at the rail
terminals of devices on a path from VPWR to VGND at the arc's side state. One reviewer read the
requirements and the changed plan, ran ngspice decks of its own on kit cells, and stopped at eight
findings, Y1 to Y8. The plan it read took a net as held only where every gate of its stage was held.
Row Y0 is the fault that made the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y0
     - mux2i_2 S to Y at A0&!A1 booked capacitive current of branches a side input cuts off, rising
       135% with load.
     - high
     - Book only rail terminals on a path at the side state.
     - mux2i_2 points of ``make short-circuit-edges``.
   * - Y1
     - The rail currents hold the input's gate-source current, so against the channel current alone
       (the model's drain current) the inverter books 26% to 99% less at 1.5 ns.
     - high
     - None. The reference document defines the inverter's short-circuit current as Ip - Cgsp
       dVin/dt, which is the turning-off device's rail current, and the plan follows it.
     - ``tests/proof/test_short_circuit.py`` (the inverter's bench against Ip - Cgsp dVin/dt of a
       second simulation).
   * - Y2
     - xor2_1, A falling at B = 0. X4 on A lies on a path, in parallel with X3, which B holds on. Its
       source carries the input's gate-source current while the pull-down carries the load, and the
       output stage books 0.30 to 1.20 fJ rising with load.
     - high
     - Not fixed in this change. X4 also shares the crowbar current with X3, so leaving its terminal
       out would lose real current. Splitting a terminal's current needs the channel current, which
       parts from the reference document's definition. xor2_1 is not in the cell list. Of the cells
       listed, only xnor2_1 has such a pair (X8 on A beside X4 on B, and the other way round), and it
       is left out of the library as a listed miss.
     - Named in the closing note of this change.
   * - Y3
     - max(0, min()) rectifies numerical ringing, so the figure follows the step control. mux2i_2's
       output stage at A0&!A1 and 0.5 fF gave 0 fJ under gear, 0.126 fJ under trap at 10 ps.
     - high
     - The bench fixes gear and its step from the convergence study. The hand decks run at a 1 ps
       step and a reltol of 1e-4, finer than the bench.
     - The six mux2i_2 points of ``make short-circuit-edges``, bench step against the hand decks.
   * - Y4
     - fa_1 A to SUM at B = CIN = 0. a_76_199# is 1 whatever A does, but its stage has a gate on A,
       so it stayed unknown and X19, X5 and the COUT inverter were booked.
     - medium
     - Already in the code. A net is held where one rail reaches it through devices held on and the
       other cannot reach it through any device that may conduct, stage by stage until nothing
       changes, so a stage need not have all its gates held.
     - ``tests/unit/test_stages.py`` (fa_1 at B = CIN = 0, xor2_1 at B = 1, xnor2_1 at B = 0).
   * - Y5
     - An internal stage driven by the related input does not see the load, so a strict fall with
       load cannot hold where it dominates. mux2i_2's select inverter gives 1.369, 1.371 and 1.371 fJ
       at A0&!A1 on the rising input at 1.5 ns.
     - medium
     - None. The strict fall is the specification's, taken over the cell, and a row that misses is a
       listed miss.
     - ``tests/proof/test_short_circuit_load_runs.py`` (mux2i_2 on its S arcs, listed).
   * - Y6
     - Toggles that leave the output steady write no ``short_circuit_power``, though mux2i_2's S toggles
       drive the select inverter's crowbar current.
     - medium
     - Not built yet, and outside this change.
     - ``ufcellpower:part:input-short-circuit`` in ``signoff/pending``.
   * - Y7
     - Cells with a further supply (KAPWR, LOWLVPWR) have a stage without a VPWR terminal and book
       nothing.
     - low
     - None in this change. The cell list holds no such cell, and the bench drives only the four
       supply pins.
     - None.
   * - Y8
     - An input that switches two outputs (fa_1) books every stage in both arcs.
     - low
     - None in this change. The bench runs the first output of a cell, and the cell list holds only
       single-output cells.
     - None.

