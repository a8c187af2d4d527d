Pin capacitance by charge over swing, driver off
* Deck template: the deck writer fills each field between at signs, and repeats the block
* from "*@corner" to "*@end" once for each corner of the job. Each pin under test
* is driven through its own sense source, in its own window, and rests at its
* tie level outside that window.
@MODELS@
.include "@NETLIST@"

* Supplies and ties
vvddio vddio 0 dc @VDDIO@
vvccd vccd 0 dc @VCCD@

* Pins under test
@DRIVERS@

* Pad with its output disabled
@INSTANCE@

.control
set num_threads=1
*@corner
@PROCESS@
* Set options after any reset, which restores the netlist's own; the
* tighter reltol holds the edge times at the largest step that follows
option reltol=1e-4
option temp=@TEMP@
alter vvddio dc=@VDDIO@
alter vvccd dc=@VCCD@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @WAVE@ @PROBES@
echo "ucpadmod done @TAG@"
*@end
.endc
.end
