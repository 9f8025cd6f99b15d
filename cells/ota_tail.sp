* Tail loop amplifier
.subckt ota_tail INP INN OUT IBIAS BAND VCC VSS

* bias reference
XRLIFT IBIAS REF VSS rppd w=1u l=11u         ; 3 kohm lifts the pin 0.3 V above the mirror base
XQREF REF REF REFE VSS npn13G2 Nx=5         ; 100 uA at 20 uA per unit
XRREF REFE VSS VSS rppd w=2u l=9u           ; 1.2 kohm, 0.12 V degeneration

* pmos reference branch
XQMIR CASM REF MIRE VSS npn13G2 Nx=2        ; 40 uA, same density as the reference
XRMIR MIRE VSS VSS rppd w=1u l=11.4u        ; 3 kohm, 0.12 V degeneration
XMCASM PREF IBIAS CASM VSS sg13_hv_nmos w=40u l=0.5u   ; gate on the pin keeps QMIR under 0.6 V V_CE
XMPREF PREF PREF VCC VCC sg13_hv_pmos w=20u l=0.5u     ; 40 uA diode, short gates settle within 3 ns of the pin

* cascode gate
XMGATE GATE PREF VCC VCC sg13_hv_pmos w=5u l=0.5u      ; 10 uA
XMGDIO GATE GATE GATES VSS sg13_hv_nmos w=10u l=0.5u   ; density of the cascodes
XQGDIO GATES GATES GATEE VSS npn13G2 Nx=1             ; V_BE tracks the pair
XRGATE GATEE VSS VSS rppd w=0.5u l=91u                ; 47 kohm, cascode sources near 1.2 V

* level shift, inputs see gates only
XMSRCP SHIFTP PREF VCC VCC sg13_hv_pmos w=5u l=0.5u    ; 10 uA
XMSRCN SHIFTN PREF VCC VCC sg13_hv_pmos w=5u l=0.5u    ; matched to XMSRCP
XMFOLP VSS INP SHIFTP SHIFTP sg13_hv_pmos w=10u l=0.5u ; shift near 0.8 V
XMFOLN VSS INN SHIFTN SHIFTN sg13_hv_pmos w=10u l=0.5u ; matched to XMFOLP

* degenerated input pair
XQINP COLP SHIFTP EMP VSS npn13G2 Nx=1      ; 15 uA per side
XQINN COLN SHIFTN EMN VSS npn13G2 Nx=1      ; matched to XQINP
XREP EMP TAILN VSS rppd w=1u l=2.35u        ; 0.64 kohm, gm 0.42 mS with 1.73 kohm of r_e
XREN EMN TAILN VSS rppd w=1u l=2.35u        ; matched to XREP
XQTAIL TAILN REF TAILE VSS npn13G2 Nx=2     ; 30 uA tail sets the slew, 0.15 mA/ns of tail current
XRTAIL TAILE VSS VSS rppd w=1u l=15.2u      ; 4 kohm, 0.12 V degeneration

* low band gain step
* The low band's tank turns less tail current into TAIL, so its loop crosses at a half to a fifth of
* the high band's. The switch between the emitters lifts gm 1.3 times there.
XMBAND EMP BAND EMN VSS sg13_lv_nmos w=20u l=0.13u   ; about 0.2 kohm with BAND high, gm 0.55 mS

* cascodes
XMCASP LOADP GATE COLP VSS sg13_hv_nmos w=10u l=0.5u   ; holds the pair collectors near 1.2 V
XMCASN LOADN GATE COLN VSS sg13_hv_nmos w=10u l=0.5u   ; matched to XMCASP

* diode loads
XMLDP LOADP LOADP VCC VCC sg13_hv_pmos w=16u l=0.5u    ; 15 uA diode, low V_dsat for the output
XMLDN LOADN LOADN VCC VCC sg13_hv_pmos w=16u l=0.5u    ; matched to XMLDP

* output mirrors
XMOUTP OUT LOADP VCC VCC sg13_hv_pmos w=16u l=0.5u     ; pull-up, ratio 1
XMCOPN DOWN LOADN VCC VCC sg13_hv_pmos w=16u l=0.5u    ; ratio 1 copy
XMDDIO DOWN DOWN VSS VSS sg13_hv_nmos w=3u l=2u        ; pull-down diode, high V_GS eases the copy V_DS
XMOUTN OUT DOWN VSS VSS sg13_hv_nmos w=3u l=2u         ; pull-down, ratio 1

* output held low while disabled
XMOFFUP OFFG VSS VCC VCC sg13_hv_pmos w=0.5u l=20u     ; about 1 uA weak pull-up
XMOFFDN OFFG IBIAS VSS VSS sg13_hv_nmos w=1u l=1u      ; pin above 1 V overrides the pull-up
XMOFF OUT OFFG VSS VSS sg13_hv_nmos w=1u l=1u          ; clamps OUT to VSS with IBIAS off

* start-up floor just under the tail mirror onset while enabled
XMFSRC FLOORG PREF VCC VCC sg13_hv_pmos w=10u l=0.5u   ; 20 uA charges the floor gate within 3 ns
XMFREP FLOORG FLOORG FLOORS VSS sg13_hv_nmos w=2u l=0.5u   ; replica of XMFLOOR
XMVREP FLOORS FLOORS FLOORE VSS sg13_hv_nmos w=16.5u l=0.45u ; replica of the mirror input device at 6 uA
XRFLOOR FLOORE VSS VSS rppd w=0.5u l=4.2u              ; 2.2 kohm, the mirror degeneration drop at 6 uA
XMFLOOR VCC FLOORG OUT VSS sg13_hv_nmos w=6u l=0.5u    ; sources the OTA's 30 uA at the floor

* floor release once the ramp is under way
* The floor must let go in the running state, where it would load OUT and leave the loop a DC gain of
* a few. The release steps OUT down through the floor device's C_gs, so it must come while MIRROR is
* still slewing up, about 25 ns after the pin comes up. A 60 ns release knocked the low band's
* amplitude 2.5% in the middle of its settling.
XMTSRC TIMER PREF VCC VCC sg13_hv_pmos w=1.25u l=0.5u  ; 2.5 uA timer current
XCTIMER TIMER VSS cap_cmim w=6.3u l=6.3u               ; 60 fF, 40 mV/ns, release device on near 0.95 V
XMTOFF TIMER OFFG VSS VSS sg13_hv_nmos w=1u l=1u       ; empties the timer with IBIAS off
XMREL FLOORG TIMER VSS VSS sg13_hv_nmos w=4u l=1u      ; pulls the floor gate to VSS

* compensation
XRZ OUT ZERO VSS rppd w=1u l=6.95u          ; 1.8 kohm, zero near 45 MHz lifts the phase at the high band's crossing
XCC ZERO VSS cap_cmim w=36u l=36u           ; 1.94 pF, 22 MHz loop in the high band and 15 mV/ns slew
.ends ota_tail
