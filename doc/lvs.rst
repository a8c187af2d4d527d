LVS of the extracted pad
========================

Design
------

In the netlist stage, the LVS step checks that the layout extraction of
``sky130_fd_io__top_gpiov2`` is the circuit of the kit's schematic. It
compares a device-only flat extraction with the schematic of the same cell
in netgen. Magic writes the extraction with ``ext2spice lvs``,
``ext2spice hierarchy off`` and ``ext2spice subcircuit top on``.

The comparison is flat because the subcells of the layout do not follow
the subcells of the schematic. For example, most devices that the
schematic places in ``sky130_fd_io__gpiov2_pdpredrvr_strong`` sit in other
cells of the layout.

The package ``ucpadmod::lvs`` holds the four parts of the step.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Use
   * - ``prepare in out``
     - Writes an LVS copy of a netlist with every metal resistor shorted
       and returns the number of resistors shorted.
   * - ``run layout schematic cell setup report``
     - Runs netgen in batch mode on two prepared copies and reads its
       report into a result.
   * - ``path_nets netlist cell from to``
     - Lists the nets of the flat layout on the signal path from one port
       to another.
   * - ``judge result pathnets known``
     - Fails on a difference in the device counts or on the signal path,
       and returns the other differences for the report.

Metal resistors
---------------

Both netlists draw some shorts as metal resistors of the classes
``sky130_fd_pr__res_generic_m1`` to ``sky130_fd_pr__res_generic_m4``.
Magic places such a resistor, mostly 0.01 µm long, where a net carries two
labels, and the flat layout holds 212 of them. The schematic library
marks 84 shorts this way, and the hierarchy of the pad places them 212
times. The two sides split their nets at different points, so netgen
merges the devices next to them differently and the comparison fails.

The LVS copy therefore shorts every metal resistor. The joined net keeps a
port name first, then a name that Magic did not make up, then the shorter
name. The same rule on both sides gives the two copies the same names.

The copy merges nodes within each subcircuit only. Names such as ``A``,
``B`` or ``net16`` recur in many cells of the library, and a merge by name
across the whole file would join unrelated nets in other cells. Where a
cell shorts two of its ports, the copy also merges the nets on those ports
in every cell that places it, and the port line of the cell keeps both
names.

Comparison
----------

The step calls netgen with the kit's setup file. It sets
``NETGEN_COLUMNS`` to 400, because netgen cuts names to its column width
and the flat names of the layout are long. A comparison passes only when
netgen's final result reads "Circuits match uniquely." and the device and
net totals agree. The step fails when netgen is missing, when it exits
with an error, and when its report lacks the summary.

Signal paths
------------

The signal paths run from OUT to PAD and from PAD to IN. A gate drives the
source and drain nets of its device. Source and drain connect both ways
through the channel, and a resistor connects its two nets both ways. Bulk
pins carry no signal, and the supply and ground nets below stop the
search.

.. list-table::
   :header-rows: 1

   * - Supply
     - Ground
   * - VDDIO, VDDIO_Q, VDDA, VSWITCH, VCCD, VCCHIB
     - VSSIO, VSSIO_Q, VSSD, VSSA

A net lies on the path when the search reaches it from the first port and
it reaches the second port in turn. The rule is generous. Every net that a
channel or resistor ties to PAD counts, and so do the nets of the analog
mux that OUT controls. On the flat layout the rule finds 236 nets from OUT
to PAD and 59 nets from PAD to IN.

Judgement
---------

The step fails when a device class counts differently in the two netlists
before parallel and series merging. It also fails when a mismatched net,
device or pin touches a net of either signal path. The pad description may
list a difference off the path together with its cause, and the step then
accepts it. Any other difference off the path goes into the report.

Result
------

The flat comparison of the prepared copies matches uniquely. Netgen
resolves 16 symmetries among equal parallel devices by property value, pin
name and net name. The table gives the device counts before and after
merging.

.. list-table::
   :header-rows: 1

   * - Device class
     - Layout
     - Schematic
   * - sky130_fd_pr__pfet_g5v0d10v5
     - 686 to 318
     - 686 to 318
   * - sky130_fd_pr__nfet_g5v0d10v5
     - 686 to 411
     - 686 to 411
   * - sky130_fd_pr__nfet_05v0_nvt
     - 128 to 34
     - 128 to 34
   * - sky130_fd_pr__nfet_01v8_lvt
     - 128 to 34
     - 128 to 34
   * - sky130_fd_pr__nfet_01v8
     - 84 to 71
     - 84 to 71
   * - sky130_fd_pr__pfet_01v8_hvt
     - 60
     - 60
   * - sky130_fd_pr__res_generic_po
     - 37 to 24
     - 37 to 24
   * - sky130_fd_pr__pfet_01v8
     - 25 to 15
     - 25 to 15
   * - sky130_fd_pr__esd_nfet_g5v0d10v5
     - 2
     - 2
   * - Devices after merging
     - 969
     - 969
   * - Nets
     - 519
     - 519

The preparation shorted 212 resistors in the layout and 84 resistor
statements in the schematic library. The figures come from these calls in
``tclsh``, run from the folder of the extraction.

.. code-block:: tcl

   lappend auto_path lib
   package require ucpadmod::lvs
   set kit $env(PDK_ROOT)/sky130A
   ::ucpadmod::lvs::prepare lvs_flat.spice layout_lvs.spice
   ::ucpadmod::lvs::prepare \
       $kit/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice schematic_lvs.spice
   set result [::ucpadmod::lvs::run layout_lvs.spice schematic_lvs.spice \
       sky130_fd_io__top_gpiov2 $kit/libs.tech/netgen/sky130A_setup.tcl \
       lvs_report.txt]
   set out [::ucpadmod::lvs::path_nets layout_lvs.spice \
       sky130_fd_io__top_gpiov2 OUT PAD]
   set in [::ucpadmod::lvs::path_nets layout_lvs.spice \
       sky130_fd_io__top_gpiov2 PAD IN]
   ::ucpadmod::lvs::judge $result [concat $out $in] {}

The call to ``run`` executes this netgen command, which took 2.1 s.

.. code-block:: sh

   NETGEN_COLUMNS=400 netgen -batch lvs \
       "layout_lvs.spice sky130_fd_io__top_gpiov2" \
       "schematic_lvs.spice sky130_fd_io__top_gpiov2" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_report.txt

Without the preparation, the same ``run`` on ``lvs_flat.spice`` and the
kit's schematic library fails. Every class counts the same before merging,
but the merged counts differ.

.. list-table::
   :header-rows: 1

   * - Count after merging
     - Layout
     - Schematic
   * - sky130_fd_pr__pfet_g5v0d10v5
     - 320
     - 324
   * - sky130_fd_pr__nfet_g5v0d10v5
     - 413
     - 419
   * - sky130_fd_pr__res_generic_po
     - 21
     - 29
   * - sky130_fd_pr__res_generic_m1
     - 1
     - 75
   * - sky130_fd_pr__res_generic_m2
     - 1
     - 34
   * - Devices
     - 974
     - 1099
   * - Nets
     - 557
     - 627

Differences
-----------

No difference between the circuits remains after the preparation. The
pad description therefore lists no known difference. The table gives the
differences between the two netlists and the reason each one is no
circuit difference. No difference is left untraced.

.. list-table::
   :header-rows: 1

   * - Difference
     - Location
     - Cause
     - Signal path
   * - Metal resistors split the nets at different points, and the merged
       device counts differ.
     - Throughout the pad, in the output path, the input path, the control
       logic and the analog mux.
     - Magic places a resistor where a net carries two labels, and the
       schematic draws a short as a metal resistor. Shorting both removes
       the difference.
     - Both paths, with no effect on the circuit.
   * - PAD and PAD_A_NOESD_H are one net.
     - Top cell ``sky130_fd_io__top_gpiov2``.
     - The schematic joins the two pins with three metal resistors, and the
       layout joins them with three as well. In both copies the joined net
       takes the name PAD, and netgen pairs the pins.
     - On both paths, with no effect on the circuit.
