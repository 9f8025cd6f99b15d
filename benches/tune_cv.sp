Tuning network differential capacitance and Q at 20 GHz
.param band=1 vtune=1.2 vdd=2.5 vlogic=1.2

* supply, band and tuning pins through bench source resistances
VCC VCC 0 {vdd}
VBAND BANDS 0 {band*vlogic}
RBAND BANDS BAND 1k
VTUNES VTUNES 0 {vtune}
RTUNE VTUNES VTUNE 1k

* device under test, winding ends driven differentially about the centre tap
XDUT TP TN TC VTUNE BAND VCC 0 tune_net
VP TP TC dc 0 ac 0.5
VN TN TC dc 0 ac 0.5 180

.control
set num_threads=1
let omega = 2 * 3.14159265358979 * 20e9

* sweep VTUNE over the three points
alter vtunes dc = 0.2
ac lin 1 20g 20g
let y = -i(vp)
let c = imag(y) / omega * 1e15
let q = imag(y) / real(y)
set c1 = "$&c"
set q1 = "$&q"
alter vtunes dc = 1.2
ac lin 1 20g 20g
let y = -i(vp)
let c = imag(y) / omega * 1e15
let q = imag(y) / real(y)
set c2 = "$&c"
set q2 = "$&q"
alter vtunes dc = 2.2
ac lin 1 20g 20g
let y = -i(vp)
let c = imag(y) / omega * 1e15
let q = imag(y) / real(y)
set c3 = "$&c"
set q3 = "$&q"

* print the figures
let cmax = $c1
let cmin = $c3
let swing = cmax - cmin
let qa = ($q1 + $q2 - abs($q1 - $q2)) / 2
let qmin = (qa + $q3 - abs(qa - $q3)) / 2
echo "cdiff_v02_ff = $c1"
echo "cdiff_v12_ff = $c2"
echo "cdiff_v22_ff = $c3"
echo "q_v02 = $q1"
echo "q_v12 = $q2"
echo "q_v22 = $q3"
echo "cdiff_max_ff = $&cmax"
echo "cdiff_min_ff = $&cmin"
echo "cdiff_swing_ff = $&swing"
echo "q_min = $&qmin"
.endc
.end
