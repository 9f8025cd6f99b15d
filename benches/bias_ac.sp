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

* sweep MIRROR for the ceiling and the running set points
* The ceiling is the tail current where its slope against MIRROR has fallen to a tenth.
dc vmir 0.6 2.6 2m
let itail_ma = i(vtm)*1000
let slope = deriv(itail_ma)
meas dc slope_max max slope
let slope_rel = slope/slope_max
let vmir_ceiling = 0
meas dc vmir_ceiling when slope_rel=0.1 fall=last
if vmir_ceiling <= 0
  echo "ceiling not found in the MIRROR sweep"
  quit 1
end
meas dc ceiling_ma find itail_ma at=$&vmir_ceiling
echo "ceiling_ma = $&ceiling_ma"

* MIRROR voltages for the lowest and the highest running tail current
let vmir_low = 0
let vmir_high = 0
meas dc vmir_low when i(vtm)=1.8m rise=1
meas dc vmir_high when i(vtm)=7m rise=1
if vmir_high <= vmir_low
  echo "the MIRROR sweep does not reach both running currents"
  quit 1
end
set vmir_low = $&vmir_low
set vmir_high = $&vmir_high

* mirror at the low running tail current
alter vmir dc = $vmir_low
op
print i(vtm) v(mirror) v(xbias.fold_gate) v(xbias.input_drain) v(xbias.tail_base) v(vb12)

* drive TAIL, read the tail current and the base ripple
alter vtail ac = 1
ac dec 50 10meg 5g
let yt = abs(i(vtm))*1000
let ripple = abs(v(xbias.tail_base))
meas ac feed_low max yt from=100meg to=3g
meas ac ripple_low max ripple from=100meg to=3g
set feed_low = $&feed_low
set ripple_low = $&ripple_low
alter vtail ac = 0

* drive MIRROR, read the tail current, the fold gate and VB12
alter vmir ac = 1
ac dec 50 100k 5g
let gm = abs(i(vtm))
let gfold = abs(v(xbias.fold_gate))
meas ac gm_low find gm at=100k
meas ac gfold_dc find gfold at=100k
let gmrel = gm/gm_low
let gfoldrel = gfold/gfold_dc
let bw_low = 0
let fold_low = 0
meas ac bw_low when gmrel=0.7071 fall=1
meas ac fold_low when gfoldrel=0.7071 fall=1
let pull = abs(v(vb12)/i(vtm))
meas ac pull_low find pull at=100k
let pullrel = pull/pull_low
let pullpole_low = 0
meas ac pullpole_low when pullrel=0.7071 fall=1
set pull_low = $&pull_low
set pullpole_low = $&pullpole_low
alter vmir ac = 0
set gm_low = $&gm_low
set bw_low = $&bw_low
set fold_low = $&fold_low

* mirror at the high running tail current
alter vmir dc = $vmir_high
op
print i(vtm) v(mirror) v(xbias.fold_gate) v(xbias.input_drain) v(xbias.tail_base) v(vb12)

* drive TAIL, read the tail current and the base ripple
alter vtail ac = 1
ac dec 50 10meg 5g
let yt = abs(i(vtm))*1000
let ripple = abs(v(xbias.tail_base))
meas ac feed_high max yt from=100meg to=3g
meas ac ripple_high max ripple from=100meg to=3g
set feed_high = $&feed_high
set ripple_high = $&ripple_high
alter vtail ac = 0

* drive MIRROR, read the tail current, the fold gate and VB12
alter vmir ac = 1
ac dec 50 100k 5g
let gm = abs(i(vtm))
let gfold = abs(v(xbias.fold_gate))
meas ac gm_high find gm at=100k
meas ac gfold_dc find gfold at=100k
let gmrel = gm/gm_high
let gfoldrel = gfold/gfold_dc
let bw_high = 0
let fold_high = 0
meas ac bw_high when gmrel=0.7071 fall=1
meas ac fold_high when gfoldrel=0.7071 fall=1
let pull = abs(v(vb12)/i(vtm))
meas ac pull_high find pull at=100k
let pullrel = pull/pull_high
let pullpole_high = 0
meas ac pullpole_high when pullrel=0.7071 fall=1
set pull_high = $&pull_high
set pullpole_high = $&pullpole_high
alter vmir ac = 0
set gm_high = $&gm_high
set bw_high = $&bw_high
set fold_high = $&fold_high

* check every -3 dB crossing
if $bw_low <= 0 | $bw_high <= 0 | $fold_low <= 0 | $fold_high <= 0 | $pullpole_low <= 0 | $pullpole_high <= 0
  echo "a -3 dB frequency was not found"
  quit 1
end

* per current, then the worse of the two
let mirror_bw_low_mhz = $bw_low/1e6
let mirror_bw_high_mhz = $bw_high/1e6
let mirror_feedthrough_low_ms = $feed_low
let mirror_feedthrough_high_ms = $feed_high
let mirror_gm_low_ms = $gm_low*1000
let mirror_gm_high_ms = $gm_high*1000
let fold_bw_low_mhz = $fold_low/1e6
let fold_bw_high_mhz = $fold_high/1e6
let base_ripple_low = $ripple_low
let base_ripple_high = $ripple_high
let mirror_bw_mhz = mirror_bw_low_mhz
if mirror_bw_high_mhz < mirror_bw_low_mhz
  let mirror_bw_mhz = mirror_bw_high_mhz
end
let mirror_feedthrough_ms = mirror_feedthrough_low_ms
if mirror_feedthrough_high_ms > mirror_feedthrough_low_ms
  let mirror_feedthrough_ms = mirror_feedthrough_high_ms
end
echo "mirror_bw_low_mhz = $&mirror_bw_low_mhz"
echo "mirror_bw_high_mhz = $&mirror_bw_high_mhz"
echo "mirror_feedthrough_low_ms = $&mirror_feedthrough_low_ms"
echo "mirror_feedthrough_high_ms = $&mirror_feedthrough_high_ms"
echo "mirror_gm_low_ms = $&mirror_gm_low_ms"
echo "mirror_gm_high_ms = $&mirror_gm_high_ms"
echo "fold_bw_low_mhz = $&fold_bw_low_mhz"
echo "fold_bw_high_mhz = $&fold_bw_high_mhz"
echo "base_ripple_low = $&base_ripple_low"
echo "base_ripple_high = $&base_ripple_high"
let vb12_pull_low_ohm = $pull_low
let vb12_pull_high_ohm = $pull_high
let vb12_pull_pole_low_mhz = $pullpole_low/1e6
let vb12_pull_pole_high_mhz = $pullpole_high/1e6
echo "vb12_pull_low_ohm = $&vb12_pull_low_ohm"
echo "vb12_pull_high_ohm = $&vb12_pull_high_ohm"
echo "vb12_pull_pole_low_mhz = $&vb12_pull_pole_low_mhz"
echo "vb12_pull_pole_high_mhz = $&vb12_pull_pole_high_mhz"
echo "mirror_bw_mhz = $&mirror_bw_mhz"
echo "mirror_feedthrough_ms = $&mirror_feedthrough_ms"

* loops with the block at 4 mA, the helper copy's own level
dc vmir 0.6 2.6 2m
let vmir_loop = 0
meas dc vmir_loop when i(vtm)=4m rise=1
if vmir_loop <= 0
  echo "no MIRROR voltage gives 4 mA"
  quit 1
end
alter vmir dc = $&vmir_loop
op

* Middlebrook: voltage and current injection, then T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vih ac = 1
alter via ac = 1
ac dec 50 10k 10g
let tvh = -v(reft)/v(hbt)
let tva = -v(fbt)/v(fbi)
set voltage_plot = $curplot
alter vih ac = 0
alter via ac = 0
alter iih ac = 1
alter iia ac = 1
ac dec 50 10k 10g
let ixh = -i(vih)
let tih = -(1 - ixh)/ixh
let ixa = -i(via)
let tia = -(1 - ixa)/ixa
let th = ({$voltage_plot}.tvh*tih - 1)/({$voltage_plot}.tvh + tih + 2)
let ta = ({$voltage_plot}.tva*tia - 1)/({$voltage_plot}.tva + tia + 2)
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
