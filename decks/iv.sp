Current-voltage sweeps of PAD, outward from the table's 0 V
* Deck template: the deck writer fills each field between at signs, and repeats the block
* from "*@corner" to "*@end" once for each corner of the job. PAD follows the band's
* grid through a sweep index, relative to VSSIO or to VDDIO, so that every corner is
* simulated at the same table voltages. Each state of the output is swept twice from
* the grid's 0 V, up and down, in sub-steps of the index, each point starting from
* the last. The sweeps run with the input buffer disabled (INP_DIS high), because
* with it enabled the DC continuation cannot step across the end of the receiver's
* hysteresis branch at some corners; the slow ramp and the AC runs keep it enabled.
@MODELS@
.include "@NETLIST@"

* Supplies and ties, the grounds and the signal inputs held low each
* through their own source, so that the current of each rail is measured
vvddio vddio 0 dc @VDDIO@
vvccd vccd 0 dc @VCCD@
vvss vss 0 dc 0
vsig sig 0 dc 0

* PAD at the grid voltage of the sweep index, through a sense source whose
* current flows into PAD, and which gives PAD 1 V for the AC runs. The
* index's PWL is the slow ramp of PAD through the input thresholds.
vindex index 0 dc 0
@RAMP_SOURCE@
bpad pad_source 0 v = @REFERENCE@pwl(v(index), @GRID@)
vpad pad_source pad dc 0 ac 1

* Output data and enable, set for each state, and the input buffer's disable
vout out sig dc 0
voen oen sig dc 0
vinpdis inpdis sig dc 0
@INSTANCE@

.control
set num_threads=1
*@corner
@PROCESS@
* Set options after any reset, which restores the netlist's own
option @OPTIONS@
option temp=@TEMP@
alter vvddio dc=@VDDIO@
alter vvccd dc=@VCCD@

* Output enabled and driving, with the input buffer disabled
alter vout dc=@OUT_LEVEL@
alter voen dc=0
alter vinpdis dc=@VCCD@

* Solve the first sweep's first point once before the start marker. Each
* DC sweep solves its own first point afresh from the junctions' initial
* voltages, so no sweep point depends on it. At some corners ngspice
* reaches this operating point only through its transient operating point;
* no point after the marker may need it.
alter vindex dc=@ZERO@
op
rusage equations
echo "ucpadmod started @TAG@"
dc vindex @ZERO@ @LAST@ @STEP@
wrdata @WAVE@_drive_up.dat v(pad) i(vpad) i(vvss) i(vvddio) i(vvccd) i(vsig) v(in)
dc vindex @ZERO@ 0 -@STEP@
wrdata @WAVE@_drive_down.dat v(pad) i(vpad) i(vvss) i(vvddio) i(vvccd) i(vsig) v(in)

* Check one point of the driving sweep by Newton's iteration from the far end
* of the sweep down, rather than by an op analysis from the junctions' initial
* voltages, which at cold corners needs the transient operating point
dc vindex @OP_INDEX@ @OP_INDEX@ 1
let ucpadmod_op_current = i(vpad)
print ucpadmod_op_current

* Output disabled
alter vindex dc=0
alter voen dc=@VCCD@
dc vindex @ZERO@ @LAST@ @STEP@
wrdata @WAVE@_off_up.dat v(pad) i(vpad) i(vvss) i(vvddio) i(vvccd) i(vsig) v(in)
dc vindex @ZERO@ 0 -@STEP@
wrdata @WAVE@_off_down.dat v(pad) i(vpad) i(vvss) i(vvddio) i(vvccd) i(vsig) v(in)

* Take PAD's capacitance at its rail from 100 MHz AC runs with the input
* buffer enabled, as characterised, driver off and then on; the sense source
* puts -1 V on PAD, so C is -Im(i) / (2 pi f)
alter vinpdis dc=0
alter vindex dc=@ZERO@
ac lin 1 100meg 100meg
let ucpadmod_cap_off = -imag(i(vpad)) / (2 * pi * 100e6)
print ucpadmod_cap_off
alter voen dc=0
ac lin 1 100meg 100meg
let ucpadmod_cap_drive = -imag(i(vpad)) / (2 * pi * 100e6)
print ucpadmod_cap_drive

* Disable the output again for the ramp
alter voen dc=@VCCD@
@RAMP@
echo "ucpadmod done @TAG@"
*@end
.endc
.end
