Core and buffer large-signal admittance at the tank ports for the model
* The model bench adds the corner's header and netlist after this title line, and the state read
* from the whole-VCO transient: itail_a, vb12_v and sc_v; the two primary swings swing_low and
* swing_high that bracket its fundamental; each port's third and fifth harmonics as shares of its
* own fundamental (primary_3, ..., secondary_5); each winding's common-mode second and fourth
* harmonics as shares of the primary fundamental (primary_cm_2, ..., secondary_cm_4); and the phases of all
* of them in degrees for sine sources, timed so that the primary fundamental starts at zero.
* The secondary resonates on its own near the third harmonic and swings a quarter of its
* fundamental there, and both centre taps ripple by about 0.1 V at twice the frequency; the core's
* fundamental current depends on both, by 5% of its capacitance, so sines alone would not do.
* Sources drive the primary about PC and the secondary about SC, the secondary's fundamental at
* ratio times the primary's. PC floats on 5 pF, so that the followers carry the tail current as in
* the circuit; SC is held at the common-mode loop's value. The tail is the bias block's own mirror,
* fed so that it sinks the transient's tail current, since its capacitance sets the tail ripple.
.csparam itail = {itail_a}
.csparam swing_low = {swing_low}
.csparam swing_high = {swing_high}
.csparam primary_3 = {primary_3}
.csparam primary_5 = {primary_5}
.csparam secondary_3 = {secondary_3}
.csparam secondary_5 = {secondary_5}
.csparam primary_cm_2 = {primary_cm_2}
.csparam primary_cm_4 = {primary_cm_4}
.csparam secondary_cm_2 = {secondary_cm_2}
.csparam secondary_cm_4 = {secondary_cm_4}
.csparam primary_3_deg = {primary_3_deg}
.csparam primary_5_deg = {primary_5_deg}
.csparam secondary_1_deg = {secondary_1_deg}
.csparam secondary_3_deg = {secondary_3_deg}
.csparam secondary_5_deg = {secondary_5_deg}
.csparam primary_cm_2_deg = {primary_cm_2_deg}
.csparam primary_cm_4_deg = {primary_cm_4_deg}
.csparam secondary_cm_2_deg = {secondary_cm_2_deg}
.csparam secondary_cm_4_deg = {secondary_cm_4_deg}

* supply, bias and tail mirror
VCC VCC 0 {vdd}
VEN EN 0 {vlogic}
VB12 VB12 0 {vb12_v}
VSC SC 0 {sc_v}
IFEED VCC FEED {itail_a / 32}
XMIR FEED FEED TAILBASE TAIL EN VCC 0 tail_mirror

* devices on the tank ports: core, buffer with its load
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC 0 vco_core
XBUF TANKP TANKN OUTP OUTN IBUF VCC 0 buffer
IBUF VCC IBUF 100u
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k

* port sources, differential about the centre taps: fundamental, third and fifth in series
VP1 TANKP P3 dc 0 sin(0 0.4 20e9)
VP3 P3 P5 dc 0 sin(0 0 60e9)
VP5 P5 PCM dc 0 sin(0 0 100e9)
VN1 TANKN N3 dc 0 sin(0 -0.4 20e9)
VN3 N3 N5 dc 0 sin(0 0 60e9)
VN5 N5 PCM dc 0 sin(0 0 100e9)
VSP1 SECP SP3 dc 0 sin(0 0.8 20e9)
VSP3 SP3 SP5 dc 0 sin(0 0 60e9)
VSP5 SP5 SCM dc 0 sin(0 0 100e9)
VSN1 SECN SN3 dc 0 sin(0 -0.8 20e9)
VSN3 SN3 SN5 dc 0 sin(0 0 60e9)
VSN5 SN5 SCM dc 0 sin(0 0 100e9)
* common-mode ripple, second and fourth harmonics, on each centre tap
VPC2 PCM PC4 dc 0 sin(0 0 40e9)
VPC4 PC4 PC dc 0 sin(0 0 80e9)
CPC PC 0 5p
VSC2 SCM SC4 dc 0 sin(0 0 40e9)
VSC4 SC4 SC dc 0 sin(0 0 80e9)

.control
set appendwrite
save all @q.xmir.xqt1.qnpn13g2[ic] @q.xmir.xqt2.qnpn13g2[ic] @q.xmir.xqt3.qnpn13g2[ic] @q.xmir.xqt4.qnpn13g2[ic]
* mirror feed for the tail current: at rest first, then swinging at the transient's amplitude,
* where the tail's rise lifts the mirror's current by up to a few %
repeat 4
  op
  let sunk = @q.xmir.xqt1.qnpn13g2[ic] + @q.xmir.xqt2.qnpn13g2[ic] + @q.xmir.xqt3.qnpn13g2[ic] + @q.xmir.xqt4.qnpn13g2[ic]
  let feed = @ifeed[dc] * itail / sunk
  alter ifeed dc = $&feed
end
let half = (swing_low + swing_high) / 4
let secondary = 2 * half
alter @vp1[sin] = [ 0 $&half 20e9 1p 0 0 ]
alter @vn1[sin] = [ 0 -$&half 20e9 1p 0 0 ]
alter @vsp1[sin] = [ 0 $&secondary 20e9 1p 0 0 ]
alter @vsn1[sin] = [ 0 -$&secondary 20e9 1p 0 0 ]
tran 0.5p 0.8n 0 0.5p
let sunk = @q.xmir.xqt1.qnpn13g2[ic] + @q.xmir.xqt2.qnpn13g2[ic] + @q.xmir.xqt3.qnpn13g2[ic] + @q.xmir.xqt4.qnpn13g2[ic]
let late = time ge 0.4n
let feed = @ifeed[dc] * itail * mean(late) / mean(sunk * late)
alter ifeed dc = $&feed
echo "feed: $&feed A for $&itail A"
* The drives start 1 ps into each run, so that its operating point is the one found at rest: with
* the harmonics' values at zero time it failed at ff_hot. The base and buffer couplings and PC
* settle within about 0.5 ns; the bench checks that the last two groups of four cycles agree and
* reads the tail current back.
foreach freq 17e9 23e9
  foreach high 0 1
    foreach ratio 1.9 2.2
      * each tran opens a new plot: vectors come from the .csparam ones and $freq alone
      let second = 2 * $freq
      let third = 3 * $freq
      let fourth = 4 * $freq
      let fifth = 5 * $freq
      let half = (swing_low + $high * (swing_high - swing_low)) / 2
      let p3 = half * primary_3
      let p5 = half * primary_5
      let s1 = half * $ratio
      let s3 = s1 * secondary_3
      let s5 = s1 * secondary_5
      let pc2 = 2 * half * primary_cm_2
      let pc4 = 2 * half * primary_cm_4
      let sc2 = 2 * half * secondary_cm_2
      let sc4 = 2 * half * secondary_cm_4
      alter @vp1[sin] = [ 0 $&half $freq 1p 0 0 ]
      alter @vn1[sin] = [ 0 -$&half $freq 1p 0 0 ]
      alter @vp3[sin] = [ 0 $&p3 $&third 1p 0 $&primary_3_deg ]
      alter @vn3[sin] = [ 0 -$&p3 $&third 1p 0 $&primary_3_deg ]
      alter @vp5[sin] = [ 0 $&p5 $&fifth 1p 0 $&primary_5_deg ]
      alter @vn5[sin] = [ 0 -$&p5 $&fifth 1p 0 $&primary_5_deg ]
      alter @vsp1[sin] = [ 0 $&s1 $freq 1p 0 $&secondary_1_deg ]
      alter @vsn1[sin] = [ 0 -$&s1 $freq 1p 0 $&secondary_1_deg ]
      alter @vsp3[sin] = [ 0 $&s3 $&third 1p 0 $&secondary_3_deg ]
      alter @vsn3[sin] = [ 0 -$&s3 $&third 1p 0 $&secondary_3_deg ]
      alter @vsp5[sin] = [ 0 $&s5 $&fifth 1p 0 $&secondary_5_deg ]
      alter @vsn5[sin] = [ 0 -$&s5 $&fifth 1p 0 $&secondary_5_deg ]
      alter @vpc2[sin] = [ 0 $&pc2 $&second 1p 0 $&primary_cm_2_deg ]
      alter @vpc4[sin] = [ 0 $&pc4 $&fourth 1p 0 $&primary_cm_4_deg ]
      alter @vsc2[sin] = [ 0 $&sc2 $&second 1p 0 $&secondary_cm_2_deg ]
      alter @vsc4[sin] = [ 0 $&sc4 $&fourth 1p 0 $&secondary_cm_4_deg ]
      tran 0.5p 1.2n 0 0.5p
      let drive_hz = 0 * time + $freq
      let swing_v = 0 * time + swing_low + $high * (swing_high - swing_low)
      let ratio = 0 * time + $ratio
      let itail_a = @q.xmir.xqt1.qnpn13g2[ic] + @q.xmir.xqt2.qnpn13g2[ic] + @q.xmir.xqt3.qnpn13g2[ic] + @q.xmir.xqt4.qnpn13g2[ic]
      let itail_set = 0 * time + itail
      write model_core.raw v(tankp) v(tankn) v(secp) v(secn) v(pc) v(tail) i(vp1) i(vn1) i(vsp1) i(vsn1) drive_hz swing_v ratio itail_a itail_set
    end
  end
end
.endc
.end
