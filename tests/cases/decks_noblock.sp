Deck writer test without a corner block
vvddio vddio 0 dc @VDDIO@
.control
option temp=@TEMP@
.endc
.end
