Core and buffer admittance at the tank ports for the model, at bias
* The model bench adds the corner's header and netlist after this title line, and the bias
* from the whole VCO's operating point: vb12_v, pc_v.
* Sources about PC and SC hold primary and secondary; TAIL sinks the tail current, stepped over
* the range the model may ask for. Each AC run drives one port; both ports' currents are written.

* supply and bias
VCC VCC 0 {vdd}
VB12 VB12 0 {vb12_v}
ITAIL TAIL 0 3.5m
* SC follows PC so that the common mode sits where the loop holds it
VPCREF PCREF 0 {pc_v}
ESC SC 0 PCREF PC 1000

* devices on the tank ports: core, buffer with its load
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC 0 vco_core
XBUF TANKP TANKN OUTP OUTN IBUF VCC 0 buffer
IBUF VCC IBUF 100u
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k

* port sources, differential about the centre taps
VP TANKP PC dc 0 ac 0.5
VN TANKN PC dc 0 ac 0.5 180
VSP SECP SC dc 0 ac 0
VSN SECN SC dc 0 ac 0 180

.control
set appendwrite
foreach itail 1m 2m 3.5m 5m 6.5m
  alter itail dc = $itail
  op
  let tail_op = v(tail)
  let sc_op = v(sc)
  let pc_op = v(pc)
  echo "core: itail $itail tail $&tail_op sc $&sc_op pc $&pc_op"
  * primary driven
  alter @vp[acmag] = 0.5
  alter @vn[acmag] = 0.5
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  ac lin 10 15g 24g
  let itail_a = 0 * frequency + $itail
  let drive = 0 * frequency + 1
  write model_core.raw i(vp) i(vn) i(vsp) i(vsn) itail_a drive
  * secondary driven
  alter @vp[acmag] = 0
  alter @vn[acmag] = 0
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = 0.5
  ac lin 10 15g 24g
  let itail_a = 0 * frequency + $itail
  let drive = 0 * frequency + 2
  write model_core.raw i(vp) i(vn) i(vsp) i(vsn) itail_a drive
end
.endc
.end
