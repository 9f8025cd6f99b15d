VCO tuning run from an EN edge
* the post command in signoff/vco.toml reads the same 25 ns window
.param band=1 vtune=1.2 inoise=9u tnoise=15n record=100n window=25n tmax=2p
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

.csparam record_length={record}
.csparam window_length={window}
.csparam max_step={tmax}

.option method=trap reltol=1e-3
.include benches/tail.inc
.control
save v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(iref) i(vcc) all
save @n.xvco.xotat.xmfloor.nsg13_hv_nmos[ids] @q.xvco.xbias.xql.qnpn13g2[ic]
tran 2p $&record_length 0 $&max_step

* settled window at the end of the record
let window_stop = record_length
let window_start = record_length - window_length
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

* start-up floor current while settled, so that regulation can be told from the floor
let floor_current = abs(@n.xvco.xotat.xmfloor.nsg13_hv_nmos[ids])
meas tran floor_peak max floor_current from=$&window_start to=$&window_stop
let floor_ua = floor_peak * 1e6
echo "floor_ua = $&floor_ua"

* tank, load and bias nodes for the extractor and for reading
write tune.raw v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(xvco.tail) v(xvco.xbias.tail_base) v(xvco.mirror) v(xvco.sc) v(xvco.vb12) v(xvco.xotat.floorg) v(xvco.xotat.timer) v(xvco.vtail_ref)
.endc
.include benches/vce.inc

.control
* distance from the mirror's ceiling, 256 times the ceiling reference's current
let ilimit = @q.xvco.xbias.xql.qnpn13g2[ic]
meas tran ilimit_avg avg ilimit from=$&window_start to=$&window_stop
let ceiling_ma = 256 * ilimit_avg * 1000
let ceiling_margin_pct = 100 * (ceiling_ma / itail_ma - 1)
echo "ceiling_ma = $&ceiling_ma"
echo "ceiling_margin_pct = $&ceiling_margin_pct"
.endc
.end
