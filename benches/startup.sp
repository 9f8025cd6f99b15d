VCO start-up from an EN edge
.param band=1 vtune=1.2 inoise=1u enop=1 tnoise=15n hold=0
.include cells/vco_top.sp

* supply and bench pins
VCC VCC 0 {vdd}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VEN ENS 0 pulse({vlogic*enop} {vlogic} 5n 100p 100p 1 2)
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

* tank noise, sized below from .noise, 10 ps samples from 10 ns after the EN edge
INOISE xvco.tankp xvco.tankn dc 0 ac 1 trrandom(2 10p {tnoise} {inoise} 0)

* optional hold of TAIL at 0.8 V, above VTAIL_REF, released at the EN edge
VHOLD HOLDS 0 0.8
VHOLDCONTROL HOLDCONTROL 0 pwl(0 {hold*(1-enop)} 5n {hold*(1-enop)} 5.1n 0)
SHOLD xvco.tail HOLDS HOLDCONTROL 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.option method=trap reltol=1e-3
.control
* size the tank noise from the enabled operating point
op
noise v(xvco.tankp, xvco.tankn) INOISE lin 3 19e9 21e9
setplot noise1
let density = mean(inoise_spectrum)
let sd = density * sqrt(1 / (2 * 10e-12))
echo "noise: tank current density $&density A/rtHz, sample sd $&sd A"
alterparam inoise = $&sd
alterparam enop = 0
reset
save v(xvco.tankp) v(xvco.tankn)
tran 2p 100n 0 2p
write startup.raw v(xvco.tankp) v(xvco.tankn)
.endc
.end
