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
     - Not built yet. The ``padin`` bench and its deck exist, but the PAD
       to IN arc is not trained in this sample, so the bench, its fault
       (tables scaled by 1.08) and the arc stand in ``signoff/pending``.
   * - DR5
     - IBIS I-V tables share one voltage column, so entries stored
       relative to VDDIO land at different voltages in each column.
     - serious
     - One reference-relative voltage grid per band, swept at every
       corner.
     - Not built yet (``ucpadmod:ibis:iv_tables``).
   * - DR6
     - A quadratic in T cannot follow an exponential clamp entry.
     - serious
     - Entries outside the rails are fitted as ln(abs(I) + 1 uA) against
       1/T in kelvin.
     - Not built yet (``ucpadmod:ibis:iv_tables``).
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
       corners against the committed training data.
     - ``.ci/run`` logs the time of each stage. A run under
       ``taskset -c 0,1`` has not been made.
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
     - Time step measured on the fastest IN edge (see Method).
       ``signoff``'s arcs check reads the OUT to PAD tables between grid
       points. The PAD to IN part is not built yet.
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
     - Not built yet (``ucpadmod:ibis:ccomp_order``).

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
     - not built yet
     - The driver-off current is split once, between the rails, with zero
       in the other table, and a check that the two tables add up to the
       sweep (``ucpadmod:ibis:clamp_split``).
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
       ``pads/training/`` with the fingerprint of the netlist they were
       simulated on. CI extracts the netlist again, fails when its
       fingerprint differs, repeats one fixed training corner and fails
       on any difference beyond the repeat tolerance (``bin/ucpadmod
       train -check``; tests ``flow-1.*`` and ``netlist-5.*``).
   * - 5
     - Weak-mode PAD edges lie far outside the PAD to IN table.
     - not built yet
     - The PAD transition index of PAD to IN is extended to the slowest
       weak-class transition (``ucpadmod:liberty:weak_pad_edges``).
   * - 6
     - The Liberty cell lacks ports that every pad instance connects.
     - not built yet
     - Every signal port of the kit's cell, with a measured capacitance
       on each input (``ucpadmod:liberty:tied_ports``). The inputs that
       the cell has now (OUT, OE_N, DM, SLOW, INP_DIS) carry measured
       capacitances.
