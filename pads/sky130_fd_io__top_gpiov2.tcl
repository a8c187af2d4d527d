# sky130_fd_io__top_gpiov2 pad description

cell    sky130_fd_io__top_gpiov2
kit     sky130A
library sky130_fd_io

# Signal ports, their supply domain and their use
port OUT      input  VCCD   "data input of the output path"
port OE_N     input  VCCD   "output enable, active low"
port DM       input  VCCD   "drive mode" {2 0}
port SLOW     input  VCCD   "slew control"
port INP_DIS  input  VCCD   "input buffer disable"
port PAD      inout  VDDIO  "pad, loaded by fixtures, capacitors or the package"
port IN       output VCCHIB "receiver output to the core"

# Ties of every port that is no signal
tie VTRIP_SEL        0     "CMOS input threshold"
tie IB_MODE_SEL      0     "CMOS input threshold"
tie ENABLE_H         vddio "tied high in the VDDIO domain"
tie HLD_H_N          vddio "tied high in the VDDIO domain"
tie ENABLE_VDDA_H    vddio "tied high in the VDDIO domain"
tie ENABLE_INP_H     0     "tied low"
tie ENABLE_VSWITCH_H 0     "tied low"
tie HLD_OVR          0     "tied low"
tie ANALOG_EN        0     "tied low"
tie ANALOG_SEL       0     "tied low"
tie ANALOG_POL       0     "tied low"
tie ENABLE_VDDIO     vccd  "tied high in the VCCD domain"
tie VDDIO            vddio "VDDIO supply"
tie VDDIO_Q          vddio "VDDIO supply"
tie VDDA             vddio "VDDIO supply"
tie VSWITCH          vddio "VDDIO supply"
tie VCCD             vccd  "VCCD supply"
tie VCCHIB           vccd  "VCCD supply"
tie VSSIO            0     "ground"
tie VSSIO_Q          0     "ground"
tie VSSD             0     "ground"
tie VSSA             0     "ground"
tie AMUXBUS_A        open  "analog bus, unused"
tie AMUXBUS_B        open  "analog bus, unused"
tie PAD_A_NOESD_H    open  "analog pad connection, unused"
tie PAD_A_ESD_0_H    open  "analog pad connection, unused"
tie PAD_A_ESD_1_H    open  "analog pad connection, unused"
tie IN_H             open  "VDDIO-domain receiver output, unused"
tie TIE_HI_ESD       open  "tie-off output, unused"
tie TIE_LO_ESD       open  "tie-off output, unused"

# Out-of-bin ESD transistors of the input path and their count in the layout
esd_map sky130_fd_pr__esd_nfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d10v5 2

# Capacitance threshold of the extraction, in fF
cthresh 0.1

# Drive modes built so far, with the reading that confirms each class
mode push_pull {dm 110 slow 0 class push-pull model_type I/O
    when "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
    confirmed "PAD swings rail to rail into 0.01 pF at tt, 3.30 V, 1.80 V, 25 C"}

# Liberty grids of OUT to PAD: OUT transition (ns, 20 % to 80 %) and the
# capacitance outside the pad (pF); the index is this plus C_PAD. 6 and
# 10 pF lie between the kit's points 2.345 and 14.46 pF, because the rise
# transition bends there: in the middle of that cell a table without them
# was 9 % off the direct run at tt.
grid out_pad {
    transition {0.01 0.76 1.5}
    external   {0.01 0.38 2.345 6 10 14.46 50}
}

# Liberty grids of PAD to IN: PAD transition (ns) and the load on IN (pF).
# The last transition lies above the slowest PAD transition of the written
# OUT to PAD tables (3.46 ns, the fall into 14.46 pF at ss, in the files
# of bin/ucpadmod liberty at commit 8fd384e), so that a
# pad-to-pad path in OpenSTA never extrapolates the receiver, and
# bin/ucpadmod liberty refuses a library where it would not.
grid pad_in {
    transition {0.01 2.5 5.0 10.0}
    load       {0.01 0.1 0.4}
}

# Cost on the extracted netlist, one ngspice thread. OUT to PAD and the pin
# capacitances: the training run whose data commit c8419cf holds
# (bin/ucpadmod train -commit, 56 jobs of up to three corners on 8 workers,
# 5,441 s, 673 core-minutes; other runs shared the cores in its first half
# hour). PAD to IN: the run that its line names, whose first 7 minutes
# shared the cores with up to three other ngspice runs.
cost out_pad "one transient per load, 6 edges each: 424 to 957 s a job of three corners, 7 loads"
cost pad_in  "one transient per corner and IN load, 8 edges each, Gear at trtol 0.3: 399 to 597 s a job; 60 jobs on 8 workers in 3,882 s, 489 core-minutes (bin/ucpadmod train -kinds pad_in -commit -workers 8 at commit 0fc795d)"
cost pincap  "one transient, 2 edges for each of 8 pins: 513 to 1,038 s a job of three corners"
