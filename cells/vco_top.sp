* VCO top level
.subckt vco_top VCC VSS IREF EN BAND VTUNE OUTP OUTN injtail=0 injcm=0 finj1=15e6 finj2=30e6 finj3=60e6 tinj=0

* tank transformer
XCOIL TANKP TANKN PC SECP SECN SC TP TN TC coil

* oscillator and tuning
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC VSS vco_core
XTUNE TP TN TC VTUNE BAND VCC VSS tune_net

* bias and the two loops
XBIAS IREF EN MIRROR TAIL VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC VSS bias
XOTAT VTAIL_REF TAILSENSE MIRROR IOTA1 VCC VSS ota_tail
XOTAC VCM_REF PCSENSE SC IOTA2 VCC VSS ota_cm

* output buffer
XBUF TANKP TANKN OUTP OUTN IBUF VCC VSS buffer

* loop-gain injection points
* Each is a short unless the loops bench sets an amplitude, three tones from tinj on.
VINJT1 TAILSENSE TAILA dc 0 sin(0 {injtail} {finj1} {tinj})
VINJT2 TAILA TAILB dc 0 sin(0 {injtail} {finj2} {tinj})
VINJT3 TAILB TAIL dc 0 sin(0 {injtail} {finj3} {tinj})
VINJC1 PCSENSE PCA dc 0 sin(0 {injcm} {finj1} {tinj})
VINJC2 PCA PCB dc 0 sin(0 {injcm} {finj2} {tinj})
VINJC3 PCB PC dc 0 sin(0 {injcm} {finj3} {tinj})

* estimated wire loads
XWVB VB12 VSS cparasitic c=5f
XWMI MIRROR VSS cparasitic c=5f
XWSC SC VSS cparasitic c=5f
XWPC PCSENSE VSS cparasitic c=5f
XWTS TAILSENSE VSS cparasitic c=5f
.ends vco_top
