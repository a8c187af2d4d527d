Deck writer test on @VDDIO@ V
vvddio vddio 0 dc @VDDIO@
.control
*@corner
option temp=@TEMP@
wrdata @WAVE@ v(pad)
echo "ucpadmod done @TAG@"
*@end
.endc
.end
