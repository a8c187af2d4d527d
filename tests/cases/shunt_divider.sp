Divider of two 1e12 ohm resistors, whose middle node shows a conductance to ground
* The first op runs ngspice's source stepping at once (noopiter skips the
* direct iteration, gminsteps=0 the gmin stepping); the second op starts
* with whatever diagonal gmin that stepping left. The second run of the
* same deck, with gminsteps=1, takes dynamic gmin stepping instead.
v1 1 0 dc 1
r1 1 2 1e12
r2 2 0 1e12
.options noopiter @GMINSTEPS@
.control
op
print v(2)
op
print v(2)
.endc
.end
