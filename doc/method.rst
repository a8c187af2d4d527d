Method
======

Design
------

ucpadmod simulates the extracted pad at a fixed set of training corners,
fits one response surface to every Liberty table entry, and predicts the
tables at the kit corners. The kit corners are never training corners, so
every written entry is a prediction. ``signoff`` and the project's benches
then compare the written tables with fresh ngspice runs at those corners.

A corner is a point (p, VDDIO, VCCD, T). The process coordinate p follows
the kit's continuous corners: p = -1 is ss, p = 0 is tt and p = +1 is ff. A
negative p loads the ``ss`` section of the kit's combined library with
``corner_factor = -p``, and a non-negative p loads ``ff`` with
``corner_factor = p``.

Decks
-----

Each deck in ``decks/`` is an ngspice control script. It loads the models
and the netlist once, and then loops over the corners of its job with
``alterparam corner_factor`` and ``reset``, then ``option reltol`` and
``option temp`` (``reset`` restores the netlist's options), then ``alter``
of the supplies. One transient carries a rise and a fall for every input
transition of the grid, one after the other.

.. list-table::
   :header-rows: 1

   * - Deck
     - Input
     - Load
     - Result
   * - ``vt.sp``
     - OUT, raised-cosine edges between the rails of VCCD
     - one capacitor on PAD a job (the external load of the grid)
     - OUT to PAD delay (50 % to 50 %) and PAD transition (20 % to 80 %)
   * - ``arcs.sp``
     - PAD, raised-cosine edges between the rails of VDDIO through 1 ohm,
       with OUT held low, Gear integration, ``trtol = 0.3`` and
       ``abstol = 1e-10`` (section Time step)
     - one capacitor on IN a job, one corner a job
     - PAD to IN delay and IN transition
   * - ``pincap.sp``
     - each input pin and PAD in turn, through its own sense source
     - none, driver off
     - charge over swing of each pin, rise and fall

Every input edge is a raised cosine, v = (1 - cos(pi t / T)) / 2 over the
edge, written as a PWL source of 16 segments. The cosine is at 20 % at
acos(0.6) / pi = 0.29517 of T and at 80 % as long before its end, so its
20 % to 80 % time is 0.40966 T, and an edge of transition index x lasts
T = x / 0.40966. The segments split the edge before, between and after
these two times (5, 6 and 5 segments), so both are points of the PWL and
the PWL's own 20 % to 80 % time is exactly the index. Sixteen equal
segments would make it 0.48 % longer. The pin capacitance runs use the
same shape with a 20 % to 80 % time of 0.6 ns. The Liberty files state
the shape in a ``normalized_driver_waveform`` group, and
``signoff/gpiov2.toml`` gives ``signoff`` the same points as
``[models] waveform`` (written by ``bin/ucpadmod waveform``), so that its
arcs runs drive OUT exactly as the training runs did.

Each edge is given a window from the expected delay and transition of the slowest corner of the
band. The measurement fails when the output is not within 1 % of its rail
at the end of a window, so a window that is too short is an error and
never a wrong number.

Every deck writes its waveforms with ``wrdata``, and the project's own
code measures the crossings. The first rise of every run is also measured
by ngspice's ``meas`` on the same waveform, and the collection fails where
the two differ by more than 0.1 ps plus 0.1 %. A missing ``meas`` result,
an ngspice error, a run that does not finish, a truncated waveform or an
unparsed line fails the job, and no default value takes its place.

Time step
---------

The fastest edge of the pad is the IN edge of PAD to IN with the fastest
PAD edge (index 0.01 ns) and the lightest load on IN (0.01 pF). It was run
at tt, 25 C, VDDIO 3.30 V and VCCD 1.80 V with the ``arcs.sp`` deck
(raised-cosine PAD edges through 1 ohm, OUT held low, Gear integration),
changing only the largest time step, ``reltol`` and ``trtol``. The first
table was made by ``tclsh doc/runs/timestep.tcl`` (the script of commit
b2298f4) on the tree of commit c8419cf.

.. list-table::
   :header-rows: 1

   * - Largest step
     - reltol
     - Time points
     - IN rise delay (ns)
     - IN rise transition (ps)
     - IN fall transition (ps)
   * - 2 ps
     - 1e-3
     - 5,718
     - 1.28743
     - 90.31
     - 95.84
   * - 10 ps
     - 1e-3
     - 1,294
     - 1.28811
     - 90.71
     - 96.46
   * - 100 ps
     - 1e-3
     - 335
     - 1.30025
     - 100.83
     - 104.76
   * - 100 ps
     - 1e-4
     - 491
     - 1.29035
     - 91.56
     - 98.17

At ngspice's default tolerance a 100 ps step moves the IN rise transition
by 10 ps against a 10 ps step, about twice the 5 % of that entry. The
decks therefore run with ``reltol = 1e-4``. The two transitions are then
still 1.4 % and 2.4 % off the 2 ps run, more than the 0.5 % that the time
step may take of a PAD to IN entry, and a smaller largest step does little
(0.7 % at 10 ps). The step at the edge is set by the local truncation
error, which ``trtol`` scales. The second table was made by ``tclsh
doc/runs/trtol.tcl`` (the script of commit 3639a38, on that tree, whose
``arcs.sp`` sets ``abstol = 1e-10``).

.. list-table::
   :header-rows: 1

   * - Largest step
     - trtol
     - Time points
     - IN rise delay (ns)
     - IN rise transition (ps)
     - IN fall transition (ps)
     - Transitions off the 2 ps run
   * - 2 ps
     - 7
     - 5,724
     - 1.28761
     - 90.31
     - 95.83
     -
   * - 10 ps
     - 7
     - 1,329
     - 1.28863
     - 90.94
     - 96.47
     - +0.70 %, +0.67 %
   * - 20 ps
     - 7
     - 818
     - 1.28969
     - 91.88
     - 97.57
     - +1.74 %, +1.82 %
   * - 100 ps
     - 7
     - 491
     - 1.29035
     - 91.56
     - 98.17
     - +1.38 %, +2.44 %
   * - 100 ps
     - 1
     - 792
     - 1.28820
     - 90.71
     - 96.30
     - +0.44 %, +0.49 %
   * - 100 ps
     - 0.3
     - 1,117
     - 1.28791
     - 90.48
     - 96.11
     - +0.19 %, +0.29 %

Every row ran at ``reltol = 1e-4``. ``arcs.sp`` integrates with
``trtol = 0.3`` and a largest step of 100 ps, which holds both transitions
within 0.3 % of the 2 ps run, inside the share, for 2.3 times the time
points of the default ``trtol`` at this edge. ``trtol = 1`` met the share
by 0.01 % only. ``vt.sp`` keeps the default ``trtol``, and its time step
has not been measured against a finer run in the same way.

``arcs.sp`` sets ``abstol = 1e-10``, a hundred times ngspice's default.
In the PAD to IN training run started at commit 1915ca0 (``bin/ucpadmod
train -kinds pad_in -commit``, default ``abstol`` and ``trtol``), the job of
the corner p = -1, 2.97 V, 1.95 V, 125 C with 0.1 pF on IN stopped with
"timestep too small" at 95.70 ns, on the flat top 1.8 ns after the PAD
rise of 10 ns had ended, with the trouble at the branch of the source that
holds OUT low. The same deck with ``abstol = 1e-10`` added to its option
line finished, and its six edges that both runs covered gave the same
delays and transitions to 0.1 ps. That training run was stopped, and the
data come from the run of the next section. On the fastest edge the two
tolerances gave the same values to 0.01 ps (the first table and the
runs of ``doc/runs/trtol.tcl``).

Training design
---------------

The training design is a D-optimal subset of the band's three-level grid,
sized for a full quadratic in the four coordinates (15 terms) with a
margin: 20 corners, drawn by the exchange algorithm of the fit extension
with a fixed seed. ``doc/reports/training_design.md`` lists it. The Liberty
corners lie off the three-level grid, so none of them is a training
corner, and ``bin/ucpadmod liberty`` refuses a kit corner that is one.

Each surface keeps the box of the corners it was fitted on, and a
prediction outside that box is refused, so no table is extrapolated.

PAD to IN is trained at the same 20 corners, with one ngspice job for each
corner and load on IN (60 jobs), because one such transient carries eight
edges, the slowest of them 24.4 ns long, and takes several times as long as
one of OUT to PAD. The data were added to the
committed training data by ``bin/ucpadmod train -kinds pad_in -commit
-workers 8`` at commit 0fc795d. The 60 jobs took 3,882 s on 8 workers,
489 core-minutes, and one job took 399 s to 597 s. Every job converged,
and none needed ngspice's transient operating point (three needed its
true gmin stepping). The worst leave-one-out errors of the PAD to IN
surfaces that ``bin/ucpadmod liberty`` printed at commit 8fd384e are 2.11 % (both delays), 2.40 % (fall transition) and 2.64 %
(rise transition), above the 2 % share of the surface, so the ``padin``
bench (section Proof at the kit corners) is what shows the written tables
to hold.

A job that ngspice does not finish fails the training run, and the
message names its corner and the edge in whose window the simulated time
stopped. No value stands in for it. ``-skip`` leaves such a job out, the
training data list it under ``skipped``, and ``bin/ucpadmod pending
-check`` fails unless ``signoff/pending`` holds its row
``ucpadmod:training:JOB``.

Response surfaces
-----------------

Every table entry is fitted as the logarithm of its value, by a polynomial
of at most quadratic order with cross terms in the four coordinates, each
normalised to the band. The fit is ridge-regularised least squares, and
its terms are chosen by forward selection on the leave-one-out error
(PRESS), which comes from the diagonal of the hat matrix. The fit fails
when a point is fitted exactly, because its leave-one-out error would mean
nothing.

Liberty
-------

The OUT to PAD arc is written with the push-pull mode's ``when``
condition. Its load index is the total capacitance of the PAD net, C_PAD
plus the external load of the grid, where C_PAD is PAD's predicted
capacitance with the driver off at that corner. ``signoff`` places the
index value outside the pad, so its configuration adds a fixture of -C_PAD
on PAD, with the corner's C_PAD as the parameter ``cpad``.
``bin/ucpadmod liberty`` fails when that parameter differs from the
written C_PAD.

The load axis of OUT to PAD holds the kit's points 0.01, 0.38, 2.345 and
14.46 pF and two more, 6 and 10 pF. The first ``outpad`` runs at the kit
corners (commit d208711, with straight ramps) were made on the kit's
points alone, and in the middle of the cell
between 2.345 and 14.46 pF the rise transition of the table was 9 % above
the direct run at tt (1.733 ns against 1.588 ns at 0.385 ns and 8.40 pF,
an error ratio of 1.82) and 4 % above it at ss (ratio 0.86). The rise
transition grows slowly up to about 8 pF and steeply beyond, so a straight
line across that cell misses the bend. The two added loads were trained at
every training corner with ``bin/ucpadmod train -loads 6,10``, which
simulates those loads only, renumbers the committed load columns and
merges the new ones in. With these loads, the ``outpad`` reports of
commit b2298f4 give a worst error ratio of 0.490 at tt and 0.487 at ss,
over 112 entries at each corner (section Proof at the kit corners).

The PAD to IN arc has no ``when`` condition, because its kit condition
(``!IB_MODE_SEL & !VTRIP_SEL``) is fixed by the ties. Its PAD transition
index reaches 10 ns, above the slowest PAD transition that the written OUT
to PAD tables hold (3.46 ns, the fall into 14.46 pF at ss, in the files
that ``bin/ucpadmod liberty`` writes at commit 8fd384e), so that a
pad-to-pad path in OpenSTA never extrapolates the receiver.
``bin/ucpadmod liberty`` refuses a library whose OUT to PAD tables hold a
transition beyond that index. Each input pin carries the mean of its
measured rise and fall capacitance, and each bit of DM the mean of the
three bits' values.

Proof at the kit corners
------------------------

``signoff``'s arcs check simulates the written OUT to PAD tables again at
both kit corners, at one grid point and one point between grid points of
each table: six transients a corner, each giving a delay and a slew. It
drives OUT with the project's raised-cosine edge from ``[models]
waveform``. Its decks set ``chgtol = 1e-16`` and ``trtol = 0.15``
(signoff 1.6c), and the configuration cannot change them. In the decks it
wrote, every OUT source had the 16 segments of the project's edge, and the
fastest edge (index 0.01 ns) had its 20 % and 80 % points 10.000 ps apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Items
     - Worst item
   * - ``tt_tt_025C_1v80_3v30``
     - 9 of 9 passed
     - rise transition between grid points (1.13 ns, 6.197 pF): table
       1,477 ps, ngspice 1,498 ps (-1.4 %)
   * - ``ss_ss_100C_1v60_3v00``
     - 9 of 9 passed
     - fall transition at a grid point (0.76 ns, 8.074 pF): table
       2,089 ps, ngspice 2,123 ps (-1.6 %)

These figures come from ``signoff run signoff/gpiov2.toml --only arcs``
on the Liberty files of commit c8419cf. The check took 610 s for both
corners at once, about 100 s for each transient. The CI run of commit
c6f0091 gave the same 18 passing items in 965 s.

``make test`` runs the unit tests, the netlist stage, the Liberty and IBIS
stages and ``signoff run`` once. The direct runs that ``signoff``'s
``padin`` and ``heldout`` benches reuse (ten PAD to IN runs at the two kit
corners and six I-V jobs at the first held-out triple) and the repeat of
the check corner's five fixed jobs go through one pool,
``bin/ucpadmod direct``, longest expected job first. ``signoff``'s own
checks run four ngspice processes at once: the arcs check one transient at
a time at each of the two corners, and the logic check one run at each.
The pool takes the cores that these leave free, four on 8 cores, and runs
beside ``signoff``; the benches wait for it and reuse its runs. Where
``signoff``'s four runs leave no core free, as on 2 cores, the pool runs
first on every core, and ``signoff`` after it.

The stages took the times below in two CI runs, each ``.ci/run`` in a
fresh clone with an empty HOME: on 8 cores at commit c0f177f, and on 2
cores at commit 66a6547, under ``taskset -c 0,1`` (nproc 2), where the
pool ran first on 2 workers. Between the two commits the pool's expected
times changed, the direct runs' results files got the reports' writer,
and documents changed; no deck, measurement or bound did.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - install, build, unit tests
     - 78
     - 85
   * - netlist
     - 222
     - 263
   * - Liberty and IBIS files
     - 15
     - 17
   * - direct runs, 21 jobs: 10 PAD to IN runs, 6 I-V jobs of the first
       held-out triple and the 5 jobs of the repeat (62.8, 17.3 and 23.5
       core-minutes on 8 cores; 73.9, 17.8 and 25.9 on 2)
     - 1,629, on 4 workers beside ``signoff``
     - 3,572, on 2 workers before ``signoff``
   * - ``signoff`` (logic, spec with the benches and arcs at once, then
       the three faults)
     - 1,866 (logic 1,846, spec 1,647, arcs 617; faults 19)
     - 2,585 (logic 2,527, spec 885, arcs 727; faults 57)
   * - whole run
     - 2,184
     - 6,523

``signoff``'s own ngspice runs took about 56 core-minutes in both runs,
counted every 20 s by ``sh doc/runs/cores.sh`` beside them. On 8 cores
there were four runs at once for its first 5 minutes, three until the
10th, and the logic run at tt alone from the 11th minute until its
time-out. On 2 cores there were two for its first 14 minutes and one
after. The direct runs took 104 core-minutes on 8 cores and 118 on 2, the
sums of the pool's job times (the sampler counted 103 and 117). Both runs
gave the same figures: ``heldout_iv`` 0.622, ``pad_to_in`` 0.3766,
``kit_median`` 6.9356 % and ``heldout_files`` 0 at their worst corners,
and 18 of 18 arcs. In both, the repeat gave all 260 entries of its five
jobs to every written digit.

The logic check's second run at tt holds ``signoff`` until its 30-minute
time-out (``signoff/pending``), and this sets the length of CI on 8 cores:
the direct runs ended 3 minutes before ``signoff``. On 8 cores the PAD to
IN runs took 287 to 477 s each, the I-V jobs 93 to 280 s, and the
repeat's jobs 207 to 433 s; on 2 cores 324 to 518 s, 83 to 297 s and 232
to 463 s. On 2 cores the direct runs and ``signoff`` follow each other,
and one core stood idle through the last 30 minutes of ``signoff``, while
its logic run at tt waited for its time-out. Neither run met the CI
goals of 35 minutes on 8 cores and 60 on 2 (``signoff/pending``); the
2-core run ended 11 minutes inside the 120-minute limit.

The CI run of commit 2a62c86 on 8 cores, in a fresh clone with an empty
HOME, took 2,151 s: install and build 20 s, netlist 112 s, unit tests
159 s (754 passed, among them the six I-V jobs of tests ``ivcorners-1.1``
to ``ivcorners-1.3``, 126 s on 8 workers and 8.9 core-minutes), Liberty
and IBIS files 11 s, and ``signoff`` 1,849 s (logic 1,834 s to its
time-out, spec 888 s, arcs 347 s, faults 14 s). The pool of direct runs
took 877 s on 4 workers beside ``signoff``, 55.8 core-minutes (PAD to IN
34.0, the first held-out triple 9.2, the repeat 12.7), and the repeat gave
its 260 entries to every written digit. The figures were ``heldout_iv``
0.709, ``pad_to_in`` 0.3766, ``kit_median`` 6.9356 % and ``heldout_files``
0. Its 2-core run under ``taskset -c 0,1`` is given in that change's
closing note.

With straight input ramps, the transient of OUT rising in 0.01 ns stopped
gaining time at the end of the ramp, and the check timed out after 30
minutes, at both corners in the CI runs of commits ca70fa7 and 4bdc4ce,
whose extractions were not canonical. The raised-cosine edge did not end
this on every extraction. On a further extraction of commit 4bdc4ce, with
the raised-cosine waveform given to ``signoff``, the ss corner passed its
nine items, and at tt the transient of OUT rising in 0.01 ns into
16.49 pF stalled until the time-out. ``doc/runs/stall.tcl`` runs one
transient of a deck that ``signoff`` wrote, alone and as ``signoff`` runs
it, optionally with the OUT edge resampled or with ports tied, and
reports where it stops gaining time. It gave the following for that
transient (commit b2298f4), whose edge runs from 1.21221 ns to
1.23662 ns:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - none (16 segments, as ``signoff`` wrote it)
     - stalled at 1.23379 ns, at the PWL point before the last
   * - OUT edge resampled with 32 segments
     - stalled at 1.23427 ns
   * - OUT edge resampled with 48 segments
     - finished in 174 s
   * - OUT edge resampled with 64 segments
     - finished in 178 s
   * - ``AMUXBUS_A`` and ``AMUXBUS_B`` tied to ground instead of open
     - stalled at 1.23522 ns

With every node saved, the steps in the last 40 time points before the
stall were 1e-18 s to 2e-17 s, and the node that moved most was the
drain-side body node (``dbody``) of X1201, a 5 V n-channel transistor of
the input-disable level shifter whose drain has no junction area in the
extraction (``ad=0``). Its other body nodes and those of neighbouring 5 V
transistors came next. All of these are internal nodes of the body-resistor
network that the kit's models switch on (``rbodymod = 1``).

Whether a run stalls changes with the last digits of the netlist and with
the segment count, so no segment count is known to end it in general, and
the decks keep 16 segments. On the canonical netlist, the decks that
``signoff`` writes repeat exactly from run to run, and so does the outcome,
so CI sees what the runs above saw. A change of the netlist, of the tables
or of ``signoff`` can bring a stall back, and the probe then shows where
it stands.

``bin/ucpadmod outpad`` runs the project's ``vt.sp`` deck at a kit corner,
at every grid point of the written tables and in the middle of every cell
(both axes halfway), looks each direct value up in the written Liberty
file, and prints ``error_ratio``, the worst delay or transition error
divided by 5 % of the direct value or 2 ps, whichever is larger. With
``-report`` it writes a short report. It stood in for ``signoff``'s arcs
check while those runs stalled. Now that they finish, it has left CI, and
``make models`` runs it at both kit corners. The reports of commit
b2298f4 are ``doc/reports/outpad_tt_tt_025C_1v80_3v30.md`` and
``doc/reports/outpad_ss_ss_100C_1v60_3v00.md``, with a worst error ratio
of 0.490 (cell rise at 0.385 ns and 1.3625 pF, 2.4 % low) at tt and 0.487 (fall transition at the same point, 2.4 % low) at ss over 112 entries each.

``signoff`` never simulates PAD to IN. ``bin/ucpadmod padin`` runs the
project's ``arcs.sp`` deck at a kit corner in the same way, at the 12 grid
points of the written PAD to IN tables and the 6 middles of their cells,
and ``signoff`` runs it as its ``padin`` bench, whose figure the locked
row ``pad_to_in`` holds to 1. Each run's first rise and first fall are
also measured by ngspice's ``meas``, and the run fails where the parsed
delay differs from it by more than 0.1 ps plus 0.1 %. ``make test`` makes
the direct runs beside ``signoff`` on three workers a corner, and the
bench waits for them and reuses them. The fault ``padin_scaled`` writes
every PAD to IN entry 8 % high, and the bench must fail on it, reusing the
same runs. The reports of commit 8fd384e (``make padin REPORT=1``, both
corners at once) are ``doc/reports/padin_tt_tt_025C_1v80_3v30.md`` and
``doc/reports/padin_ss_ss_100C_1v60_3v00.md``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Entries
     - Worst error ratio
     - Where
     - Direct runs
   * - ``tt_tt_025C_1v80_3v30``
     - 72
     - 0.377
     - cell rise at 1.255 ns and 0.055 pF: table 1,619 ps, ngspice
       1,651 ps (-1.9 %)
     - 5 runs, 358 to 481 s each, 35.7 core-minutes
   * - ``ss_ss_100C_1v60_3v00``
     - 72
     - 0.361
     - rise transition at 7.5 ns and 0.055 pF: table 190.1 ps, ngspice
       186.7 ps (+1.8 %)
     - 5 runs, 283 to 401 s each, 29.6 core-minutes

Both corners together took 860 s on six workers, 65 core-minutes. The
worst points lie in the middle of a cell, where interpolation adds to the
surface's error.

The two decks simulate the same edge, and differ in their integration
(the trapezoidal rule at ``reltol = 1e-4`` in ``vt.sp`` against Gear at
``1e-3`` in ``signoff``'s) and in driving OUT through a behavioural source.
At the grid points that both simulate, they agree as follows:

.. list-table::
   :header-rows: 1

   * - Corner, OUT edge, transition, external load
     - ``signoff``'s deck (ps)
     - ``vt.sp`` (ps)
     - Difference
   * - tt, fall, 0.01 ns, 0.38 pF
     - delay 3,672, transition 1,030
     - delay 3,642, transition 1,000
     - -0.8 %, -2.8 %
   * - tt, fall, 1.13 ns, 8 pF
     - delay 5,335, transition 1,762
     - delay 5,284, transition 1,756
     - -1.0 %, -0.4 %
   * - tt, rise, 0.01 ns, 14.46 pF
     - delay 5,079, transition 1,989
     - delay 5,070, transition 1,988
     - -0.2 %, -0.1 %
   * - tt, rise, 1.13 ns, 4.1725 pF
     - delay 4,397, transition 1,498
     - delay 4,387, transition 1,491
     - -0.2 %, -0.5 %
   * - ss, fall, 0.76 ns, 6 pF
     - delay 6,816, transition 2,123
     - delay 6,741, transition 2,100
     - -1.1 %, -1.1 %
   * - ss, fall, 0.385 ns, 4.1725 pF
     - delay 6,293, transition 1,886
     - delay 6,257, transition 1,876
     - -0.6 %, -0.5 %
   * - ss, rise, 0.01 ns, 0.38 pF
     - delay 4,530, transition 1,802
     - delay 4,531, transition 1,801
     - +0.0 %, -0.1 %
   * - ss, rise, 1.13 ns, 12.23 pF
     - delay 7,179, transition 2,558
     - delay 7,148, transition 2,549
     - -0.4 %, -0.4 %

The ``signoff`` values are those of the run above, and the ``vt.sp`` values
those of the ``outpad`` runs of the reports. The two decks agree to 1.1 %
but for the transition of the fast fall into the lightest load at tt,
which differs by 2.8 %, as it did with straight ramps. The training runs
use ``vt.sp``, so a table can lie up to about 3 % off ``signoff``'s own
simulation at such a point. There, ``signoff``'s item read 1,017 ps in the
table against 1,030 ps in its own run (-1.3 %).

I-V tables
----------

The four I-V tables of the push-pull mode come from DC sweeps of PAD in
``decks/iv.sp``. A voltage source on PAD follows the band's one grid of
table voltages through a sweep index and a PWL function of it, so that
every corner is simulated at exactly the same table voltages and no
column is ever resampled. The grid of the 3v3 band holds 100 voltages from
-3.63 V to 7.26 V, -VDDIO to 2 VDDIO at the band's highest VDDIO. It steps
10 mV from -1.10 V to -0.40 V, through the knees of both clamps: in probe
sweeps of the disabled pad at tt, 3.30 V, in 20 mV steps, the ground
clamp reached 0.2 mA at -0.40 V at 125 C and at -0.58 V at -40 C, and the
power clamp at -0.62 V and -0.64 V below its rail (``tclsh
doc/runs/ivsweep.tcl`` at commit c324d7a). The
[Pulldown] and [GND Clamp] voltages are V(PAD), and those of [Pullup] and
[POWER Clamp] are VDDIO - V(PAD) on the same grid, as IBIS wants them.

Each corner is two ngspice jobs, one for each table rail. Against VSSIO
the output drives low, and against VDDIO it drives high. In each job the
driving pad is swept up and then down from the grid's 0 V, and the
disabled pad the same way, because a sweep that starts deep in a clamp
converges slowly. Each sweep steps the index by a quarter of a grid
interval, a power of two, so that it lands exactly on every grid point,
and each point starts from the last. The collection keeps the points on
the grid and fails where one is missing or the index steps back. The
grounds of the pad return their current through a source of their own,
and so do the signal inputs held low together with the sources of OUT and
OE_N, so each sweep point gives the current into PAD and the currents
that the grounds, the supplies and the signal inputs return.

* [Pulldown] and [Pullup] are the driving pad's current less the disabled
  pad's at the same voltage, so that the clamps are not counted twice.
* [GND Clamp] is the disabled pad's current into PAD, from the sweep
  against VSSIO, where PAD is at or below VDDIO, and 0 above it.
* [POWER Clamp] is the disabled pad's current into PAD, from the sweep
  against VDDIO, where PAD is above VDDIO (table voltages below 0), and 0
  elsewhere.
* Currents are positive into the pin.

An IBIS simulator sums both clamp tables in every state of the buffer and
adds [Pullup] or [Pulldown] when it drives, and the clamp tables are
present whether or not the buffer drives (IBIS Version 5.0, section 6,
the notes of the keywords [Pulldown], [Pullup], [GND Clamp] and [POWER
Clamp], whose text came from BIRD82.2, read through the search tool). So
the sum of the two clamp tables must be the disabled pad's current into
PAD, and nothing else. The split follows the sweep ranges that the IBIS
Quality Specification asks of the two tables (IQ 3.0, checks 5.3.4 and
5.3.5), which put PAD from -VDDIO to VDDIO in [GND Clamp] and from VDDIO
to 2 VDDIO in [POWER Clamp]. Each table holds the current of its own side
of VDDIO, so the two never count one current twice.

The rails' currents are not the pad's currents. The input receiver draws
current from VDDIO and VCCD to the grounds while PAD lies between its
thresholds (0.80 mA at PAD = 1.4 V at p = 0, 2.97 V, 1.775 V, 42.5 C),
and a few nanoamperes flow from the supplies to the grounds at every PAD
voltage (3.8 nA at PAD = 0.2 V at that corner, against 0.08 nA into PAD,
in the collections of the training runs before and after commit
0b32668). That current never flows through PAD, so no IBIS I-V table
holds it. The split by returning rail of the earlier collection put it into
[GND Clamp] with one sign and into [POWER Clamp] with the other (0.84 mA
in [GND Clamp] at PAD = 1.4 V at the second held-out triple's typical
point, in the collection of commit 3c2a256), where it moved with the
receiver's threshold and its hysteresis.

The collection checks the sum at every corner swept against both rails,
as a simulator reads the tables. Each row of a table on its own side of
VDDIO, plus the other table interpolated linearly at the same PAD
voltage, must equal the PAD current of the sweep that gave the row, to
the tables' bound (5 % of the current or 0.2 mA). The other side's rows
are judged in the other table, where the sweep has a point at that
voltage. A row whose voltage in the other table lies beyond that table's
grid is not judged (the 7.26 V row of [GND Clamp] at a VDDIO below
3.63 V). Tests ``iv-7.3`` to ``iv-7.6`` run the check on a synthetic pad
with VDDIO off the grid, with either table shifted by one row (13.3 and
20 times the bound), with one table holding both sides, and with a
missing or garbled list.

Judging the zero side of a table against the other sweep's voltage fails
where the simulator's interpolation between coarse rows misses. At the
second held-out triple's typical point (VDDIO 3.073 V) the sum at
PAD = 4.2 V read [POWER Clamp] between its rows at -1.2 V and -1.1 V and
missed PAD's current by 1.1 times the bound (41.7 mA against 39.5 mA).
At the other five held-out points the sum over every row stays within
0.21 of the bound, and on each table's own side within 0.001
(``tclsh doc/runs/clampsum.tcl`` at commit cb40c95). This is an error of the
written model between its rows, which the held-out bench does not see
because it compares rows only. It stands in
``signoff/pending`` (``ucpadmod:ibis:clamp_rows``).

The collection also fails where PAD is not at its grid voltage, where the
returned currents miss PAD's by more than the solver's tolerances allow, and
where ngspice took an operating point of the job from its transient
operating point. Each job solves the first sweep's first point once before
its start marker, and only that operating point may come from the
transient operating point. Each DC sweep solves its own first point afresh
from the junctions' initial voltages: in the runs of ``tclsh
doc/runs/ivconverge.tcl`` at p = 0, 3.30 V, 1.80 V, 0 C, that operating
point came from the transient operating point on the deck without
``gshunt`` and from gmin stepping on the deck with it, and the sweeps'
files were the same byte for byte. A transient operating point is the state at
the end of a short transient, which ngspice takes when gmin and source
stepping have failed. It is no DC solution, and its capacitors still
charge.

Each current is a sum of device currents, each converged to ``reltol`` of
itself plus ``abstol``, so the limit is ``reltol`` of the largest of the
five currents plus ``abstol`` for each of the netlist's 2,048 devices that
carry DC current (2.05 nA). The decks set ``gshunt`` to 1e-12 S, which puts
that conductance from every circuit equation to ground at every point (the
next subsection gives the reason). Its current returns to ground outside
every source, so the limit adds gshunt times the count of circuit
equations that the log gives (9,719 in every job of this deck), times the
larger of PAD's voltage and VDDIO, 35 nA at 3.63 V. The shunt on PAD's own
node carries a few pA at most into the sense source, so the tables hold
none of its current.

The earlier deck had no ``gshunt``, and the same shunt came and went with
ngspice's steppings. ngspice ends a source stepping that got past its first
step by setting the diagonal gmin of the matrix to gmin and leaves it there
until a gmin stepping resets it to 0 (function ``gillespie_src`` of
ngspice's operating-point code, read in the ngspice repository at commit
6c48657). With ``gshunt`` set, both steppings end with the diagonal at
gshunt, and only the solution that a source stepping finds itself lacks it,
because ngspice steps the sources with the diagonal at 0. A divider of two
1e12 ohm resistors shows both in ngspice 45 (test ``iv-6.10``): without
``gshunt``, an operating point after a source stepping finds 1e-12 S from
the middle node to ground and one after a gmin stepping none, and with it,
both find 1e-12 S and the source stepping's own solution none. ngspice
prints the index of a point after solving it, and of some points only, so
the point that a source stepping solved lies after the last index printed
before its note and at or before the first printed after it. Every point of
that span is allowed no shunt, so that no point is allowed a shunt that it
may lack (tests ``iv-6.8``, ``iv-6.11`` and ``iv-6.13``). The sweeps are the
first four analyses of more than one data row after the start, in the
deck's order, and a log without a count of equations fails (test
``iv-6.9``).

The limit was a tenth of the entry's bound before. It had been loosened to
that after the first training run of the earlier deck, in which the rails
returned 2.8 uA less than PAD took with the pad disabled at 1.17 V, at
p = +1, 2.97 V, 1.60 V, -40 C. That job, run again with every signal input
on a sense source (``tclsh doc/runs/rails.tcl`` at commit 4f6ec52),
stepped gmin at 259 points and took no transient operating point. No point
of its disabled sweep from VDDIO down missed by more than 10 nA, and at
1.17 V it found the receiver in the other state (0.429 mA from the
supplies, against 0.163 mA in the committed data), so the 2.8 uA point
did not repeat. At the operating points of the table in the next section,
the signal inputs took no current wherever gmin stepping converged, and
the rails missed by 92 pA at most. Where an operating point ended at the
transient operating point, the rails missed by 0.2 uA to 1 uA, and the
signal inputs (OE_N, OUT, DM, SLOW and INP_DIS) took that current to
within 14 nA, returning it to ground outside the rails' sources. At a
converged point no tie source or supply carries a DC current that the
rails' sum lacks. The sum takes in the signal inputs' source all the
same, which carries nothing at such points, and leftover gmin enters the
limit, as above, not the sum. The missing current is the charge of an
unsettled state, and a point that could hold one is refused.

The receiver has about 0.6 V of hysteresis. At the check corner
(tt, 3.63 V, 1.95 V, -40 C) a slow ramp of the disabled pad switches IN at
1.978 V going up and 1.361 V going down, and at 1.8 V the receiver draws
2.23 mA on the rising branch and 0.17 mA in the other state (``tclsh
doc/runs/ivdeck.tcl`` at commit 8e5c5e7). The sweeps therefore run with
the input buffer disabled (INP_DIS high), and only the slow ramp and the
AC runs have it enabled, as the mode is characterised. With the buffer
enabled, the DC continuation cannot step across the end of the
receiver's hysteresis branch at some corners, as the next subsection
shows. The collection checks that the buffer stayed disabled: IN must lie
below half of VCCD at every point of all four sweeps, PAD at 7.26 V
included (tests ``iv-3.6`` to ``iv-3.9`` and ``iv-6.3``). PAD's own
current hardly depends on the buffer, which the same subsection measures.

Vinh and Vinl are the PAD voltages at which IN passes half of VCCD on a
slow ramp of the disabled pad in the job against VSSIO, from 0 V up to
2.7 V at 0.18 V/us and back, with a largest time step of 20 ns. The ramp
moves the index through the grid points at that slew, so that PAD is
linear in time. At the check corner a ramp twice as slow moved the
thresholds by 0.2 mV and 0.4 mV (same run). On the 20 training corners
the ramp gives Vinh from 1.701 V to 2.022 V and Vinl from 1.159 V to
1.382 V. The DC sweeps of the earlier deck had put Vinh up to 0.643 V
lower, and Vinl within 0.033 V of the ramp's (``tclsh
doc/runs/thresholds.tcl`` on the training data of commit f549021 against
those of commit 349a3c9).

Each job also checks one point of its driving sweep, at 3.0 V on the
grid, against a second solution at the same PAD voltage (1 uA and 0.1 %),
and takes PAD's capacitance at its rail from 100 MHz AC runs with the
driver off and then on, with the input buffer enabled. The second solution
is Newton's iteration from the far end of the sweep down, 6.63 V away. An
``op`` analysis from the junctions' initial voltages, which the earlier
deck used at 1.0 V, needs the transient operating point at the cold
corners once the buffer is disabled. Between the receiver's thresholds
the pad with its buffer disabled also has two DC states, whose driving
currents differ by 0.105 mA at 1.0 V at p = 0, 3.30 V, 1.80 V, 0 C
(67.512 mA on the sweep and 67.407 mA from an ``op`` analysis or from the
far end, which is the current with the buffer enabled), in the collection
of ``tclsh doc/runs/ivsets.tcl failing`` on the deck of commit af71e80
with its check point still at 1.0 V, as it was before that commit moved
it, which failed on that difference. At 3.0 V, beyond
every threshold against either rail, both states give the same current.

Sweeps at every corner
~~~~~~~~~~~~~~~~~~~~~~

On the deck of commit e526a6e, whose sweeps ran with the input buffer
enabled and without ``gshunt``, the jobs at three corners took points from
the transient operating point after their start. The deck of that commit
was run again at those corners with the project's deck writer from a
scratch script before any change, and it failed as reported:

.. list-table::
   :header-rows: 1

   * - Corner
     - Job and sweep
     - Cause
   * - p = 0, 3.30 V, 1.80 V, 0 C and 5 C
     - against VDDIO, the disabled sweep (and at 5 C the driving sweep
       too), as PAD falls through about 1.4 V
     - PAD passes Vinl, where the receiver's upper branch ends. The DC
       continuation from the last point on that branch finds no solution
       near it, and Newton's iteration, both gmin steppings and source
       stepping fail.
   * - p = +0.5, 3.63 V, 1.95 V, 2 C
     - against VSSIO, the driving sweep below -0.5 V
     - It passed once the input buffer was disabled, and was not
       traced further.
   * - p = +0.5, 3.63 V, 1.95 V, 2 C
     - against VDDIO, the driving sweep from its first point, and the
       disabled sweep near index 94.5
     - A net of the output driver's bias stack (``li_4745_6400#`` and
       ``li_7636_6398#``, joined by three metal shorts of 6.5 mohm to the
       24 PMOS of the stack, X434 to X566) has VDDIO on every side while
       the pad drives high, so that only junction gmin and leakage tie it.
       Its matrix entries are about 154 S against 24 pS that fix its
       voltage, and Newton's iteration from a converged point never meets
       its test there. Gmin stepping converged at every point until index
       82, where the point came from the transient operating point.

The receiver's branch end is no fault of the continuation. The deck now
sweeps with the input buffer disabled, which leaves the receiver nothing to
switch, and that alone made the jobs at 0 C and 5 C and the job against
VSSIO at 2 C converge. The bias net needs a conductance that ties it. A
conductance of ``gshunt`` = 1e-12 S from every equation to ground made both
jobs at 2 C converge with no transient operating point, and at 0 C it left
every output file of both jobs the same to the last byte, because there the
starting operating point's source stepping had left the same conductance on
the diagonal by chance (``tclsh doc/runs/ivconverge.tcl``, which also
names the net and the devices). The other changes tried on the job against
VDDIO at 2 C, each alone, all still took the transient operating point:
``itl2`` of 200 and 1000, ``itl1`` of 1000, ``noopiter``, ``method=gear``,
``pivrel`` of 0.5, ``srcsteps=0``, ``gminsteps=0`` for the whole deck and
for the start only, a transient of 1 us as the start, the driving sweep
down run first, sub-steps of 1/16 of a grid interval, a transient-only
start by ``optran 0 0 0``, and a tie of 1 pS from the net to VDDIO.
``rshunt`` of 1e12 ohm and a tie of 1 pS from the net to ground also
converged, but they moved the entries at 0 C by up to 0.04 and 0.016 of
the bound, and the tie names a net of one extraction.

With the buffer disabled, PAD's current hardly changes. The I-V training
data of all 30 corners of commit af71e80, on the deck with the buffer
disabled and without ``gshunt``, against those of commit e526a6e, on the
deck with it enabled (``tclsh doc/runs/inpdis.tcl e526a6e``, 13,080
entries):

.. list-table::
   :header-rows: 1

   * - Entry
     - Largest change
     - Where
   * - [Pulldown], of the driving pad's bound
     - 0.047
     - p = +1, 2.97 V, 1.60 V, -40 C, at 0.8 V (62.25 mA and 62.40 mA)
   * - [Pullup], of the driving pad's bound
     - 0.058
     - p = -1, 3.63 V, 1.95 V, 42.5 C, at -1.2 V (22.68 mA and 23.04 mA)
   * - [Pullup], of its own bound
     - 0.32
     - the same row
   * - [GND Clamp]
     - 0.040
     - p = -1, 3.63 V, 1.95 V, 1.25 C, at -0.74 V
   * - [POWER Clamp]
     - 0.021
     - p = -1, 3.63 V, 1.95 V, 42.5 C, at -0.95 V
   * - AC capacitance, driving high
     - 1.13 %
     - p = -1, 2.97 V, 1.60 V, 125 C
   * - Vinl
     - 0.29 %
     - p = +1, 2.97 V, 1.60 V, 125 C

Every change of PAD's own current stays within a tenth of its bound. The
[Pullup] row at -1.2 V is the driving pad's 126 mA less the disabled pad's
104 mA, each converged to ``reltol`` (0.3 %), so its own change of 0.32 of
its bound is of the order of that tolerance, and the rows on either side
did not move. The disabled sweeps gave the same currents to the last
printed digit at 0 C, because the receiver's current flows from the
supplies to the grounds and not through PAD. In the driving sweep against
VSSIO at 0 C the enabled receiver takes 0.104 mA from VDDIO at 1.0 V, and
PAD's current was 0.105 mA lower with it than without. The AC runs and the
ramp keep the buffer enabled, because at PAD = 0 V the disabled buffer
lowers PAD's capacitance by 21 fF (1.1 %) at p = 0, 3.30 V, 1.80 V, 0 C.
These three figures come from the deck of commit e526a6e run at that
corner from a scratch script, once as it was and once with INP_DIS high
in every analysis but the ramp.
They now run after the sweeps, and their operating points start from
another state, which moved the AC capacitances and the thresholds by the
figures above.

On the present deck, both jobs of each of the three corners collect with
no transient operating point after their start (``tclsh
doc/runs/ivsets.tcl failing``, 6 jobs, 12.9 core-minutes on 2 workers of a
loaded machine), and tests ``ivcorners-1.1`` to ``ivcorners-1.3`` run them
in CI. Twelve further corners from -10 C to 15 C, each pair of temperatures
at opposite corners of the supply box and the process coordinate from -1 to
+1, were run on the same deck (``tclsh doc/runs/ivsets.tcl cold``, 24 jobs,
46.2 core-minutes on 2 workers). Every job collects. The steppings count
every dynamic gmin stepping in the log, the starting operating point's
included:

.. list-table::
   :header-rows: 1

   * - Process
     - VDDIO (V)
     - VCCD (V)
     - T (C)
     - Dynamic gmin steppings, against VSSIO and VDDIO
     - Transient operating points after the start
   * - -1.0
     - 2.97
     - 1.600
     - -10
     - 0 and 0
     - 0
   * - +1.0
     - 3.63
     - 1.950
     - -7.7
     - 1 and 1
     - 0
   * - -0.5
     - 3.63
     - 1.600
     - -5.5
     - 1 and 0
     - 0
   * - +0.5
     - 2.97
     - 1.950
     - -3.2
     - 0 and 0
     - 0
   * - +0.0
     - 3.30
     - 1.775
     - -0.9
     - 1 and 1
     - 0
   * - -1.0
     - 3.63
     - 1.950
     - 1.4
     - 0 and 0
     - 0
   * - +1.0
     - 2.97
     - 1.600
     - 3.6
     - 0 and 0
     - 0
   * - -0.5
     - 2.97
     - 1.950
     - 5.9
     - 0 and 0
     - 0
   * - +0.5
     - 3.63
     - 1.600
     - 8.2
     - 0 and 0
     - 0
   * - +0.0
     - 3.30
     - 1.775
     - 10.5
     - 10 and 0
     - 0
   * - -1.0
     - 3.63
     - 1.600
     - 12.7
     - 0 and 0
     - 0
   * - +1.0
     - 2.97
     - 1.950
     - 15
     - 0 and 0
     - 0

The compatibility mode
~~~~~~~~~~~~~~~~~~~~~~

ngspice reads the kit's models in a compatibility mode. In the HSPICE
mode (``set ngbehavior=hsa``), which the kit's own ``.spiceinit`` sets and
``signoff`` writes too, ngspice keeps of each transistor's binned model
cards only the one whose half-open ranges, min <= L < max and
min <= W < max, hold the transistor. Without a mode it keeps every card and
takes one whose closed ranges hold it, which for a transistor on a bin
edge can be a neighbouring bin. The pad's transistors mostly sit on bin
edges: in an operating point at p = -1, 3.30 V, 1.80 V, 125 C, 1,536 of
the 1,802 model cards of the pad's instances differed between the two,
and the run without a mode took 163 s against 26 s, for the cards it
keeps. Its pull-up transistor X1834 (W = 1 um, L = 0.6 um) took the card
of L from 0.5 um to 0.6 um and W from 0.75 um to 1 um, whose ``saref`` is
1.81 um, where the HSPICE mode took the card of L from 0.6 um to 0.8 um
and W from 1 um to 3 um. The Spectre mode (``set ngbehavior=spe``) keeps
the same cards as the HSPICE mode: every
model card, every instance listing and every node voltage of that
operating point was equal to the last digit (``tclsh
doc/runs/ngbehavior.tcl`` at commit 06ed807).

The HSPICE mode also changes the DC sweep. Without it, and in the
Spectre mode, each sweep point starts Newton's iteration from the last
point's solution and falls back on a full operating point only where that
fails. In the HSPICE mode every sweep point is a full operating point from
scratch: Newton's iteration from the junctions' initial voltages, then
dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point, each tried where the one before failed. At the
cold corners the direct iteration fails at most points, so the earlier
deck stepped gmin 259 times in the job against VSSIO at the check corner
and took 2,931 s, against 307 s for the same deck in the Spectre mode
(``tclsh doc/runs/ivdeck.tcl`` at commit 8e5c5e7). A point solved from
scratch keeps nothing of the last one, so the receiver landed in either
state between its thresholds: at the check corner the HSPICE mode's sweep
had IN high at 1.8 V going up, where the slow ramp has it low.

No option was found that lets the HSPICE mode's operating points converge
by the direct iteration. The table gives the operating points at two such
points with every signal input on a sense source, in each mode and with
the options tried (``tclsh doc/runs/ngbehavior.tcl`` at commit 06ed807).
The rails point is the disabled pad at 1.17 V at p = +1, 2.97 V, 1.60 V,
-40 C with OUT high, and the check point the disabled pad at 1.8 V at the
check corner.

.. list-table::
   :header-rows: 1

   * - Point
     - Mode and option
     - Ended by
     - Rails miss
     - Signal inputs take
   * - rails
     - HSPICE, Spectre
     - true gmin stepping
     - -92 pA
     - 0
   * - rails
     - HSPICE, ``itl1 = 1000``
     - dynamic gmin stepping
     - -92 pA
     - 0
   * - rails
     - HSPICE, ``gminsteps = 1``
     - true gmin stepping
     - -92 pA
     - 0
   * - rails
     - HSPICE, ``gminsteps = 0`` (source stepping first)
     - transient operating point
     - 0.515 uA
     - 0.503 uA
   * - rails
     - none
     - transient operating point
     - 0.960 uA
     - 0.949 uA
   * - check
     - HSPICE, Spectre, none, ``itl1 = 1000``, ``gminsteps = 1``
     - dynamic gmin stepping
     - -0.42 nA to 0.28 nA
     - 0
   * - check
     - HSPICE, ``gminsteps = 0``
     - transient operating point
     - -0.228 uA
     - -0.242 uA

Where an operating point ends at the transient operating point, the rails
miss about what the signal inputs take.

The I-V decks therefore run in the Spectre mode, and every other deck
keeps the HSPICE mode, which ``signoff``'s own decks use. An OUT to PAD
transient into 0.01 pF at p = -1 and +1, each at -40 C and 125 C, gave the
same delays and transitions in the Spectre mode as in the HSPICE mode,
equal in every written digit, and moved them by up to 0.72 % without a
mode (the fall transition at p = -1, 2.97 V, 1.95 V, -40 C). Without a
mode, the I-V deck of that commit moved the entries at the same corners,
against the committed training data of the Spectre mode, by up to 0.99 of
the bound in [Pullup] (at 7.26 V at p = +1, 2.97 V, 1.60 V, -40 C), 0.095
in [Pulldown], 0.084 in [GND Clamp] and 0.023 in [POWER Clamp] (same run).
The kit's models therefore need one of the two modes, for the transients
and the tables alike.

The candidates were measured side by side on the cold job (the check
corner against VSSIO) and on a hot one (p = +1, 3.63 V, 1.95 V, 125 C,
against VSSIO), each the deck of commit 349a3c9 with one change, seven
runs at a time on 8 cores (``tclsh doc/runs/ivdeck.tcl`` at commit
8e5c5e7, measured again by ``-reuse`` at commit d2c7155). The entries that
do not depend on the receiver are the pin
currents at every grid point and the ground current outside the ramp's
thresholds with 50 mV to spare, each compared with the present deck's in
tenths of its bound. Inside the thresholds the ground current is compared
with the slow ramp's on its rising branch, away from the ramp's Vinh by
more than 10 mV.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Cold job
     - Hot job
     - Largest change of an entry that does not depend on the receiver
     - Ground current inside the thresholds against the ramp's rising branch
   * - HSPICE mode (present deck)
     - 2,931 s, 259 gmin steppings
     - 537 s, 3
     - reference
     - 10.3 and 7.3 times the bound (IN high at 1.8 V)
   * - no mode
     - 441 s, 10
     - 281 s, 0
     - 0.043 of its bound
     - 0.20 and 0.02 of the bound
   * - Spectre mode
     - 307 s, 11
     - 137 s, 0
     - 0.043 of its bound
     - 0.20 and 0.001 of the bound
   * - Spectre mode, quarter steps (taken)
     - 314 s, 8
     - 171 s, 0
     - 0.031 of its bound
     - 0.20 and 0.008 of the bound
   * - quasi-static transient of PAD at 1 V/us, HSPICE mode
     - 1,094 s, 59
     - 483 s, 3
     - 1.25 of its bound (ground current at the hot corner)
     - 0.19 and 0.003 of the bound

The quarter steps cost 2 % at the cold corner and made fewer points fall
back on an operating point from scratch (8 against 11). In the
transient the pin current carried PAD's displacement current, up to 0.099
and 0.116 of the bound at the cold and the hot corner, and the ground
current at the hot corner moved by 1.25 times the bound outside the
thresholds. The worst point inside the thresholds at the cold corner is
2.0 V, 22 mV above the ramp's Vinh, where every DC candidate differs from
the ramp by 0.2 of the bound.

The I-V sweeps of the 20 training corners were simulated again on the new
deck by ``bin/ucpadmod train -kinds iv -commit -workers 8`` at commit
f744c9d, on an otherwise idle machine. The 40 jobs took 1,141 s on 8
workers, 140 core-minutes, against 542 core-minutes of the earlier deck
on loaded cores. One job took 99 s to 346 s, the jobs against VSSIO 268 s
on average with their ramp and those against VDDIO 171 s. No operating
point came from the transient operating point, not even a starting state,
every point passed the rails' limit, and every disabled sweep stayed on
the receiver's branch.

The ``reltol`` of the decks was chosen on the HSPICE mode's sweeps.
``doc/runs/ivsweep.tcl`` (at commit c324d7a) ran the two jobs of tt,
3.30 V, 1.80 V, 25 C on the band's grid at three values of ``reltol``, ten
runs sharing 8 cores. Iterations are counted over the 404 points of the
four sweeps, with their operating points.

.. list-table::
   :header-rows: 1

   * - ``reltol``
     - Job against VSSIO
     - Job against VDDIO
     - Largest change of an entry
   * - 1e-3 (default)
     - 648 s, 54.8 iterations a point
     - 1,077 s, 102.6 iterations a point
     - reference
   * - 3e-3
     - 545 s, 43.3 iterations a point
     - 486 s, 36.1 iterations a point
     - below 0.001 of a tenth of its bound
   * - 1e-2
     - 492 s, 38.5 iterations a point
     - 448 s, 33.8 iterations a point
     - below 0.001 of a tenth of its bound

The decks run at ``reltol = 3e-3``.

Entries inside the rails at every corner of the band (0 V to the band's
lowest VDDIO on the grid) are fitted on the current itself. Entries
outside, where junctions carry the current, are fitted as
ln(max(s I, 0) + 1 uA) with the region's fixed sign s against 1/T in
kelvin, and a training current against that sign by more than 0.1 mA is
an error. The leave-one-out errors of the driver tables' surfaces, as
ratios to the bound of 5 % of the current or 0.2 mA, are 0.22 for
[Pulldown] and 0.39 for [Pullup] (``tclsh doc/runs/ivloo.tcl`` on the
training data of commit 0b32668). The clamp tables outside the rails are
fitted as the next section describes.

Clamp tables
------------

Outside the rails (table voltages below 0, PAD below VSSIO for [GND
Clamp] and above VDDIO for [POWER Clamp]) each corner's clamp table is
turned into PAD's depth past the rail at fixed currents. The levels start
at 10 uA and step by 0.05 in ln(I) up to the smallest current that any
corner reaches at the table's deepest row, 198 levels on the committed
data. A corner's depth at a level is interpolated in ln(I) between the two
rows that the level falls between, scanning from the deep end. Each
level's depth is fitted over the corners by least squares on 17 fixed
terms: the full quadratic in the four coordinates, with 1/T in kelvin as
the temperature coordinate, and the third and fourth powers of 1/T. A
prediction inverts the predicted depths back to the grid's rows, linearly
in ln(I), and a row whose depth lies outside the predicted levels keeps
the prediction of its own log-form entry. The fit fails where the corners
hold fewer than five temperatures, where a corner holds only part of a
table, where a corner's current falls with depth above 10 uA, or where it
never falls through a level. A prediction fails where its depths do not
rise with the current (test ``ivfit-7.7``).

The quartic in 1/T needs five temperatures, and the training design has
three. The I-V design adds corners between the training temperatures, at
each of its levels half of the corners of the process and supply box and
the box's centre. Its first 10 corners, at 1.25 C and 83.75 C, the quarter
points of the temperature range, were added for the clamp tables, and only
their clamp tables were kept. The I-V design now holds 25 corners at five
levels (-19.375 C, 1.25 C, 21.875 C, 63.125 C and 83.75 C), and every I-V
table of its runs is kept, so every I-V table is fitted on 45 corners at
eight temperatures (``doc/reports/training_design.md``, and the section
Temperature in the I-V surfaces below gives how the levels were chosen).

The candidates were chosen by leave-one-out over each candidate's own
corners, refitting the table without each corner in turn, and then by
both held-out triples at every point (``tclsh doc/runs/clamps.tcl``,
``doc/reports/clamp_candidates.md``):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Cost beyond the 20 training corners
     - [GND Clamp]: leave-one-out, triple 1, triple 2
     - [POWER Clamp]: leave-one-out, triple 1, triple 2
   * - log form, 20 corners (before)
     - none
     - 4.77, 4.64, 9.71
     - 1.58, 2.94, 4.83
   * - fixed currents, quadratic in 1/T, 20 corners
     - none
     - 2.35, 1.65, 2.55
     - 2.14, 1.58, 2.92
   * - log form, 30 corners
     - 54.1 core-minutes
     - 7.39, 4.07, 4.99
     - 5.91, 2.91, 4.62
   * - fixed currents, quadratic in 1/T, 30 corners
     - 54.1 core-minutes
     - 4.08, 1.48, 1.88
     - 4.06, 1.53, 2.10
   * - fixed currents, quartic in 1/T, 30 corners (taken)
     - 54.1 core-minutes
     - 1.95, 0.24, 0.55
     - 1.36, 0.35, 0.42

The fixed currents halve the log form's errors on the same corners,
because a knee whose current at one voltage changes by decades across the
corners moves by tens of millivolts at one current. More temperatures do
not help a quadratic in temperature, and they make the log form worse,
because the knee does not move as a quadratic in T or 1/T does. Only the
quartic, which five temperatures allow, meets the bound at every held-out
point. It was taken for that, and its leave-one-out errors stay above the
goal of half the bound, which stands in ``signoff/pending``
(``ucpadmod:method:adaptive_design``). The held-out triples chose among
the candidates, so they are no longer an unseen test of the one taken.
A junction law fitted per corner was not tried, because the knees hold
more than one mechanism, as the probe below shows.

PAD's depth at fixed currents along the axes through tt, 3.30 V, 1.775 V
(``tclsh doc/runs/clampaxes.tcl`` at commit 0b32668) moves by a few
millivolts and smoothly along the process coordinate, but along the
temperature axis it bends most at the cold end:

.. list-table::
   :header-rows: 1

   * - Process
     - T (C)
     - [GND Clamp] at 1 mA
     - at 3 mA
     - at 30 mA
     - [POWER Clamp] at 1 mA
     - at 3 mA
     - at 30 mA
   * - -1
     - 42.5
     - 0.6094
     - 0.6504
     - 0.7465
     - 0.8637
     - 0.9242
     - 1.0590
   * - -0.5
     - 42.5
     - 0.6050
     - 0.6480
     - 0.7459
     - 0.8595
     - 0.9226
     - 1.0587
   * - 0
     - 42.5
     - 0.5995
     - 0.6450
     - 0.7453
     - 0.8540
     - 0.9205
     - 1.0584
   * - 0.5
     - 42.5
     - 0.5928
     - 0.6413
     - 0.7446
     - 0.8468
     - 0.9180
     - 1.0579
   * - 1
     - 42.5
     - 0.5847
     - 0.6370
     - 0.7437
     - 0.8370
     - 0.9148
     - 1.0574
   * - 0
     - -40
     - 0.6679
     - 0.7402
     - 0.8673
     - 0.7069
     - 0.8354
     - 1.1526
   * - 0
     - 1.25
     - 0.6452
     - 0.7022
     - 0.8071
     - 0.8079
     - 0.9245
     - 1.1088
   * - 0
     - 83.75
     - 0.5344
     - 0.5782
     - 0.6819
     - 0.7928
     - 0.8593
     - 1.0006
   * - 0
     - 125
     - 0.4602
     - 0.5064
     - 0.6168
     - 0.7084
     - 0.7811
     - 0.9352

Depths are in volts. Along the temperature axis the depth of [GND Clamp]
at 3 mA falls by 38, 57, 67 and 72 mV from one temperature to the next,
and [POWER Clamp] lies less deep at -40 C than at 1.25 C at 1 mA and at
3 mA (0.835 V against 0.925 V at 3 mA) and deeper at 30 mA (1.153 V
against 1.109 V). Its current at -40 C rises early and slowly, which
suggests a second path that carries a few milliamperes before the
junction turns on.

The same run compares the clamp tables of the committed training data with
direct runs at corners that are not training corners: along both axes, at
the midpoints between the five temperatures at that supply, and at the
midpoint of the coldest interval at two opposite corners of the box.

.. list-table::
   :header-rows: 1

   * - Corner
     - [GND Clamp]
     - [POWER Clamp]
   * - p-1.00_v3.30_c1.775_t+42.5
     - 0.700 at -0.65 V
     - 0.657 at -0.96 V
   * - p-0.50_v3.30_c1.775_t+42.5
     - 0.407 at -0.65 V
     - 0.434 at -0.96 V
   * - p+0.00_v3.30_c1.775_t+42.5
     - 0.095 at -0.60 V
     - 0.178 at -1.4 V
   * - p+0.50_v3.30_c1.775_t+42.5
     - 0.429 at -0.65 V
     - 0.289 at -0.95 V
   * - p+1.00_v3.30_c1.775_t+42.5
     - 1.152 at -0.65 V
     - 0.782 at -0.96 V
   * - p+0.00_v3.30_c1.775_t-40.0
     - 0.495 at -0.78 V
     - 0.214 at -1.4 V
   * - p+0.00_v3.30_c1.775_t-19.4
     - 0.371 at -0.74 V
     - 1.261 at -0.72 V
   * - p+0.00_v3.30_c1.775_t+21.9
     - 0.157 at -1.2 V
     - 0.808 at -1.2 V
   * - p+0.00_v3.30_c1.775_t+63.1
     - 0.142 at -0.62 V
     - 0.547 at -1.2 V
   * - p+0.00_v3.30_c1.775_t+104.4
     - 0.173 at -0.55 V
     - 0.408 at -1.10 V
   * - p-1.00_v2.97_c1.600_t-19.4
     - 0.422 at -0.76 V
     - 1.312 at -0.72 V
   * - p+1.00_v3.63_c1.950_t-19.4
     - 0.406 at -0.73 V
     - 1.529 at -0.71 V

Ratios are to the bound, at the grid voltage given. The clamp tables miss
at the midpoint of the coldest interval, where [POWER Clamp] misses by 1.26
to 1.53 times at -0.71 V to -0.72 V, and at the process end p = +1 at
42.5 C, where [GND Clamp] misses by 1.15 times at -0.65 V. Neither held-out
triple has a point below 1.25 C other than at -40 C, so the held-out bench
does not see the first miss. The 30 jobs took 649 s on 8 workers,
76.1 core-minutes. These figures are those of the model of commit 0b32668,
before the I-V design had its levels at -19.375 C, 21.875 C and 63.125 C.
On the present deck and model the probes meet the bound (section
Temperature in the I-V surfaces).

Paths of the current above VDDIO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Above VDDIO the current into PAD takes two paths. The first is the
pull-up, whose 56 fingers (sky130_fd_pr__pfet_g5v0d10v5, W = 5 um,
L = 0.6 um) each have one diffusion at PAD in the VDDIO well. With the
driver off, their junctions at PAD and a weakly conducting channel carry
the current, and with the driver on, their channel carries it. The second path runs from
PAD through two poly resistors of the analog mux (res75only_small_0 and
res75only_small_13, 74 ohms each at -40 C) to four PMOS switches of
amux_switch_1v2b_1 (X788, X794, X803 and X805, W = 7 um, L = 0.5 um).
The current crosses their source and drain junctions into the VDDIO_Q
well and leaves the pad through VDDIO_Q. The extracted netlist gives both
terminals of these four transistors no area and no perimeter (ad, as, pd
and ps are 0), and the diffusion of their nets is given to other fingers
on the same nets (X774 has ad = 14.25 um2). For a junction without area
and perimeter BSIM4 takes a saturation current of 1e-14 A, which does not
depend on temperature, while junctions with the kit's current densities
scale them with temperature. In the netlist 155 transistors have at least
one such terminal and 72 have two. The four above carry all of the bare
junctions' current in the operating points below.

One such junction of X788 and the drawn drain of a pull-up finger (X587,
ad = 2.975 um2, pd = 6.19 um) were biased alone against a well at VDDIO.
At 0.75 V the current of the bare junction falls by 156 times from -40 C
to 42.5 C, and that of the drawn drain rises by 612 times:

.. list-table::
   :header-rows: 1

   * - T (C)
     - Bare junction at 0.75 V
     - Drawn drain at 0.75 V
     - Bare junction at 0.9 V
     - Drawn drain at 0.9 V
   * - -40
     - 0.936 mA
     - 0.347 nA
     - 2.86 mA
     - 82.5 nA
   * - 1.25
     - 0.104 mA
     - 12.6 nA
     - 1.23 mA
     - 1.31 uA
   * - 42.5
     - 6.01 uA
     - 212 nA
     - 0.234 mA
     - 11.8 uA

Operating points of the whole pad at tt, 3.30 V, 1.775 V, with PAD held
above VDDIO and OUT high, split the current among the paths. Each supply
port returns its current through a sense source of its own, and the
devices' terminal currents at PAD add up to the current of PAD's sense
source within 0.0001 %:

.. list-table::
   :header-rows: 1

   * - T (C)
     - PAD - VDDIO (V)
     - Driver
     - I(PAD) (mA)
     - Pull-up channel
     - Pull-up junctions
     - Bare junctions
     - Other paths
     - Out through VDDIO_Q (mA)
   * - -40
     - 0.6
     - off
     - 0.108
     - 0.25 %
     - 0.0 %
     - 98.9 %
     - 0.8 %
     - 0.107
   * - -40
     - 0.6
     - on
     - 23.0
     - 94.3 %
     - 0.0 %
     - 0.5 %
     - 5.2 %
     - 0.107
   * - -40
     - 0.9
     - off
     - 4.19
     - 3.0 %
     - 0.1 %
     - 93.8 %
     - 3.1 %
     - 3.99
   * - -40
     - 0.9
     - on
     - 41.9
     - 86.1 %
     - 0.0 %
     - 9.4 %
     - 4.5 %
     - 3.99
   * - 42.5
     - 0.6
     - off
     - 0.026
     - 30.1 %
     - 1.0 %
     - 1.6 %
     - 67.3 %
     - 0.004
   * - 42.5
     - 0.6
     - on
     - 18.2
     - 94.0 %
     - 0.0 %
     - 0.0 %
     - 6.0 %
     - 0.004
   * - 42.5
     - 0.9
     - off
     - 2.10
     - 12.0 %
     - 40.1 %
     - 24.1 %
     - 23.9 %
     - 0.769
   * - 42.5
     - 0.9
     - on
     - 31.9
     - 90.5 %
     - 1.5 %
     - 1.6 %
     - 6.4 %
     - 0.769

The other paths run through the weak pull-up's resistor (com_res_weak)
and the mux's other resistors into channels and drawn junctions behind
them. At 1.25 C each of the four operating points reached its solution
only through ngspice's transient operating point, and none of them is
used. The junction runs above give the current of the bare junction at
that temperature. The 13 ngspice jobs took 162 s on 4 workers of a shared
machine, 10.6 core-minutes (``tclsh doc/runs/secondpath.tcl``).

With the driver off, the bare junctions carry 99 % of the current at -40 C
and 0.6 V and 94 % at 0.9 V. At 42.5 C they carry 2 % and 24 %, and at
0.9 V the pull-up junctions at PAD then carry 40 %, against 0.1 % at
-40 C. This explains why [POWER Clamp] lies less deep at -40 C than at
1.25 C at 1 mA and 3 mA. At those currents the bare junctions set the
depth, and a junction with a fixed saturation current needs less forward
voltage the colder it is. As the current rises, the drop in the two
resistors limits the second path. At 30 mA, which the operating points do
not reach, the pull-up junctions should then carry most of the
current, which agrees with the depth at that current rising toward the
cold end in the depths along the temperature axis (Clamp tables).

With the driver on, the channel of the pull-up carries 86 % to 94 % of the
current at both temperatures. Its current falls as the temperature rises
(36.0 mA at -40 C and 28.8 mA at 42.5 C at 0.9 V), as a channel in strong
inversion does. The current out through VDDIO_Q is the same with the
driver on as with it off to four digits. [Pullup] is the driving pad's
current less the disabled pad's, so it holds none of the second path. The
pull-up junctions at PAD are the one part of the clamp that does not
cancel. They carry less while the channel conducts, because the channel
current drops part of the voltage in the fingers' source and drain
resistance (0.48 mA against 0.84 mA at 42.5 C and 0.9 V). [Pullup] at
that point therefore holds -0.36 mA of junction current, 1.2 % of its
entry.

For the clamp tables, the depth of [POWER Clamp] at a fixed current along
the temperature axis follows the shallower of two depths that move in
opposite directions. The depth of the bare junctions rises with
temperature and that of the pull-up junctions falls. The knee therefore bends where the two
cross, between -40 C and 42.5 C at 1 mA to 3 mA, which agrees with the
misses of the clamp tables in the coldest interval. The bend comes from
the netlist's bare terminals and BSIM4's fixed saturation current, not
from a junction of the silicon. The tables must still follow it, because
every bench and ``signoff`` simulate this netlist, and that decides the
form: the depth at a fixed current is the shallower of two depths that
move in opposite directions with temperature, so no low polynomial in T
or 1/T follows it across the cold interval, and a level of the design
inside that interval (at -19.375 C) is needed. A netlist that gives each
such terminal its share of the diffusion of its net would leave the
pull-up junctions, whose depth falls smoothly with temperature. That
netlist was not tried, and it stands in ``signoff/pending``
(``ucpadmod:netlist:bare_junctions``). For the
driver tables beyond the rails, [Pullup] above VDDIO is the channel of
the pull-up, whose current falls smoothly with temperature, and it needs
no term for the second path.

Temperature in the I-V surfaces
-------------------------------

The forms in temperature and the I-V design's levels were chosen by
leave-one-out over each candidate's own corners, refitting the table
without each corner in turn, and by 15 probe corners, which are
development data: the process axis at tt, 3.30 V, 1.775 V, 42.5 C, the
temperature axis through tt at 3.30 V, 1.775 V, and the midpoint of the
coldest interval at two opposite corners of the box (``tclsh
doc/runs/ivsets.tcl probes``). A probe corner that a candidate trains on is
not counted for it. Every figure compares currents at the grid's rows, as
a ratio to the bound, and a prediction that fails (depths that cross)
counts as no prediction.

The candidates, on the training data of commit 50a693b, which hold every
I-V table of all 45 corners on the present deck (``tclsh
doc/runs/ivcandidates.tcl``, ``doc/reports/iv_candidates.md``). Each cell
gives the worst leave-one-out error, then the worst error at the probes
that the candidate does not train on. The I-V design's jobs run the whole
deck, so a candidate costs its corners' jobs whichever tables it keeps.
The 50 jobs of all 25 corners took 89.9 core-minutes (``bin/ucpadmod train
-kinds clamp`` on 6 workers of a loaded machine), about 3.6 core-minutes a
corner, and the costs of 10 and 15 corners are taken in proportion.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Corners of the I-V design, cost
     - [Pulldown]
     - [GND Clamp]
     - [Pullup]
     - [POWER Clamp]
   * - A: polynomial, driver tables on the 20 design corners only (before)
     - 10, 36 core-minutes
     - 0.49, 0.78
     - 1.94, 1.13
     - 0.56, 0.99
     - 1.36, 1.53
   * - B: polynomial, every table on 30 corners
     - 10, 36 core-minutes
     - 0.71, 0.61
     - 1.94, 1.13
     - 0.82, 0.71
     - 1.36, 1.53
   * - C: spline in T, every table on 30 corners
     - 10, 36 core-minutes
     - 1.46, 0.22
     - no prediction
     - 1.76, 0.24
     - no prediction
   * - D: polynomial, 35 corners with a level at -19.375 C
     - 15, 54 core-minutes
     - 0.69, 0.65
     - 1.69, 1.04
     - 0.84, 0.80
     - 1.48, 1.01
   * - E: spline in T, as D
     - 15, 54 core-minutes
     - 1.46, 0.17
     - no prediction
     - 1.76, 0.23
     - no prediction
   * - F: as D, with p cubed in the clamp depths
     - 15, 54 core-minutes
     - 0.69, 0.65
     - 1.69, 1.04
     - 0.84, 0.80
     - 1.48, 1.01
   * - G: as D, with p cubed and p squared times 1/T in the clamp depths
     - 15, 54 core-minutes
     - 0.69, 0.65
     - 1.65, 1.13
     - 0.84, 0.80
     - 1.48, 1.07
   * - H: polynomial, 45 corners with levels at -19.375 C, 21.875 C and
       63.125 C (taken)
     - 25, 89.9 core-minutes
     - 0.59, 0.48
     - 1.66, 0.96
     - 0.71, 0.58
     - 1.17, 0.88
   * - I: spline in T, as H
     - 25, 89.9 core-minutes
     - 1.44, 0.16
     - no prediction
     - 1.76, 0.23
     - no prediction

The spline candidates select each clamp level's terms by PRESS on its own,
and at some corners the predicted depths of two levels then cross, so the
table has two currents at one voltage and no prediction is made (test
``ivfit-7.7`` refuses it). Their driver tables also miss the bound at
leave-one-out, because every corner lies on a knot and the spline has
nothing to tie its terms between the supply axes. The cube of the process
coordinate changes nothing, because the training corners hold p at -1, 0
and +1 only, where p cubed is p. Candidate H is the only one that meets the bound at every probe corner
that it does not train on. Over the four tables its worst leave-one-out
error, 1.66, is within 0.01 of the lowest (candidate G's 1.65, which
misses at the probes), and its [POWER Clamp] leave-one-out error is the
lowest of all. Its worst probe errors lie at
p = +1, 3.30 V, 1.775 V, 42.5 C ([GND Clamp] 0.96 at -0.65 V, [POWER Clamp]
0.88 at -0.96 V). Its worst leave-one-out errors are 1.66 for [GND Clamp]
(-0.78 V, with p = -1, 3.63 V, 1.775 V, -40 C left out) and 1.17 for [POWER
Clamp] (-0.99 V, with p = -1, 3.63 V, 1.60 V, 21.875 C left out), above the
goal of half the bound, which stands in ``signoff/pending``
(``ucpadmod:method:adaptive_design``). Candidate D was taken first, before
the levels at 21.875 C and 63.125 C were added, and the first validation
draw judged it. Its misses there led to candidate H, as the next paragraphs
give.

The validation set was drawn before any fit, with the fixed seed that
``lib/ucpadmod/band.tcl`` states, once every candidate's levels were fixed:
12 corners over the whole box, the first 4 below 0 C, none within 5 K of
any candidate's level and none on the three-level grid (``tclsh
doc/runs/ivsets.tcl validation``). It judges the chosen model once, every
row of all four tables against a direct run (``tclsh
doc/runs/ivvalidation.tcl``), and it never chooses a candidate, a term or a
row.

The first draw (seed 7151, levels -40 C, -19.375 C, 1.25 C, 42.5 C,
83.75 C and 125 C) judged candidate D (``doc/reports/validation_7151.md``).
Its five corners below 0 C (-33.3 C to -29.7 C) were within 0.45 of the
bound in every table. [GND Clamp] missed at two corners between 1.25 C and
42.5 C: 1.327 times the bound at -0.69 V at p = -0.652, 3.527 V, 1.601 V,
26.7 C (4.294 mA written, 4.599 mA simulated), and 1.273 times at -0.70 V
at p = -0.497, 3.567 V, 1.601 V, 20.6 C. By hand, the first is
(4.599 - 4.294) / (0.05 x 4.599) = 0.305 / 0.230 = 1.33. The other tables'
worst rows were 0.63 ([Pulldown]), 0.80 ([Pullup]) and 0.88 ([POWER
Clamp]). Those misses led to the levels at 21.875 C and 63.125 C, so the
first draw took part in a choice, and it was replaced by a fresh draw with
a new seed over the levels of every candidate.

The fresh draw (seed 52219) keeps 5 K from every candidate's levels, the
two added ones included, and judged candidate H once (``tclsh
doc/runs/ivvalidation.tcl``, ``doc/reports/validation_52219.md``). Its 24
jobs took 32.8 core-minutes on 6 workers. Seven of its corners lie below
0 C, and every corner meets the bound in every table:

.. list-table::
   :header-rows: 1

   * - Corner
     - p, VDDIO (V), VCCD (V), T (C)
     - [Pulldown]
     - [GND Clamp]
     - [Pullup]
     - [POWER Clamp]
   * - 1
     - -0.860, 3.281, 1.615, -31.3
     - 0.155
     - 0.139
     - 0.237
     - 0.426
   * - 2
     - +0.284, 3.609, 1.807, -13.0
     - 0.469
     - 0.363
     - 0.581
     - 0.366
   * - 3
     - -0.314, 3.208, 1.760, -6.5
     - 0.438
     - 0.127
     - 0.579
     - 0.619
   * - 4
     - +0.869, 3.388, 1.908, -4.2
     - 0.512
     - 0.609
     - 0.602
     - 0.612
   * - 5
     - -0.936, 3.191, 1.780, 11.3
     - 0.317
     - 0.488
     - 0.366
     - 0.621
   * - 6
     - +0.583, 3.270, 1.809, 33.8
     - 0.201
     - 0.479
     - 0.236
     - 0.518
   * - 7
     - +0.994, 3.054, 1.918, 7.7
     - 0.309
     - 0.727
     - 0.348
     - 0.569
   * - 8
     - +0.382, 3.202, 1.671, 95.3
     - 0.338
     - 0.289
     - 0.549
     - 0.574
   * - 9
     - +0.331, 3.392, 1.726, 11.3
     - 0.346
     - 0.322
     - 0.364
     - 0.604
   * - 10
     - -0.047, 3.087, 1.930, -24.5
     - 0.248
     - 0.127
     - 0.372
     - 0.317
   * - 11
     - -0.793, 3.130, 1.889, -34.4
     - 0.085
     - 0.404
     - 0.105
     - 0.357
   * - 12
     - -0.128, 3.058, 1.945, -24.5
     - 0.234
     - 0.127
     - 0.360
     - 0.322

The worst row of [GND Clamp], at corner 7 at -0.70 V, is 4.348 mA written
against 4.196 mA simulated, and by hand (4.348 - 4.196) / (0.05 x 4.196) =
0.152 / 0.210 = 0.73, as the report gives.

The twelve convergence corners from -10 C to 15 C are unseen corners too,
and candidate H was judged there in the same way (``tclsh
doc/runs/ivvalidation.tcl set cold``, ``doc/reports/iv_cold_corners.md``).
Eleven meet the bound. At p = -1, 3.63 V, 1.60 V, 12.7 C [GND Clamp] misses
by 1.178 times at -0.71 V (4.006 mA written, 4.257 mA simulated), in the
same region of the box as the first draw's misses (low p, high VDDIO, VCCD
at 1.60 V, 12 C to 27 C). The model is therefore not written between the
training temperatures 1.25 C and 21.875 C that hold it: ``bin/ucpadmod
ibis`` refuses a request with a typ, min or max corner strictly between
them, naming the pending row ``ucpadmod:ibis:iv_cool`` (tests ``band-8.1``,
``models-7.3`` to ``models-7.7``). A corner at 1.25 C or at 21.875 C is
written. The other sets of direct runs, the three corners that had failed,
the probes and the held-out triples, meet the bound everywhere under
candidate H. The held-out triples lie where the model is written, because
their draw refuses every point inside a refused interval.


IBIS files and the held-out bench
---------------------------------

``bin/ucpadmod ibis -request FILE`` predicts every entry at the request's
three corners and writes one IBIS 5.0 file. The corner with the larger
predicted OUT to PAD delay (the mean of rise and fall into the first load
of the Liberty grid, at its fastest transition) goes to the min column and
the other to max, whichever order the request gives them in, and the
command and the file's [Notes] say when they were reordered. C_comp is
PAD's capacitance with the driver off, from the charge over a 0 V to
VDDIO swing, and is written with the smallest of the three corners in min
and the largest in max, while typ keeps the typical corner's own. The
AC capacitances with the driver on and off at both rails are given in
[Notes] for each column, so that C_comp is checked with the pad as input
and as output. A package value that the request gives alone is written
in typ with NA in min and max. The timing test load is the first default
fixture, 50 ohm to VSSIO, measured at half of the typical VDDIO.

Every file is read back by the project's own reader, checked against the
IBIS Quality checks that its keywords fall under, and read by PyIBIS-AMI's
parser, and the command fails, writing nothing, where a check finds
something or the two readers disagree on a number. PyIBIS-AMI refuses an
I/O model without [Ramp], which IBIS requires and which comes with the V-t
waveforms, so it reads a copy of the file with a stand-in [Ramp] that the
own reader reads as well.

The held-out list of the 3v3 band holds two triples of weak, typical and
strong points, drawn with the fixed seed of ``lib/ucpadmod/band.tcl`` off
the training grid, every point more than 5 K from every training
temperature and outside every refused interval
(``doc/reports/heldout_points.md``). They were drawn again once candidate H
was chosen, because the earlier triples had chosen among the clamp
tables' candidates, and they judge the model and never choose it. The
first triple, which CI runs, has p = -0.5 at 98.3 C, 2.97 V and 1.60 V,
p = -0.17 at 74.9 C and mid supply, and p = +0.5 at -31.8 C, 3.63 V and
1.95 V, in the coldest interval between training temperatures. The second
is drawn over the whole box. The ``heldout`` bench simulates the points of
a triple directly with ``decks/iv.sp``, writes the triple as one IBIS
file, reads it back and compares every row of every column with the
direct run at the point that the file's [Notes] give that column. The
writer puts the point with the larger predicted OUT to PAD delay in min,
so a triple whose weak point is the faster one is reordered, and each
column is then judged at the point that it holds (tests ``models-8.1`` to
``models-8.4``, one of which judges a reordered file by the request's
roles and fails on a value, 10 times the bound). The error ratio is the
current error divided by 5 % of the direct current or 0.2 mA, whichever
is larger. CI runs the first triple and ``make models`` both.

The held-out errors of ``bin/ucpadmod heldout`` at commit 9bda41b, on the
training data of candidate H (``doc/reports/heldout_all.md``, and
``-triples 1`` and ``-triples 2`` alone for each triple's figures), in
ratios to the bound:

.. list-table::
   :header-rows: 1

   * - Table
     - Triple 1
     - Triple 2
     - Worst point
   * - [Pulldown]
     - 0.44
     - 0.44
     - triple 2, strong point (55.3 C), -0.65 V
   * - [Pullup]
     - 0.71
     - 0.52
     - triple 1, typical point (74.9 C), -0.92 V
   * - [GND Clamp]
     - 0.32
     - 0.37
     - triple 2, weak point (48.5 C), -0.64 V
   * - [POWER Clamp]
     - 0.58
     - 0.58
     - triple 1, weak point (98.3 C), -1.10 V

The first triple's file gives no finding. The second triple's file gives
28 findings of the quality checks, because its typical point is its
coldest and has its highest VDDIO, so its temperatures, its voltages and
at many rows its three columns' currents are not in the order that IQ
asks. The direct runs of the first triple took 12.0 core-minutes (290 s on
3 workers) and those of the second 6.4 core-minutes (210 s on 2 workers),
both on a loaded machine.
