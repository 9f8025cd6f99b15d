VCO bias-loop gain while oscillating
.param band=0 vtune=2.2 injtail=0 injcm=0 inoise=9u
.include cells/vco_top.sp

* supply and bench pins
VCC VCC 0 {vdd}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VEN ENS 0 pulse(0 {vlogic} 5n 100p 100p 1 2)
REN ENS EN 1k
VBAND BANDS 0 {band*vlogic}
RBAND BANDS BAND 1k
VTUNES VTUNES 0 {vtune}
RTUNE VTUNES VTUNE 1k

* device under test, injection tones of 15, 30 and 60 MHz from 100 ns
XVCO VCC 0 IREF EN BAND VTUNE OUTP OUTN vco_top injtail={injtail} injcm={injcm} tinj=100n
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k

* tank noise to start the oscillation
INOISE xvco.tankp xvco.tankn dc 0 trrandom(2 10p 30n {inoise} 0)

.option method=trap reltol=1e-3
.control
* tail loop, common-mode loop closed
alterparam injtail = 3m
reset
save v(xvco.tail) v(xvco.tailsense)
tran 2p 197n 0 2p
write loops_tail.raw v(xvco.tail) v(xvco.tailsense)

* common-mode loop, tail loop closed
alterparam injtail = 0
alterparam injcm = 5m
reset
save v(xvco.pc) v(xvco.pcsense)
tran 2p 197n 0 2p
write loops_cm.raw v(xvco.pc) v(xvco.pcsense)
.endc
.end
