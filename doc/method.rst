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
       with OUT held low and Gear integration
     - one capacitor on IN a job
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
PAD ramp (0.01 ns) and the lightest load on IN (0.01 pF). It was run at tt,
25 C, VDDIO 3.30 V and VCCD 1.80 V with the ``arcs.sp`` deck as it stood
before OUT was held low and Gear integration was set (trapezoidal
integration, PAD driven without the 1 ohm), changing only the largest time
step and ``reltol``.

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
     - 9,549
     - 1.28666
     - 90.23
     - 95.93
   * - 10 ps
     - 1e-3
     - 1,939
     - 1.28685
     - 90.58
     - 96.23
   * - 100 ps
     - 1e-3
     - 252
     - 1.30811
     - 110.20
     - 112.85
   * - 100 ps
     - 1e-4
     - 368
     - 1.28845
     - 91.19
     - 97.96

At ngspice's default tolerance a 100 ps step moves the IN transition by
20 ps against a 10 ps step, four times the 2 ps-floored bound of that
entry. The decks therefore run with ``reltol = 1e-4``, which keeps the
error near 2 ps against the 2 ps step for 46 % more time points.

This sample does not train PAD to IN. In its training runs, trapezoidal
integration at ``reltol = 1e-4`` made
the time step collapse on the flat stretch after a slow PAD ramp at some
corners (a few femtoseconds a step, 0.01 ns of progress a minute), and an
OUT pin left floating in the first version of the deck gave singular
matrices at the operating point. ``arcs.sp`` therefore holds OUT low and
integrates with Gear. With Gear, one PAD to IN run of a slow corner took
about 11 minutes of one core for each load on IN, and the runs of the
design's 20 corners did not finish in the time of the first training run.
The PAD to IN arc, the ``padin`` bench and its fault therefore stand in
``signoff/pending``.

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
corners were made on the kit's points alone, and in the middle of the cell
between 2.345 and 14.46 pF the rise transition of the table was 9 % above
the direct run at tt (1.733 ns against 1.588 ns at 0.385 ns and 8.40 pF,
an error ratio of 1.82) and 4 % above it at ss (ratio 0.86). The rise
transition grows slowly up to about 8 pF and steeply beyond, so a straight
line across that cell misses the bend. The two added loads were trained at
every training corner with ``bin/ucpadmod train -loads 6,10``, which
simulates those loads only, renumbers the committed load columns and
merges the new ones in. Its output is the committed training data. With
them, ``bin/ucpadmod outpad`` found a worst error ratio of 0.48 at tt
(cell rise at 0.385 ns and 1.3625 pF, 2.4 % low) and 0.47 at ss (fall
transition at the same point, 2.4 % low), over 112 entries at each corner.

The PAD to IN arc, once trained, has no ``when`` condition, because its
kit condition (``!IB_MODE_SEL & !VTRIP_SEL``) is fixed by the ties. Each
input pin carries the mean of its measured rise and fall capacitance.

Proof at the kit corners
------------------------

``signoff``'s arcs check simulates the written OUT to PAD tables again at
both kit corners. Its decks set ``chgtol = 1e-16`` and ``trtol = 0.15``
(signoff 1.6c). In four of five fresh extractions a transient of OUT
rising in 0.01 ns (into load indices from 2.45 to 16.49 pF) stopped gaining
time at 1.225 ns, the end of the OUT ramp, at both corners, and the check
timed out after 30 minutes. The fifth extraction passed all 18 of its
items.
The runs below were made on 2026-12-20 with the arcs deck that signoff
had written for one of the stalled extractions, each on one core,
changing one option line only:

.. list-table::
   :header-rows: 1

   * - Added option
     - Result
   * - none (chgtol 1e-16)
     - stalled at 1.22505 ns at tt and at ss
   * - ``chgtol=1e-15``
     - stalled at 1.22505 ns at tt
   * - ``chgtol=1e-14`` (ngspice's default)
     - all six transients finished, 315 s at tt and 297 s at ss
   * - ``trtol=7`` (ngspice's default)
     - the stalled transient, cut at 6 ns, finished
   * - ``method=trap``, ``sparse``, ``itl4=100``, ``maxord=1`` or
       ``abstol=1e-12``
     - stalled
   * - ``reltol=1e-4``
     - gmin and source stepping failed at the operating point; stopped

A run counts as stalled here when it did not pass 1.22505 ns in five
minutes or more, against one to two minutes for each whole transient that
finishes.

The waveform written up to the stall shows steps of 1e-16 s to 2e-15 s,
and the nodes that moved most in those steps are the body-resistor nodes
(``body``, ``dbody``, ``sbody``) of four 1.8 V transistors. Where a
transient finished both with ``chgtol = 1e-16`` and with ``1e-14``, the
50 % delay from OUT to PAD moved by 0.37 % at most and the 20 % to 80 %
transition by 0.06 % at most (four transients at tt, two at ss).
``signoff`` writes the ``[spice]`` options of the configuration before its
own option line, so the configuration cannot change this.

The time-out therefore stands in ``signoff/pending`` as a ``tool:`` row on
the arcs run alone, and the ``outpad`` bench stands in for it.
``bin/ucpadmod outpad`` runs the project's ``vt.sp`` deck with the
project's models at the kit corner, at every grid point of the written
tables and in the middle of every cell (both axes halfway), and prints
``error_ratio``, the worst delay or
transition error divided by 5 % of the direct value or 2 ps, whichever is
larger. The spec row ``out_to_pad`` holds it to 1. ``bin/ucpadmod padin``
does the same for PAD to IN with ``arcs.sp``, once that arc is trained.

``signoff`` gives a bench one core, and the 11 direct runs of a corner
took 36 minutes at ss and more than 45 at tt that way in a CI run.
``make test`` therefore makes them beside ``signoff``, on half of the cores
for each corner, and keeps their results under a key of the netlist's
fingerprint, the models, the corner, the points and the deck. The bench
under ``signoff`` takes ``signoff``'s netlist, and fails unless
``signoff``'s process, supplies and temperature are those of the kit
corner. It then waits while the process named in ``build/outpad.running``
lives, and finds the results under the same key. A bench whose key has no
results simulates again.

The bench's deck differs from ``signoff``'s in its integration (the
trapezoidal rule at ``reltol = 1e-4`` against Gear at ``1e-3``), and in
driving OUT through a behavioural source. Four points that both simulate
were compared at tt, on two extractions with the same fingerprint, with
``signoff``'s deck run at ``chgtol = 1e-14``:

.. list-table::
   :header-rows: 1

   * - OUT edge, transition, external load
     - ``signoff``'s deck (ns)
     - ``outpad`` (ns)
     - Difference
   * - fall, 0.01 ns, 0.38 pF
     - delay 3.6712, transition 1.0301
     - delay 3.6425, transition 1.0002
     - -0.8 %, -2.9 %
   * - rise, 0.01 ns, 14.46 pF
     - delay 5.0802, transition 1.9903
     - delay 5.0706, transition 1.9883
     - -0.2 %, -0.1 %
   * - fall, 1.13 ns, 8.4025 pF
     - delay 5.3886, transition 1.8135
     - delay 5.3361, transition 1.8043
     - -1.0 %, -0.5 %
   * - rise, 1.13 ns, 0.195 pF
     - delay 3.4810, transition 1.2804
     - delay 3.4729, transition 1.2708
     - -0.2 %, -0.7 %

The two decks agree to 1 % but for the fast fall into the lightest load,
whose transition differs by 2.9 %. That share of the 5 % bound is not
resolved here. The training runs use the bench's deck, so a table that
passes the bench can still be up to about 3 % off ``signoff``'s own
simulation at such a point.
