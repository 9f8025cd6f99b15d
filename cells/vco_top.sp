* VCO top level
.subckt vco_top VCC VSS IREF EN BAND VTUNE OUTP OUTN injtail=0 injcm=0 tinj=0
+ ft1=10e6 ft2=30e6 ft3=50e6 ft4=70e6 fc1=20e6 fc2=40e6 fc3=60e6 fc4=90e6

* tank transformer
XCOIL TANKP TANKN PC SECP SECN SC TP TN TC coil

* oscillator and tuning
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC VSS vco_core
XTUNE TP TN TC VTUNE BAND VCC VSS tune_net

* bias and the two loops
XBIAS IREF EN MIRROR TAIL VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC VSS bias
XOTAT VTAIL_REF TAILSENSE MIRROR IOTA1 BAND VCC VSS ota_tail
XOTAC VCM_REF PCSENSE SC IOTA2 VCC VSS ota_cm

* output buffer
XBUF TANKP TANKN OUTP OUTN IBUF VCC VSS buffer

* loop-gain injection points
* Each is a short unless the loops bench sets an amplitude. Four tones a loop start at tinj, the tail
* loop's at ft1 to ft4 and the common-mode loop's at fc1 to fc4.
VINJT1 TAILSENSE TAILI1 dc 0 sin(0 {injtail} {ft1} {tinj})
VINJT2 TAILI1 TAILI2 dc 0 sin(0 {injtail} {ft2} {tinj})
VINJT3 TAILI2 TAILI3 dc 0 sin(0 {injtail} {ft3} {tinj})
VINJT4 TAILI3 TAIL dc 0 sin(0 {injtail} {ft4} {tinj})
VINJC1 PCSENSE PCI1 dc 0 sin(0 {injcm} {fc1} {tinj})
VINJC2 PCI1 PCI2 dc 0 sin(0 {injcm} {fc2} {tinj})
VINJC3 PCI2 PCI3 dc 0 sin(0 {injcm} {fc3} {tinj})
VINJC4 PCI3 PC dc 0 sin(0 {injcm} {fc4} {tinj})

* estimated wire loads
XWVB VB12 VSS cparasitic c=5f
XWMI MIRROR VSS cparasitic c=5f
XWSC SC VSS cparasitic c=5f
XWPC PCSENSE VSS cparasitic c=5f
XWTS TAILSENSE VSS cparasitic c=5f
.ends vco_top
