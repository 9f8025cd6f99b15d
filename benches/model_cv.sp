Tuning network capacitance over VTUNE for the model, both bands, two swings
* The model bench adds the corner's header and netlist after this title line.
* Each run drives the third-winding ends with a differential sine about the centre tap and keeps
* v(tp), v(tn), i(vp), i(vn), v(vtune) and v(band); the bench takes the fundamental of the current.

* supply and band pin through the bench source resistance
VCC VCC 0 {vdd}
VBANDS BANDS 0 {vlogic}
RBAND BANDS BAND 1k
* VTUNE held stiff: the drive pumps charge onto the varactors' VTUNE side, which the 1 kohm pin
* filter would take 3 ns to return, and the oscillator's steady state has none of it
VTUNES VTUNES 0 1.2
RTUNE VTUNES VTUNE 1

* device under test, winding ends driven about the centre tap
XDUT TP TN TC VTUNE BAND VCC 0 tune_net
VP TP TC dc 0 sin(0 0.3 20e9)
VN TN TC dc 0 sin(0 -0.3 20e9)

.control
set appendwrite
let vbands_high = @vbands[dc]
set vhigh = "$&vbands_high"
* bands 0 and 1 near their centres, each at 0.6 and 1.2 V differential peak
foreach band 0 1
  if $band = 0
    set freq = 20.85e9
    alter vbands dc = 0
  else
    set freq = 18.35e9
    alter vbands dc = $vhigh
  end
  foreach half 0.3 0.6
    alter @vp[sin] = [ 0 $half $freq ]
    alter @vn[sin] = [ 0 -$half $freq ]
    foreach vtune 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5
      alter vtunes dc = $vtune
      tran 1p 300p 0 1p
      let drive_hz = 0 * time + $freq
      write model_cv.raw v(tp) v(tn) i(vp) i(vn) v(vtune) v(band) drive_hz
    end
  end
end
.endc
.end
