Short whole-VCO transient for the model's agreement, EN high from the start
* The model bench adds the corner's header and netlist after this title line; band and vtune
* come from the header. The run starts at the operating point with EN already high (the tail
* mirror at its ceiling, since nothing oscillates yet) and a 20 ps differential kick into the
* tank, so that the oscillation is up within about 2 ns instead of the 55 ns of an EN edge.
* The bench reads the frequency over 4 to 10 ns and fails if the window's halves differ by more
* than 0.2%. In 40 ns records at tt the frequency stayed within 0.2% of its 38 ns value from 4 ns
* on, at the ceiling current and from a regulated start alike; the amplitude here is the
* ceiling's, above the regulated one, and the 1 kohm VTUNE pin still relaxes for a few ns.
.include cells/vco_top.sp

* supply and bench pins, as in the tune bench with EN held high
VCC VCC 0 {vdd}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VENS ENS 0 {vlogic}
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

* differential kick, 80 fC
IKICK xvco.tankp xvco.tankn pulse(0 4m 20p 10p 10p 10p 1)

.control
op
let vb12_op = v(xvco.vb12)
let pc_op = v(xvco.pc)
let tail_op = v(xvco.tail)
let mirror_op = v(xvco.mirror)
echo "bias: vb12 $&vb12_op pc $&pc_op tail $&tail_op mirror $&mirror_op"
tran 2p 10n 0 2p
write model_tran.raw v(xvco.tankp) v(xvco.tankn) v(xvco.tail) v(xvco.mirror)
.endc
.end
