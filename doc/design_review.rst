Design review
=============

The plan of ucpadmod was reviewed before any design work. The findings
below are the project's own record of that review and of a second review
of the plan. Each row gives the failing case, its severity, the fix, and
the test or run that covers it. A row whose test belongs to a part that is
not built yet says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The one-sided and weak drive modes give flat or tiny waveforms into
       50 ohm, so no crossing exists and the 2 × 2 solve for Ku and Kd is
       singular.
     - serious
     - Drive modes are classed from I-V curves, each class with its own
       model type, fixtures, coefficients and Liberty arcs. A swing below
       200 mV is an error.
     - Not built yet. Only the push-pull class exists
       (``ucpadmod:mode:*`` rows).
   * - DR2
     - ``signoff``'s reference check looks for kit tables in the
       standard-cell libraries only and ends N/A at the pad.
     - serious
     - The ``kit`` bench compares the written Liberty with the kit's own
       pad table of the same corner, and the locked row ``kit_median``
       holds the median to 10 %.
     - ``kit`` bench at both Liberty corners in ``signoff run``. Tests
       ``kit-*`` in ``tests/kit.test`` (medians of 9.9 % and 10.1 %, a
       missing and a garbled kit file, the made-up corner ``nokit``).
   * - DR3
     - The kit indexes OUT to PAD by total net capacitance including
       PAD's own, while ``signoff`` places the index outside the pad.
     - serious
     - The index is the total net capacitance. Characterisation places
       the index less C_PAD outside the pad, and ``signoff`` gets a
       fixture of -C_PAD on PAD.
     - ``signoff``'s arcs check at the lightest load column. The OpenSTA
       side (``report_dcalc`` against the ngspice path) is not built yet
       (``ucpadmod:sta:path``).
   * - DR4
     - ``signoff`` never simulates PAD to IN, so an error in that arc
       passes.
     - serious
     - The ``padin`` bench simulates PAD to IN at every grid point and at
       the middle of every cell of the grid, and the locked row
       ``pad_to_in`` holds its worst error ratio to 1.
     - The ``padin`` bench runs in CI at both kit corners, its direct runs
       made beside ``signoff``, and the fault ``padin_scaled`` (PAD to IN
       tables written 8 % high) must fail ``pad_to_in``. Figures in the
       method document, section Proof at the kit corners.
   * - DR5
     - IBIS I-V tables share one voltage column, so entries stored
       relative to VDDIO land at different voltages in each column.
     - serious
     - One reference-relative voltage grid per band, swept at every
       corner.
     - Test ``models-5.1`` in ``tests/models.test``: three corners of
       VDDIO 3.30, 2.97 and 3.63 V whose currents are known functions of
       the table voltage, written on the band's grid and read back, every
       row of every column. The ``heldout`` bench's first triple, whose
       three points have VDDIO 2.97, 3.30 and 3.63 V, compared row by row
       with direct runs (spec row ``heldout_iv``).
   * - DR6
     - A quadratic in T cannot follow an exponential clamp entry.
     - serious
     - Entries outside the rails are fitted as ln(abs(I) + 1 uA) against
       1/T in kelvin.
     - Test ``ivfit-4.1`` in ``tests/ivfit.test``: a synthetic diode entry
       at -0.6 V, trained on the 20 corners of the design and predicted
       at 84 C and mid supply, misses by 2.96 times its bound with the
       plain quadratic and meets it (0.37) with the log form, against the
       17 to 48 and 0.18 times that the review worked out. On the pad the
       log form was not enough: [GND Clamp] missed by 4.66 times and
       [POWER Clamp] by 3.08 times at the first held-out triple
       (``bin/ucpadmod heldout -triples all`` at commit 7efda7e). The
       clamp tables outside the rails are now fitted as PAD's depth past
       the rail at fixed currents, with a quartic in 1/T over five
       temperatures from the clamp design's ten corners, and they miss by
       0.24 and 0.35 at the first triple and 0.55 and 0.42 over both
       (the same command at commit 0b32668). Test ``ivfit-7.1`` runs a
       synthetic knee whose depth moves with temperature as the pad's
       does: the log form misses at four of six points, the fixed
       currents meet all six. Test ``ivfit-7.2`` was a listed miss at -20 C,
       which the I-V design's level at -19.375 C now meets (0.78), and test
       ``ivfit-7.8`` gives the same knee midway between the two coldest
       levels (0.96).
   * - DR7
     - One corner was estimated at ten minutes where the kit's grids cost
       one to three orders of magnitude more.
     - serious
     - Grids are stated per class with their cost. Each edge's window
       follows its expected time constant and every edge is checked to
       settle within 1 % before the next.
     - Timed run of the push-pull training corners (closing note of this
       part). The other classes are not built yet.
   * - DR8
     - The CI sample did not fit the CI time on two cores.
     - serious
     - CI uses a fixed design of fixed count, and repeats only one of its
       corners against the committed training data. Every direct run of
       ``make test`` goes through one pool, sized to the cores that
       ``signoff``'s own runs leave free, and before ``signoff`` where
       they leave none.
     - ``.ci/run`` logs the time of each stage. In a fresh clone with an
       empty HOME it took 2,184 s on 8 cores (commit c0f177f) and
       6,523 s under ``taskset -c 0,1`` (commit 66a6547), inside the
       120-minute limit but above the 60-minute goal on 2 cores
       (``ucpadmod:ci:time``; method document, section Proof at the kit
       corners).
   * - DR9
     - ``make test`` and ``.ci/run`` both ran ``signoff``.
     - serious
     - ``.ci/run`` calls ``make test``, which runs tcltest and then
       ``signoff run`` once.
     - The CI log holds one ``signoff`` verdict.
   * - DR10
     - Interpolation, the surface and the time step together can exceed
       the 5 % of a Liberty entry.
     - serious
     - The 5 % is divided into 2 % interpolation, 2 % surface and 0.5 %
       time step.
     - Time step measured on the fastest IN edge (see Method). ``arcs.sp``
       runs at ``trtol = 0.3``, which holds the IN transitions within
       0.3 % of a 2 ps run (``tclsh doc/runs/trtol.tcl`` at commit
       3639a38). ``signoff``'s arcs check reads the OUT to PAD
       tables between grid points, and the ``padin`` bench the PAD to IN
       tables. The time step of ``vt.sp`` has not been measured against a
       finer run.
   * - DR11
     - The period search of the playback estimator ran on the behavioural
       path only.
     - serious
     - The transistor path is checked at the chosen period, and the
       estimator refuses an unsettled run.
     - Not built yet (``ucpadmod:playback:driver``).
   * - DR12
     - Writing the weak corner in min for every figure puts C_comp in
       the wrong order.
     - serious
     - Scalars are written smallest in min; the weak corner of the tables
       is the one with the larger predicted delay.
     - Tests ``ibis-2.3`` (C_comp with min and max given in either order
       gives the same bytes, smallest in min), ``ibis-2.4`` (a file with
       them swapped fails the check) and ``ibis-2.10`` in
       ``tests/ibis.test``, and ``models-2.1`` in ``tests/models.test``
       (the corner with the larger predicted delay goes to min whichever
       order the request gives). The 1v8 case waits for that band
       (``ucpadmod:band:1v8``).

Second review
-------------

The second review read the plan and found six cases. Each is entered here
in short.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Case
     - Failing case
     - State
     - Rule or test
   * - 1
     - One driver-off sweep fills both clamp tables over the whole grid,
       so an IBIS simulator counts the clamp current twice.
     - fixed
     - PAD's own driver-off current is split once at VDDIO: [GND Clamp]
       holds it at and below VDDIO and [POWER Clamp] above, each with
       zero on the other side. The collection checks at every corner
       swept against both rails that the two tables add up to PAD's
       current of both sweeps (tests ``iv-7.1`` to ``iv-7.6``). The
       receiver's current from the supplies to the grounds stands in
       neither table (tests ``iv-6.1`` and ``iv-7.7``).
   * - 2
     - Drive modes that miss their bounds are still written and shipped.
     - not built yet
     - Only modes, arcs and corners with a passing held-out and
       ``signoff`` result are released (``ucpadmod:release:gate``).
   * - 3
     - The Liberty cell has no arcs from OE_N to PAD.
     - not built yet
     - ``three_state_enable`` and ``three_state_disable`` arcs for every
       output mode (``ucpadmod:liberty:oe_n_arcs``).
   * - 4
     - CI's training runs alone exceed its time limit.
     - fixed
     - The parsed table vectors of the training corners are committed in
       ``pads/training/`` with the SHA-256 hash of the netlist they were
       simulated on. CI extracts the netlist again, fails when its hash
       differs, repeats fixed jobs of one training corner and fails on
       any difference beyond the repeat tolerance (``bin/ucpadmod train
       -check``; tests ``flow-1.*`` and ``netlist-4.*``).
   * - 5
     - Weak-mode PAD edges lie far outside the PAD to IN table.
     - built for push-pull, not for the weak modes
     - The PAD transition index of PAD to IN reaches 10 ns, above the
       slowest written push-pull PAD transition (3.46 ns at ss, in the
       files of ``bin/ucpadmod liberty`` at commit 8fd384e), and
       ``bin/ucpadmod liberty`` refuses a library where it would not
       (tests ``flow-5.15`` to ``flow-5.19``). The weak modes are not
       built (``ucpadmod:liberty:weak_pad_edges``).
   * - 6
     - The Liberty cell lacks ports that every pad instance connects.
     - not built yet
     - Every signal port of the kit's cell, with a measured capacitance
       on each input (``ucpadmod:liberty:tied_ports``). The inputs that
       the cell has now (OUT, OE_N, DM, SLOW, INP_DIS) carry measured
       capacitances.

Review of the OUT to PAD stand-in
---------------------------------

``signoff``'s arcs transients stalled at both kit corners in the CI runs
of commits ca70fa7 and 4bdc4ce (the method document, section Proof at the
kit corners). The plan to list the time-out as a ``tool:`` row and let a
project bench stand in was reviewed on its own, from the requirements and
the plan only. The review found eight cases. Since commit c6f0091 the
arcs runs finish and pass at both corners, the row is gone and the bench
runs in ``make models`` only, so cases S1, S3, S6 and S7 no longer arise
in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Case
     - Failing case
     - State
     - Rule or test
   * - S1
     - A stalled run holds a core for 30 minutes at each corner, and the
       bench adds its own runs, so CI may pass its time limit.
     - measured
     - The corners run at the same time, and ``make test`` makes the
       bench's direct runs on every core beside ``signoff``. A CI run on
       eight cores whose extraction stalled at both corners (commit
       fc11c79) took 35 minutes (2,104 s), 31 of them in ``signoff``.
   * - S2
     - The bench reuses the training deck, so a fault in that deck's
       ramp, thresholds or load convention is confirmed by it.
     - fixed
     - ``signoff``'s own arcs runs judge the written tables in CI, with
       the same raised-cosine edge (18 of 18 items passed, worst 1.6 %, in
       the runs that the method document names).
       The fault ``outpad_scaled``, which guarded the bench while it
       stood in CI, left with it.
   * - S3
     - The row on the arcs run covers every arcs item of a stalled
       corner, while the bench judges only OUT to PAD.
     - accepted
     - The row says so. Delays and slews of OUT to PAD are the only
       tables, and the capacitance items are not judged at a stalled
       corner. ``bin/ucpadmod pending -check`` refuses an arcs row that
       names anything but a run, or that stands without the ``outpad``
       bench and ``out_to_pad`` at 1 (tests ``flow-6.6`` to
       ``flow-6.13``).
   * - S4
     - Only the charge tolerance was compared, so the gap between the
       bench's deck and ``signoff``'s is unknown.
     - measured
     - Eight points a corner are compared with ``signoff``'s own deck
       (the method document). They agree to 1.1 % but for one transition,
       2.8 % apart.
   * - S5
     - A single denominator would not be the per-point rule.
     - fixed
     - The ratio is taken at each point and table and the worst is kept
       (tests ``flow-9.*``).
   * - S6
     - The ``out_to_pad`` row lies in the unlocked configuration.
     - fixed
     - The pending check requires the row at a bound of 1 while an arcs
       row stands.
   * - S7
     - What a miss does is not said.
     - fixed
     - ``out_to_pad`` is an accuracy gate. A miss fails CI, and the arc
       or corner is then left out of the library and listed by name.
   * - S8
     - The extraction changes from run to run, and the four transistors'
       bulks could be open.
     - fixed
     - Their bulks are tied to VSSD, VCCHIB and VCCD in the netlist. The
       netlist stage writes its capacitors in a canonical form (merged
       by node pair, rounded to three digits, sorted), so two
       extractions give the same file, and the training data are tied
       to it by its SHA-256 hash (the netlist document; tests
       ``netlist-4.*`` and ``netlist-5.*``).

Review of the raised-cosine edges and the budgets
-------------------------------------------------

The change to raised-cosine input edges and the budgets measured for the
first cell were reviewed by one reviewer who was given only the
requirements and the plan. Five cases were found.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Id
     - Failing case
     - State
     - Rule or test
   * - DR13
     - Twenty training corners cost about eight core-hours, which no
       CI run can hold, and the 2-core CI was left at 105 minutes.
     - fixed in part
     - CI never trains. It fits the surfaces from the committed training
       vectors, which carry the SHA-256 hash of the netlist they were
       simulated on, and repeats three fixed jobs of check corner 11
       (OUT to PAD into 0.01 pF and 14.46 pF, both edges at every
       transition, and the pin capacitances) against them (tests
       ``flow-1.*``). The CI log gives the time of each stage. The
       2-core CI has not been run; its estimate from measured
       core-minutes is in the closing note of each change.
   * - DR14
     - The raised-cosine edge was shown to end the stall only in reruns
       of ``signoff``'s decks outside ``signoff``, at tt only.
     - fixed on the canonical netlist
     - ``signoff run`` in CI with ``[models] waveform`` set finishes its
       arcs runs at both kit corners and passes all 18 items (the method
       document, section Proof at the kit corners). The ``tool:`` row is
       gone, and ``outpad`` runs in ``make models``. On an earlier
       extraction the tt run still stalled, so the outcome rests on the
       netlist repeating exactly.
   * - DR15
     - The pre-driver fault would be counted as caught by a time-out.
     - not built yet
     - The fault is caught on a value, with the unpatched run at the
       same point (``ucpadmod:fault:predriver_length``).
   * - DR16
     - A weak-mode PAD edge lies far beyond the PAD to IN transition
       index, so OpenSTA would extrapolate the receiver.
     - built for push-pull, not for the weak modes
     - The PAD to IN index reaches the slowest PAD transition that the
       file writes, and ``bin/ucpadmod liberty`` fails otherwise (tests
       ``flow-5.15`` to ``flow-5.19``). The weak modes stand in
       ``ucpadmod:liberty:weak_pad_edges``.
   * - DR17
     - Sixteen equal segments of a raised cosine make the 20 % to 80 %
       time 0.48 % longer than the index.
     - fixed
     - The PWL has points at exactly the cosine's 20 % and 80 % times,
       and ``signoff`` gets the same points. Tests ``decks-4.1`` (the
       crossings at three indices, by hand), ``decks-4.4`` (15 segments
       fail) and ``decks-4.7`` (``signoff``'s waveform is the decks'
       edge).

Review of the clamp tables
--------------------------

The split of the disabled pad's current at VDDIO, the clamp tables' fit at
fixed currents and the clamp design's ten corners change the plan. They
were reviewed from the requirements and the plan only, with the figures of
the candidates at hand. The review found ten cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Id
     - Failing case
     - State
     - Rule or test
   * - DR18
     - The quartic in 1/T passes through the five temperatures and no
       check sees how it bends between -40 C and 1.25 C, where the power
       clamp's knee changes most.
     - open
     - Direct runs at corners that are not training corners, chosen by
       a rule before they ran (``tclsh doc/runs/clampaxes.tcl``): at
       -19.4 C [POWER Clamp] misses by 1.26 to 1.53 times, and at
       p = +1, 42.5 C [GND Clamp] by 1.15 times
       (``ucpadmod:ibis:clamp_cold`` then). On the model of eight
       temperatures the probes meet the bound (DR28).
   * - DR19
     - The first held-out triple's typical point lies 0.85 K from the
       clamp design's centre at 83.75 C, and the triples chose among the
       candidates, so the held-out figures say less than they did.
     - stated
     - The method document says both. The leave-one-out errors (1.95 and
       1.36 times the bound) stand in ``signoff/pending``
       (``ucpadmod:method:adaptive_design``).
   * - DR20
     - A simulator reads a clamp table between rows 0.1 V or more apart
       where the current bends into its series resistance, and there the
       table misses (1.1 times the bound at PAD = 4.2 V at the second
       triple's typical point, ``tclsh doc/runs/clampsum.tcl``).
     - not built yet
     - Rows dense through that bend, and a check between the rows
       (``ucpadmod:ibis:clamp_rows``).
   * - DR21
     - The sum check compares each row with the sweep that gave it and
       never sees a written file, and the sums that a simulator forms
       are not compared at held-out points.
     - not built yet
     - ``ucpadmod:heldout:table_sums``. The check catches a table
       shifted by one row or one that holds both sides (tests ``iv-7.4``
       and ``iv-7.5``).
   * - DR22
     - Predicted depths of two levels can cross at a requested corner,
       which gives two currents at one voltage.
     - fixed
     - The prediction fails where the depths do not rise with the
       current (test ``ivfit-7.7``).
   * - DR23
     - The shunt that source stepping leaves would enter the clamp
       tables through PAD's sense source.
     - no case
     - The shunt on PAD's own node is gmin, 1e-12 S, a few pA at most.
       The shunt term of the rails' check is the sum over every
       equation, which no single source carries.
   * - DR24
     - The sum check is not run at a corner with one job only, and rows
       beyond the other table's grid are not judged.
     - stated
     - Every training and clamp design corner has both jobs, and a job
       left out stands in ``signoff/pending`` under its name. CI's
       repeat runs the job against VSSIO only, and its rows are compared
       with the committed data instead. The rows not judged are named in
       the method document.
   * - DR25
     - The order of the corners or garbled rows could change the fit.
     - tested
     - Test ``ivfit-7.3`` fits the corners in both orders and predicts
       the same tables at a corner off the training temperatures. Rows off the grid, out of order or missing fail the
       sweep's collection (tests ``iv-1.*``), and a table whose current
       falls with depth fails the fit (test ``ivfit-7.5``).
   * - DR26
     - The notes' corners could fail to match a held-out point whose
       coordinates are near 0.
     - no case
     - The held-out points lie on steps of 0.001, 1 mV and 0.1 C, which
       the notes print exactly, and a point with p = 0 prints as 0.
   * - DR27
     - The cost of each candidate and of the fit in CI is not given.
     - fixed
     - The method document gives each candidate's cost in training runs.
       The fit of the 2 × 198 levels adds about 0.5 s to each IBIS file
       (``bin/ucpadmod ibis`` timed once each, 7.6 s at commit 0b32668
       against 7.1 s at commit 65dade9),
       and CI runs no clamp design job.

Review of the I-V tables at every corner
----------------------------------------

The input buffer disabled in the sweeps, ``gshunt`` on every equation, the
I-V design's level at -19.375 C with every I-V table kept, the choice of
candidate D, the validation draw, the refused regions and the fresh
triples change the plan. They were reviewed from the requirements and the
plan only, with the candidates' figures at hand. The review found twelve
cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Id
     - Failing case
     - State
     - Rule or test
   * - DR28
     - The chosen model misses at probe corners that lie at a training
       temperature (p = +1, 3.30 V, 1.775 V, 42.5 C), which a validation
       draw 5 K away from every level never reaches, and its leave-one-out
       errors exceed the whole bound.
     - open
     - Candidate H meets the bound at every probe (worst 0.96 and 0.88
       at p = +1, 42.5 C), the validation draw of seed 52219 at every
       corner (worst 0.73), and eleven of the twelve convergence corners.
       At the twelfth [GND Clamp] misses by 1.178 times, and requests
       between 1.25 C and 21.875 C are refused (``ucpadmod:ibis:iv_cool``,
       tests ``band-8.1`` and ``models-7.7``). A miss at a training level
       would need a refused interval with a process range, which the band
       file takes (tests ``band-8.5``, ``band-8.6`` and ``models-7.6``).
       The leave-one-out errors above half the bound stand in
       ``ucpadmod:method:adaptive_design``, and a check in CI that
       recomputes every miss's refusal in ``ucpadmod:validation:recomputed``.
   * - DR29
     - The cold path above VDDIO runs through junctions that the
       extraction gave no area, where BSIM4 takes a fixed saturation
       current; a later BSIM4 takes none there, and real junctions have
       area, so the cold tables follow an artefact of the netlist.
     - open
     - The method document states the mechanism, and a junction deck of
       one such device beside a drawn drain gives its current at three
       temperatures (``tclsh doc/runs/secondpath.tcl``). A netlist that
       gives these terminals their diffusion, and a check of the model
       version, are not built (``ucpadmod:netlist:bare_junctions``).
   * - DR30
     - No candidate follows the mechanism of two paths with opposite
       trends in temperature, and a quartic in 1/T can swing between
       levels 20 K to 41 K apart.
     - open
     - Candidates A to G with their costs stand in the method document. A
       form of two exponential paths was not tried
       (``ucpadmod:method:adaptive_design``).
   * - DR31
     - The sweeps with the input buffer disabled judge every check
       against the disabled pad, and the check of IN cannot see the
       receiver, whose output the disable holds low.
     - stated
     - PAD's current with and without the buffer was compared at the 30
       corners where the enabled deck converged, within 0.058 of its
       bound (``tclsh doc/runs/inpdis.tcl e526a6e``), and at 0 C, where
       the driving sweep against VSSIO differed by 0.105 mA at 1.0 V (the
       deck of commit e526a6e against the present one, run from a scratch
       script). The check of IN shows that the disable took effect at
       every point. The validation and the held-out runs are judged
       against the disabled pad, so this shift is not in their figures.
   * - DR32
     - The second solution of the check point lies at 3.0 V, where both DC
       states of the disabled pad agree, so a sweep on the wrong state
       between the thresholds passes it.
     - stated
     - Between the thresholds the two states differ by 0.105 mA, half of
       the bound's floor, at 1.0 V at 0 C (method document, section I-V
       tables, with its run). A check of both states inside
       the hysteresis band at every corner is not built
       (``ucpadmod:decks:iv_two_states``).
   * - DR33
     - ``gshunt`` hides a net that only gmin ties, so the tables could
       depend on the shunt's value, and points that a source stepping
       solved lack it.
     - tested
     - Against gshunt of 1e-12 S, values of 1e-13 S and 1e-11 S moved
       every row of all four tables by at most 0.024 of the bound at
       p = +1, 3.63 V, 1.95 V, -40 C and at p = +0.5, 3.63 V, 1.95 V, 2 C,
       and both jobs converged at each value (``tclsh
       doc/runs/gshunt.tcl``, 12 jobs, 33.1 core-minutes). A point that a
       source stepping solved is allowed no shunt (test ``iv-6.13``).
   * - DR34
     - The twelve further corners from -10 C to 15 C and the attribution of
       each fix to its failure are missing, and a failed job at a drawn
       corner could be redrawn.
     - fixed
     - ``tclsh doc/runs/ivsets.tcl cold`` runs them, and the method
       document gives each job. Each failure's fix is given alone in the
       method document. A job that does not collect fails its stage, and
       the draws take no run into account.
   * - DR35
     - Nothing records that the validation seed and the levels were fixed
       before any fit, that the set was judged once, or that every miss
       became a refusal.
     - stated
     - The seed 7151 and the candidates' levels were committed in commit
       5bf70a7, before the first candidate fit and before the validation
       runs. The set was judged once, by ``tclsh
       doc/runs/ivvalidation.tcl``. A check in CI that recomputes the
       misses from stored runs is not built
       (``ucpadmod:validation:recomputed``).
   * - DR36
     - The probes' worst cases lie at a training level, CI's triple fixes
       p and the supplies, and no held-out point lies in several of the
       written intervals.
     - stated
     - The method document gives each probe, each validation corner and
       each triple's point. The second triple is drawn over the whole box.
       A held-out point in every written interval is not required.
   * - DR37
     - Each of the 198 levels of a clamp table is fitted on its own, so a
       prediction could give depths that cross, and leave-one-out on the
       depth would say little about the current.
     - no case
     - A prediction whose depths do not rise with the current fails (test
       ``ivfit-7.7``). Leave-one-out, the probes and the validation all
       compare currents at the grid's rows.
   * - DR38
     - A driver table beyond the rails is the difference of two currents
       near 0.1 A, each converged to ``reltol``, and the log form cannot
       hold a difference of the other sign.
     - stated
     - The method document gives the size of that difference at one row
       (0.32 of the row's own bound, 0.058 of the driving pad's). A
       current against its region's sign by more than 0.1 mA fails the
       fit (method document, section I-V tables).
   * - DR39
     - The AC capacitances and Vinl moved although their runs keep the
       buffer enabled.
     - stated
     - They now run after the sweeps, and their operating points start
       from another state; the method document gives the changes.
