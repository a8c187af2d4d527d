Netlist of the pad
==================

Design
------

Every ngspice run of the project and of ``signoff`` simulates one netlist,
``build/netlist/sky130_fd_io__top_gpiov2.spice``. The netlist stage
(``bin/ucpadmod netlist``) extracts it from the kit's layout of
``sky130_fd_io__top_gpiov2`` with Magic, capacitance only, flat, with
coupling capacitors, and then prepares it for ngspice.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
     - Fails when
   * - Extraction
     - ``extract all``, then ``ext2spice`` three times: at the capacitance
       threshold, with every capacitor, and device-only for LVS
     - Magic fails or writes no netlist
   * - ESD mapping
     - Maps every ``sky130_fd_pr__esd_nfet_g5v0d10v5`` to
       ``sky130_fd_pr__nfet_g5v0d10v5`` of the same size, because no model
       bin covers their 5.57 µm width
     - the count differs from the pad description's (2)
   * - Node check
     - Drops the capacitors of a conductor that no device or resistor
       touches, and reports it
     - a node that only gates, bulks and capacitors touch, with no DC path
   * - Capacitance check
     - Sums the capacitance kept against Magic's total
     - less than half of Magic's capacitance is kept
   * - LVS
     - Compares the device-only extraction with the kit's schematic in
       netgen (see the LVS document)
     - a difference on the path from OUT to PAD or from PAD to IN, or
       differing device counts
   * - Wrapping
     - Writes the elements inside ``.subckt`` with the kit's port order

Canonical capacitors
--------------------

Magic writes the capacitors of the same layout in another order from one
run to the next, and with the last of their five decimals changed on a
few values (20.20729 fF in one run and 20.2073 fF in another, between
VSSA and VSSIO). The netlist stage therefore puts the capacitors into a
canonical form before it writes the netlist:

1. The two nodes of each capacitor are put in ascending order, and the
   capacitors between the same two nodes are merged into one.
2. Each value is rounded to three significant digits and written in fF,
   which moves no capacitor by more than 0.5 %.
3. The capacitors are sorted by their nodes and numbered in that order.

The stage then checks the result against Magic's own lines: every pair of
nodes must appear once, in order, and no value may differ from the merged
one by more than 0.5 %. Two runs of the stage on the same kit and Magic
therefore write byte-identical netlists, and the training data are tied to
the netlist by the SHA-256 hash of the whole file. Every later stage fails
when the hash differs.

Three digits were chosen against the capacitors that were seen to vary.
Magic's own output (``build/netlist/magic/c_thresh.spice``) was compared
value by value between the netlist stages of commit 4bdc4ce in two
clones, two more Magic runs of the same script with address
randomisation turned off, and the stages of commit c1b9b12 in two fresh
clones. Nine capacitors differed between one run and another, each by one
unit of its last decimal. With four digits, 0.44736 fF and 0.44735 fF
(between ``DRVLO_H_N`` and ``a_7799_1681#`` of the output driver's
control) round to different values, so four digits do not give a
repeatable netlist. With three digits, the preparation of commit da8c618
(``::ucpadmod::netlist::prepare``) gave every one of these extractions the
same hash. The closest of the varying values to
a rounding boundary is 6.56502 fF to 6.56503 fF (between ``ANALOG_SEL``
and ``VSSIO``), 2e-5 fF above 6.565 fF. A change of three units in its
last decimal would change the hash, and the later stages would then fail
rather than use data of another netlist.

Results
-------

The figures below come from the run of ``bin/ucpadmod netlist`` at commit
da8c618 in the project's tree, on the kit in ``$PDK_ROOT``
(``build/netlist/report.txt``). The netlist stages of commit c1b9b12 in
two fresh clones, each with an empty HOME, wrote the same file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Extraction time
     - 240 s on one core, beside other runs
   * - Devices
     - 2,048: 1,799 transistors, 2 of them mapped ESD transistors, and
       249 resistors
   * - Capacitance kept at the threshold
     - 7,360 fF of 7,545 fF (97.5 %)
   * - Conductors dropped
     - one untapped n-well of the output path, 18.3 fF to VDDIO
   * - Canonical form
     - 4,250 capacitors, none merged, 7,363.188 fF before and 7,360.102 fF
       after rounding; largest change of one capacitor 0.498 %
   * - SHA-256
     - ``8174ddcc2c16dd9ab673c23c64cab51152c701977f1c5d584a97e781fc412a66``
   * - LVS
     - matches uniquely, 969 devices and 519 nets on each side after
       merging

Capacitance threshold
---------------------

The threshold sets how many coupling capacitors the netlist holds. It was
chosen from one transient of the pad at each threshold, at tt, 25 C,
VDDIO 3.30 V, VCCD 1.80 V, push-pull mode, 0.01 pF on PAD, with a largest
time step of 100 ps and one ngspice thread. The project's ``vt.sp`` deck
drives OUT up and down once with the raised-cosine edge of the 0.01 ns
index, and the delays are taken from 50 % of OUT to 50 % of PAD. The table
was made by ``tclsh doc/runs/threshold.tcl`` (the script of commit b2298f4)
on the tree of commit c8419cf. The script
extracts the pad once and prepares a netlist at each threshold as the
netlist stage does. The four runs shared the machine with other runs, so
their run times only compare with one another.

.. list-table::
   :header-rows: 1

   * - Threshold (fF)
     - Capacitors
     - Capacitance (fF)
     - Run time (s)
     - Rise delay (ns)
     - Fall delay (ns)
     - PAD rise, 20 % to 80 % (ns)
   * - 0.01
     - 8,034
     - 7,513
     - 1,401
     - 3.195
     - 3.572
     - 1.263
   * - 0.1
     - 4,250
     - 7,360
     - 1,339
     - 3.163
     - 3.529
     - 1.244
   * - 0.3
     - 2,653
     - 7,067
     - 1,347
     - 3.101
     - 3.448
     - 1.222
   * - 1
     - 1,060
     - 6,185
     - 1,336
     - 2.948
     - 3.269
     - 1.168

The threshold is 0.1 fF. It keeps 98 % of the capacitance of the 0.01 fF
netlist with about half of its capacitors, and moves the delays by 1.0 %
(rise) and 1.2 % (fall) against it. Higher thresholds move them by 3 %
(0.3 fF) and 8 % (1 fF). The run times of this run do not show what each
threshold costs, because the four runs shared the machine.
