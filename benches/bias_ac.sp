Bias block small-signal loops and tail mirror
.param itail=4m

* supply and bench pins
VCC VCC 0 {vdd}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VEN EN 0 {vlogic}

* tail held and driven by ideal sources, as the running core holds it
VTAIL TAILS 0 dc 0.5 ac 0
VTM TAILS TAIL dc 0
VMIR MIRROR 0 dc 1.5 ac 0

* current outputs into their pin voltages
VIO1 IOTA1 0 dc 1.1
VIO2 IOTA2 0 dc 1.1
VIBF IBUF 0 dc 1.1

* core base network on VB12, r_pi returned to the VB12 level
XRB VB12 BASE 0 rppd w=8u l=7.5u
XCB BASE 0 cap_cmim w=6u l=6u
XRPI BASE BASE_RETURN 0 rppd w=0.5u l=6u
EBR BASE_RETURN 0 VB12 0 1

* starting point for the operating point
.nodeset v(iref)=1.3 v(xbias.npn_bias)=0.85 v(xbias.tail_base)=0.95 v(vb12)=1.1

* device under test
XBIAS IREF EN MIRROR TAIL VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC 0 bias

* helper loop opened between the reference node and the helper base
* The reference is fed its share of itail, the tail held at 0.5 V.
XMIRT REFT HBT TBT TAILT EN VCC 0 tail_mirror
IREFT VCC REFT {itail/32}
VTT TAILT 0 0.5
VIH HBT REFT dc 0 ac 0
IIH 0 REFT dc 0 ac 0

* VB12 loop opened between the divider tap and the amplifier input
* Inputs and bias copied from the block, output into a copy of the base network.
XAMPT SUMT FBT FBI VBT BIAST VCC 0 vb12_amp
ESUM SUMT 0 xbias.sum 0 1
EBIAS BIAST 0 xbias.steady_bias 0 1
XRBT VBT BASET 0 rppd w=8u l=7.5u
XCBT BASET 0 cap_cmim w=6u l=6u
XRPIT BASET BASET_RETURN 0 rppd w=0.5u l=6u
EBRT BASET_RETURN 0 VBT 0 1
VIA FBI FBT dc 0 ac 0
IIA 0 FBT dc 0 ac 0

.control
set num_threads=1
* MIRROR voltage for the tail current itail
dc vmir 0.6 2.6 5m
meas dc vmir_set when i(vtm)=4m
alter vmir dc = $&vmir_set
op
print i(vtm) v(mirror) v(xbias.tail_base) v(vb12) v(vbt) v(tbt) v(reft)

* transfer admittance from TAIL to the tail current
alter vtail ac = 1
ac dec 50 10meg 5g
let yt = abs(i(vtm))*1000
meas ac mirror_feedthrough_ms max yt from=100meg to=3g
echo "mirror_feedthrough_ms = $&mirror_feedthrough_ms"
let ycap = abs(imag(i(vtm)))/(2*3.14159*frequency)
meas ac ctail_1g find ycap at=1g
let ctail_ff = ctail_1g*1e15
echo "ctail_ff = $&ctail_ff"

* transfer from MIRROR to the tail current
alter vtail ac = 0
alter vmir ac = 1
ac dec 50 100k 5g
let gm = abs(i(vtm))
meas ac gm_low find gm at=100k
let gmrel = gm / gm_low
meas ac mirror_bw_hz when gmrel=0.7071 fall=1
let mirror_bw_mhz = mirror_bw_hz / 1e6
let mirror_gm_ms = gm_low * 1000
echo "mirror_bw_mhz = $&mirror_bw_mhz"
echo "mirror_gm_ms = $&mirror_gm_ms"
alter vmir ac = 0

* Middlebrook: voltage and current injection, then T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vih ac = 1
alter via ac = 1
ac dec 50 10k 10g
let tvh = -v(reft)/v(hbt)
let tva = -v(fbt)/v(fbi)
alter vih ac = 0
alter via ac = 0
alter iih ac = 1
alter iia ac = 1
ac dec 50 10k 10g
let ixh = -i(vih)
let tih = -(1 - ixh)/ixh
let ixa = -i(via)
let tia = -(1 - ixa)/ixa
let th = (ac3.tvh*tih - 1)/(ac3.tvh + tih + 2)
let ta = (ac3.tva*tia - 1)/(ac3.tva + tia + 2)
let th_mag = abs(th)
let ta_mag = abs(ta)
let th_ph = cph(th)*180/pi
let ta_ph = cph(ta)*180/pi
meas ac th_dc find th_mag at=10k
meas ac ta_dc find ta_mag at=10k
meas ac th_ph0 find th_ph at=10k
meas ac ta_ph0 find ta_ph at=10k
meas ac fc_helper when th_mag=1 fall=1
meas ac fc_vb12 when ta_mag=1 fall=1
meas ac th_phc find th_ph when th_mag=1 fall=1
meas ac ta_phc find ta_ph when ta_mag=1 fall=1
let pm_helper_deg = 180 + th_phc - 360*floor(th_ph0/360 + 0.5)
let pm_vb12_deg = 180 + ta_phc - 360*floor(ta_ph0/360 + 0.5)
let fc_helper_mhz = fc_helper/1e6
let fc_vb12_mhz = fc_vb12/1e6
echo "pm_helper_deg = $&pm_helper_deg"
echo "pm_vb12_deg = $&pm_vb12_deg"
echo "fc_helper_mhz = $&fc_helper_mhz"
echo "fc_vb12_mhz = $&fc_vb12_mhz"
.endc
.end
