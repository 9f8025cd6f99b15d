* Common-mode loop amplifier
.subckt ota_cm INP INN OUT IBIAS VCC VSS

* bias reference
XRLIFT IBIAS REF VSS rppd w=1u l=11u         ; 3 kohm lifts the pin 0.3 V above the mirror base
XQREF REF REF REFE VSS npn13G2 Nx=5         ; 100 uA at 20 uA per unit
XRREF REFE VSS VSS rppd w=2u l=9u           ; 1.2 kohm, 0.12 V degeneration

* pmos reference branch
XQMIR CASM REF MIRE VSS npn13G2 Nx=1        ; 20 uA, same density as the reference
XRMIR MIRE VSS VSS rppd w=1u l=22.8u        ; 6 kohm, 0.12 V degeneration
XMCASM PREF IBIAS CASM VSS sg13_hv_nmos w=40u l=0.5u   ; gate on the pin keeps QMIR under 0.6 V V_CE
XMPREF PREF PREF VCC VCC sg13_hv_pmos w=10u l=0.5u     ; 20 uA diode, short for a fast start

* cascode gate
XMGATE GATE PREF VCC VCC sg13_hv_pmos w=30u l=0.5u     ; 60 uA, the gate settles about 10 ns after the pin
XMGDIO GATE GATE GATES VSS sg13_hv_nmos w=24u l=0.5u   ; density of the cascodes
XQGDIO GATES GATES GATEE VSS npn13G2 Nx=2             ; V_BE part of the collector level
XRGATE GATEE VSS VSS rppd w=0.5u l=19.85u             ; 10.4 kohm, collectors near 1.35 V
XRGBLEED GATE VSS VSS rhigh w=0.5u l=383u            ; 1 Mohm holds the gate at VSS while disabled, pMOS leakage lifts it to 1 V at ff_cold

* strongly degenerated input pair
XQINP COLP INP EMP VSS npn13G2 Nx=1         ; 50 uA per side
XQINN COLN INN EMN VSS npn13G2 Nx=1         ; matched to XQINP
XREP EMP TAILN VSS rppd w=1u l=9.3u         ; 2.5 kohm, 0.3 V of input per 50 uA
XREN EMN TAILN VSS rppd w=1u l=9.3u         ; matched to XREP
XRDEL GATE TAILG VSS rhigh w=0.5u l=23u               ; 60 kohm, with XCDEL the tail follows the cascode gate by about 4 ns
XCDEL TAILG VSS cap_cmim w=5.8u l=5.8u                ; 50 fF, small so that it does not slow the gate
XMCTAIL TAILN TAILG TAILC VSS sg13_hv_nmos w=10u l=0.5u   ; shields the tail while disabled, a switch once the gate is up
XQTAIL TAILC REF TAILE VSS npn13G2 Nx=5     ; 100 uA tail, same density as the reference
XRTAIL TAILE VSS VSS rppd w=2u l=9u         ; 1.2 kohm, 0.12 V degeneration

* cascodes
XMCASP LOADP GATE COLP VSS sg13_hv_nmos w=20u l=0.5u   ; holds the pair collectors near 1.35 V
XMCASN LOADN GATE COLN VSS sg13_hv_nmos w=20u l=0.5u   ; matched to XMCASP
XRBLP COLP TAILN VSS rhigh w=0.5u l=383u              ; 1 Mohm keeps the collector of a steered-off side near 1.7 V, not up at the cascode gate
XRBLN COLN TAILN VSS rhigh w=0.5u l=383u              ; matched to XRBLP

* diode loads
XMLDP LOADP LOADP VCC VCC sg13_hv_pmos w=96u l=0.6u    ; 50 uA diode, low V_dsat for the output
XMLDN LOADN LOADN VCC VCC sg13_hv_pmos w=96u l=0.6u    ; matched to XMLDP

* output mirrors
XMOUTP OUT LOADP VCC VCC sg13_hv_pmos w=192u l=0.6u   ; pull-up, ratio 2, reaches VCC - 0.05 V at 30 uA
XMCOPN DOWN LOADN VCC VCC sg13_hv_pmos w=96u l=0.6u    ; ratio 1 copy
XMDDIO DOWN DOWN VSS VSS sg13_hv_nmos w=4u l=1u        ; pull-down diode
XMOUTN OUTC DOWN VSS VSS sg13_hv_nmos w=8u l=1u        ; pull-down, ratio 2
XMOUTC OUT GATE OUTC VSS sg13_hv_nmos w=40u l=0.5u     ; cascode raises the output resistance

* output held near 0.85 VCC while disabled
* With IBIAS off nothing else defines SC. The level puts the tank common mode within about 0.2 V of
* VCM_REF once the tail current flows, so the swing never grows on a low common mode.
XRKEEPUP VCC OUT VSS rhigh w=0.5u l=55u     ; 150 kohm, with XRKEEPDN about 3 uA
XRKEEPDN OUT VSS VSS rhigh w=0.5u l=311u    ; 810 kohm, 127 kohm against the 40 dB output

* compensation
XCC OUT VSS cap_cmim w=34u l=34u            ; 1.73 pF, 35 MHz loop at ss_cold
.ends ota_cm
