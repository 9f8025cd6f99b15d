VCO tuning run from an EN edge
.param band=1 vtune=1.2 inoise=9u tnoise=15n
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

* tank noise to start the oscillation, 10 ps samples
* Sized as in the startup bench's .noise run: about 40 pA/rtHz across the tank at 20 GHz. It starts
* 10 ns after the EN edge, when the tail current begins its ramp, well before the start-up threshold.
INOISE xvco.tankp xvco.tankn dc 0 trrandom(2 10p {tnoise} {inoise} 0)

.option method=trap reltol=1e-3
.include benches/tail.inc
.control
save v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(iref) i(vcc) all
tran 2p 110n 0 2p

* settled window, the last 30 ns
let window_start = 80n
let window_stop = 110n
meas tran icc avg i(vcc) from=$&window_start to=$&window_stop
meas tran vsupply avg v(vcc) from=$&window_start to=$&window_stop
meas tran viref avg v(iref) from=$&window_start to=$&window_stop
let iref_pin = 100u + (vsupply - viref) / 1meg
let power = ((-icc - iref_pin) * vsupply + viref * iref_pin) * 1000
echo "power_mw = $&power"

* bias nodes while settled
meas tran vtc_avg avg v(xvco.tc) from=$&window_start to=$&window_stop
meas tran vtail_avg avg v(xvco.tail) from=$&window_start to=$&window_stop
meas tran vcm_avg avg v(xvco.pc) from=$&window_start to=$&window_stop
meas tran vmirror_avg avg v(xvco.mirror) from=$&window_start to=$&window_stop
echo "bias: tc $&vtc_avg tail $&vtail_avg pc $&vcm_avg"
echo "mirror_v = $&vmirror_avg"

* tank, load and bias nodes for the extractor and for reading
write tune.raw v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(xvco.tail) v(xvco.xbias.tail_base) v(xvco.mirror) v(xvco.sc) v(xvco.vb12)
.endc
.include benches/vce.inc
.end
