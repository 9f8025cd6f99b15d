VCO tuning run from an EN edge
.param band=1 vtune=1.2 inoise=9u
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

* device under test and quadrupler load
XVCO VCC 0 IREF EN BAND VTUNE OUTP OUTN vco_top
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k

* tank noise to start the oscillation, 10 ps samples from 30 ns
* Sized as in the startup bench's .noise run: about 40 pA/rtHz across the tank at 20 GHz.
INOISE xvco.tankp xvco.tankn dc 0 trrandom(2 10p 30n {inoise} 0)

.option method=trap reltol=1e-3
.control
save v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(iref) i(vcc) all
tran 2p 150n 0 2p

* supply power while settled
meas tran icc avg i(vcc) from=110n to=150n
meas tran vsupply avg v(vcc) from=110n to=150n
meas tran viref avg v(iref) from=110n to=150n
let iref_pin = 100u + (vsupply - viref) / 1meg
let power = ((-icc - iref_pin) * vsupply + viref * iref_pin) * 1000
echo "power_mw = $&power"
meas tran vtc_avg avg v(xvco.tc) from=110n to=150n
meas tran vtail_avg avg v(xvco.tail) from=110n to=150n
meas tran vcm_avg avg v(xvco.pc) from=110n to=150n
echo "bias: tc $&vtc_avg tail $&vtail_avg pc $&vcm_avg"
write tune.raw v(xvco.tankp) v(xvco.tankn) v(outp) v(outn)
.endc
.include benches/vce.inc
.end
