VCO bias-loop gain while oscillating
.param band=0 vtune=2.2 inoise=9u tnoise=15n
.param ainj=2m tinj=5n tstart=65n tstop=165n
.param ft1=10meg ft2=30meg ft3=50meg ft4=70meg
.param fc1=20meg fc2=40meg fc3=60meg fc4=90meg
.param injtail={ainj} injcm={ainj}
.include cells/vco_top.sp

* tone plan for the extractor
* The window holds whole periods of every tone (10 MHz grid, 100 ns) and opens 60 ns after tinj.
.csparam plan_ainj={ainj}
.csparam plan_tinj={tinj}
.csparam plan_tstart={tstart}
.csparam plan_tstop={tstop}
.csparam plan_ft1={ft1}
.csparam plan_ft2={ft2}
.csparam plan_ft3={ft3}
.csparam plan_ft4={ft4}
.csparam plan_fc1={fc1}
.csparam plan_fc2={fc2}
.csparam plan_fc3={fc3}
.csparam plan_fc4={fc4}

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

* device under test with both loops' tones
XVCO VCC 0 IREF EN BAND VTUNE OUTP OUTN vco_top injtail={injtail} injcm={injcm} tinj={tinj}
+ ft1={ft1} ft2={ft2} ft3={ft3} ft4={ft4} fc1={fc1} fc2={fc2} fc3={fc3} fc4={fc4}
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k

* tank noise, 10 ps samples
* It starts 10 ns after the EN edge as in the tune bench. The tones start with the EN edge, so that
* the window opens 60 ns later, and the extractor's check that both runs agree before the tones then
* covers the operating point only.
INOISE xvco.tankp xvco.tankn dc 0 trrandom(2 10p {tnoise} {inoise} 0)

.option method=trap reltol=1e-3
.control
echo "loops_plan tail_tones_hz $&plan_ft1 $&plan_ft2 $&plan_ft3 $&plan_ft4"
echo "loops_plan cm_tones_hz $&plan_fc1 $&plan_fc2 $&plan_fc3 $&plan_fc4"
echo "loops_plan amplitude_v $&plan_ainj"
echo "loops_plan tones_from_s $&plan_tinj"
echo "loops_plan window_s $&plan_tstart $&plan_tstop"

* both loops injected
save v(xvco.tankp) v(xvco.tankn) v(xvco.tail) v(xvco.tailsense) v(xvco.pc) v(xvco.pcsense)
tran 2p $&plan_tstop 0 2p
write loops_inj.raw v(xvco.tankp) v(xvco.tankn) v(xvco.tail) v(xvco.tailsense) v(xvco.pc) v(xvco.pcsense)

* reference run without tones
* reset restarts trrandom from the seed, so the tank noise repeats.
alterparam injtail = 0
alterparam injcm = 0
reset
save v(xvco.tankp) v(xvco.tankn) v(xvco.tail) v(xvco.tailsense) v(xvco.pc) v(xvco.pcsense)
tran 2p $&plan_tstop 0 2p
write loops_ref.raw v(xvco.tankp) v(xvco.tankn) v(xvco.tail) v(xvco.tailsense) v(xvco.pc) v(xvco.pcsense)
.endc
.end
