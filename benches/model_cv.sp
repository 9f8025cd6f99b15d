Tuning network large-signal capacitance near one VTUNE for the model
* The model bench adds the corner's header and netlist after this title line, with band and vtune;
* the two differential swings swing_low and swing_high that bracket the third winding's; and the
* winding's waveform in the whole-VCO transient: third and fifth harmonics as shares of its
* fundamental (third_3, third_5), common-mode second and fourth (third_cm_2, third_cm_4), and
* their phases in degrees for sine sources, timed so that the primary starts at zero.
* Each run drives the winding ends about the centre tap and keeps the port voltages and currents
* with the drive's settings; the bench takes the fundamentals.
* Runs cover VTUNE from 0.2 V under the point to 0.2 V over it in 0.1 V steps, at 17 and 23 GHz.
.csparam vtune_point = {vtune}
.csparam swing_low = {swing_low}
.csparam swing_high = {swing_high}
.csparam third_3 = {third_3}
.csparam third_5 = {third_5}
.csparam third_cm_2 = {third_cm_2}
.csparam third_cm_4 = {third_cm_4}
.csparam third_1_deg = {third_1_deg}
.csparam third_3_deg = {third_3_deg}
.csparam third_5_deg = {third_5_deg}
.csparam third_cm_2_deg = {third_cm_2_deg}
.csparam third_cm_4_deg = {third_cm_4_deg}

* supply and band pin through the bench source resistance
VCC VCC 0 {vdd}
VBANDS BANDS 0 {band*vlogic}
RBAND BANDS BAND 1k
* VTUNE through the pin's 1 kohm as in the circuit, so that the 2 pF inside tune_net carries the
* varactors' ripple at twice the frequency alone; the drive's pumping moves VTUNE by under 1 mV in a run
VTUNES VTUNES 0 1.2
RTUNE VTUNES VTUNE 1k

* device under test, winding ends driven about the centre tap
XDUT TP TN TC VTUNE BAND VCC 0 tune_net
VP1 TP P3 dc 0 sin(0 0.3 20e9)
VP3 P3 P5 dc 0 sin(0 0 60e9)
VP5 P5 TCM dc 0 sin(0 0 100e9)
VN1 TN N3 dc 0 sin(0 -0.3 20e9)
VN3 N3 N5 dc 0 sin(0 0 60e9)
VN5 N5 TCM dc 0 sin(0 0 100e9)
* common-mode ripple on the centre tap
VC2 TCM TC4 dc 0 sin(0 0 40e9)
VC4 TC4 TC dc 0 sin(0 0 80e9)

.control
set appendwrite
foreach freq 17e9 23e9
  foreach high 0 1
    foreach step -0.2 -0.1 0 0.1 0.2
      * each tran opens a new plot: vectors come from the .csparam ones alone
      let second = 2 * $freq
      let third = 3 * $freq
      let fourth = 4 * $freq
      let fifth = 5 * $freq
      let half = (swing_low + $high * (swing_high - swing_low)) / 2
      let h3 = half * third_3
      let h5 = half * third_5
      let c2 = 2 * half * third_cm_2
      let c4 = 2 * half * third_cm_4
      let vtune_at = vtune_point + $step
      alter @vp1[sin] = [ 0 $&half $freq 0 0 $&third_1_deg ]
      alter @vn1[sin] = [ 0 -$&half $freq 0 0 $&third_1_deg ]
      alter @vp3[sin] = [ 0 $&h3 $&third 0 0 $&third_3_deg ]
      alter @vn3[sin] = [ 0 -$&h3 $&third 0 0 $&third_3_deg ]
      alter @vp5[sin] = [ 0 $&h5 $&fifth 0 0 $&third_5_deg ]
      alter @vn5[sin] = [ 0 -$&h5 $&fifth 0 0 $&third_5_deg ]
      alter @vc2[sin] = [ 0 $&c2 $&second 0 0 $&third_cm_2_deg ]
      alter @vc4[sin] = [ 0 $&c4 $&fourth 0 0 $&third_cm_4_deg ]
      alter vtunes dc = $&vtune_at
      tran 0.5p 300p 0 0.5p
      let drive_hz = 0 * time + $freq
      let swing_v = 0 * time + swing_low + $high * (swing_high - swing_low)
      let vtune_v = 0 * time + vtune_point + $step
      write model_cv.raw v(tp) v(tn) i(vp1) i(vn1) v(vtune) v(band) drive_hz swing_v vtune_v
    end
  end
end
.endc
.end
