Short whole-VCO transient for the model's agreement, EN high from the start
* The model bench adds the corner's header and netlist after this title line; band and vtune
* come from the header. The run starts at the operating point with EN already high (the tail
* mirror at its ceiling, since nothing oscillates yet) and a 20 ps differential kick into the
* tank, so that the oscillation is up within about 2 ns instead of the 30 to 45 ns of an EN edge.
* The bench reads the frequency over 4 to 10 ns and fails if the window's halves differ by more
* than 0.2%. It also reads the state there, which the model's tables are then driven at: the
* amplitude, the windings' harmonics and centre-tap ripple, the tail current and the bias nodes.
* That state is the ceiling current's, not the tail loop's regulated one.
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

.include benches/tail.inc
.control
* tank, secondary and bias nodes, besides the tail npns' currents saved above
save v(xvco.tankp) v(xvco.tankn) v(xvco.secp) v(xvco.secn) v(xvco.tp) v(xvco.tn) v(xvco.pc) v(xvco.sc) v(xvco.vb12) v(xvco.tail) v(xvco.mirror) v(vtune)
op
let vb12_op = v(xvco.vb12)
let pc_op = v(xvco.pc)
let tail_op = v(xvco.tail)
let mirror_op = v(xvco.mirror)
echo "bias: vb12 $&vb12_op pc $&pc_op tail $&tail_op mirror $&mirror_op"
tran 2p 10n 0 2p
let itail_a = @q.xvco.xbias.xqfl.qnpn13g2[ic] + @q.xvco.xbias.xmir.xqt1.qnpn13g2[ic] + @q.xvco.xbias.xmir.xqt2.qnpn13g2[ic] + @q.xvco.xbias.xmir.xqt3.qnpn13g2[ic] + @q.xvco.xbias.xmir.xqt4.qnpn13g2[ic]
write model_tran.raw v(xvco.tankp) v(xvco.tankn) v(xvco.secp) v(xvco.secn) v(xvco.tp) v(xvco.tn) v(xvco.pc) v(xvco.sc) v(xvco.vb12) v(xvco.tail) v(xvco.mirror) v(vtune) itail_a
.endc
.end
