Core negative conductance at 20 GHz

* Bias the drawn core ideally at the start-up tail current, with the coil model
.param vdd = 2.5
.param itail = 2m
.param vsc = 1.9
.param vb = 1.1
VCC VCC 0 {vdd}
VSC SC 0 {vsc}
VB VB12 0 {vb}
ITAIL TAIL 0 {itail}
XCOIL TANKP TANKN PC SECP SECN SC TP TN 0 coil
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC 0 vco_core

* Drive a differential test current into the tank
IP 0 TANKP dc 0 ac 0.5
IN 0 TANKN dc 0 ac 0.5 180

.control
set num_threads=1
op
let vtail = v(tail)
let vtank = v(tankp)
echo "tail_v = $&vtail"
echo "tank_v = $&vtank"
ac lin 1 20e9 20e9
let y = 0.5/(v(tankp)-v(tankn))
let g = -real(y)*1000
echo "gneg_ms = $&g"
.endc
.end
