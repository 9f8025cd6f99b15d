* Tail bias and references
.subckt bias IREF EN MIRROR TAIL VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC VSS

* reference leg
XRPIN IREF REF_COLLECTOR VSS rppd w=1u l=3.62u ; 1 kohm sets the pin near 1.3 V
XQREF REF_COLLECTOR NPN_BIAS REF_EMITTER VSS npn13G2 Nx=4 ; 95 uA at 24 uA per unit
XRREF REF_EMITTER VSS VSS rppd w=2u l=7.47u ; 1 kohm, 0.1 V degeneration
XMHREF IREF REF_COLLECTOR NPN_BIAS VSS sg13_lv_nmos w=10u l=0.3u ; beta helper, low gate drop keeps the pin low
XRNB NPN_BIAS VSS VSS rppd w=0.5u l=295u ; 150 kohm, helper bias about 6 uA

* bias diode leg
XQP BIAS_CASCODE NPN_BIAS BIAS_EMITTER VSS npn13G2 Nx=4 ; 100 uA, a copy of the reference
XRP BIAS_EMITTER BIAS_SWITCH VSS rppd w=2u l=7.47u ; 1 kohm, same drop as the reference
XMSWP BIAS_SWITCH EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 ; enable switch, 2 mV drop
XMCP PMOS_BIAS IREF BIAS_CASCODE VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; cascode keeps the npn VCE low
XMPR PMOS_BIAS PMOS_BIAS VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 ; 100 uA diode slews the output gates within 3 ns of EN

* always on bias leg
XQA STEADY_CASCODE NPN_BIAS STEADY_EMITTER VSS npn13G2 Nx=1 ; 25 uA, one unit of the reference
XRA STEADY_EMITTER VSS VSS rppd w=1u l=15u ; 3.9 kohm, same drop as the reference
XMCA STEADY_BIAS IREF STEADY_CASCODE VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; cascode keeps the npn VCE low
XMPA STEADY_BIAS STEADY_BIAS VCC VCC sg13_hv_pmos w=10u l=0.5u ; 25 uA bias diode, VB12 stays valid with EN low

* output currents
XMO1 IOTA1 PMOS_BIAS VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 ; 100 uA, four units
XMO2 IOTA2 PMOS_BIAS VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 ; 100 uA, four units
XMO3 IBUF PMOS_BIAS VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 ; 100 uA, four units

* floor sink
XMFP FLOOR_GATE PMOS_BIAS VCC VCC sg13_hv_pmos w=5u l=0.5u ; 12.5 uA, half a unit
XQFD FLOOR_GATE FLOOR_GATE FLOOR_REF_EMITTER VSS npn13G2 Nx=1 ; floor reference diode, one sixth of the sink
XRFD FLOOR_REF_EMITTER VSS VSS rppd w=0.5u l=22.5u ; 11.7 kohm, 0.146 V matches the sink drop plus its density step
XQFL TAIL FLOOR_GATE FLOOR_EMITTER VSS npn13G2 Nx=1 ; 75 uA, npn adds a few fF to TAIL
XRFL FLOOR_EMITTER VSS VSS rppd w=1u l=4.9u ; 1.33 kohm, 0.1 V, saturated from 0.3 V

* mirror input
XMV INPUT_DRAIN MIRROR INPUT_SOURCE VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; MIRROR input, no gate current
XRV INPUT_SOURCE INPUT_SWITCH VSS rppd w=1u l=6.95u ; 1.8 kohm, 8 to 10.6 mS from 1.8 to 7 mA after the 32 gain
XMSWV INPUT_SWITCH EN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 ; enable switch, thick oxide for the off state

* fold and ceiling
XMP1 FOLD_GATE FOLD_GATE VCC VCC sg13_hv_pmos w=80u l=0.45u ng=8 ; fold diode, tail over 32 for a fast fold pole
XRKA FOLD_GATE VSS VSS rhigh w=0.5u l=290u ; 2 uA keeps the fold gate biased at every EN level, 64 uA of tail
XMLIM INPUT_DRAIN LIMIT_GATE FOLD_GATE FOLD_GATE sg13_hv_pmos w=80u l=0.45u ng=8 ; saturates at 0.3 mA, the ceiling
XMP2 MIRROR_INPUT FOLD_GATE VCC VCC sg13_hv_pmos w=80u l=0.45u ng=8 ; tail over 32
XMP3 REPLICA FOLD_GATE VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4 ; tail over 64, small gate load on the fold

* ceiling reference
XMR1 LIMIT_REPLICA LIMIT_REPLICA VCC VCC sg13_hv_pmos w=10u l=0.45u ; fold diode over 8
XMR2 LIMIT_GATE LIMIT_GATE LIMIT_REPLICA LIMIT_REPLICA sg13_hv_pmos w=10u l=0.45u ; ceiling device over 8
XQL LIMIT_GATE NPN_BIAS LIMIT_EMITTER VSS npn13G2 Nx=1 ; 38 uA sets the ceiling at 256 times, V_CE down to 0.25 V at ss_cold with its beta intact
XRL LIMIT_EMITTER VSS VSS rppd w=1u l=8.45u ; 2.2 kohm, always on, so XCL is charged before EN rises
XCL LIMIT_GATE VCC cap_cmim w=57.7u l=57.7u ; 5 pF, reference noise rolls off from about 4 MHz. A return to the fold gate would shunt 12% of the fold current from 1 to 10 MHz.

* tail mirror
XMIR MIRROR_INPUT MIRROR_INPUT TAIL_BASE TAIL EN VCC VSS tail_mirror ; helper loop closed here, the bias_ac bench opens it

* replica
XMRF REPLICA STEADY_BIAS VCC VCC sg13_hv_pmos w=10u l=0.5u ; 25 uA floor
XQREP REPLICA REPLICA REPLICA_EMITTER VSS npn13G2 Nx=1 ; replica of Q1 at tail over 64
XRREP REPLICA_EMITTER VSS VSS rppd w=1u l=3.62u ; 1 kohm, 16 mV per mA of tail flattens the set point

* x sets VB12 minus VTAIL_REF as x times VBE, x = XRX2 over XRX1 plus XRX2, trim with XRX1
XRX1 REPLICA X_TAP VSS rppd w=0.5u l=12.3u ; 6.25 kohm, 22 uA from the replica
XRX2 X_TAP VSS VSS rppd w=0.5u l=60.9u ; 30.9 kohm, x = 0.832

* sum of VTAIL_REF and x VBE
XRS1 VTAIL_REF SUM VSS rppd w=0.5u l=137.8u ; 70 kohm plus the 4.65 kohm source, 40 MHz at the input gate
XRS2 X_TAP SUM VSS rppd w=0.5u l=136.5u ; 69.4 kohm plus the 5.25 kohm source

* VB12 amplifier
XAMP SUM FEEDBACK FEEDBACK VB12 STEADY_BIAS VCC VSS vb12_amp ; loop closed here, the bias_ac bench opens it

* reference string
XRC1 VCC VCM_REF VSS rppd w=1u l=39.8u ; 10.1 kohm, 100 uA string, stiff against the sum's load
XRC2 VCM_REF VTAIL_REF VSS rppd w=1u l=39.8u ; 10.1 kohm, VCM_REF midway
XRC3 VTAIL_REF VSS VSS rppd w=1u l=23.2u ; 6.04 kohm, 0.23 of VCC keeps the tail npns out of saturation
XCT VTAIL_REF VSS cap_cmim w=57.7u l=57.7u ; 5 pF, 23 ns on the 4.65 kohm tap
XCCM VCM_REF VSS cap_cmim w=26u l=26u ; 1 pF, 6 ns
.ends bias

* Tail mirror with its beta helper
* REF_IN and HELPER_BASE are one net in the bias block.
.subckt tail_mirror REF_IN HELPER_BASE TAIL_BASE TAIL EN VCC VSS
XQD MIRROR_COLLECTOR TAIL_BASE MIRROR_EMITTER VSS npn13G2 Nx=1 ; tail reference, tail over 32 at half the output density
XQDD REF_IN REF_IN MIRROR_COLLECTOR VSS npn13G2 Nx=1 ; diode drop keeps the reference VCE low
XRD MIRROR_EMITTER VSS VSS rppd w=1.8u l=5.3u ; 0.8 kohm, 8 times the leg plus the 18 mV density step
XQH HELPER_COLLECTOR HELPER_BASE TAIL_BASE VSS npn13G2 Nx=2 ; beta helper, npn gm holds the base to a few GHz
XRH VCC HELPER_COLLECTOR VSS rppd w=2u l=13u ; 1.8 kohm keeps the helper V_CE under 1.6 V
XCH HELPER_COLLECTOR VSS cap_cmim w=18u l=18u ; 0.5 pF holds the collector through the EN edge
XRHS VCC REF_IN VSS rhigh w=0.5u l=86u ; about 4 uA keeps the helper on with EN low, so its V_CE stays under 1.6 V
XRTB TAIL_BASE VSS VSS rppd w=1u l=9u ; 2.3 kohm, 0.4 mA helper bias holds the base to a few GHz
XCTB TAIL_BASE VSS cap_cmim w=36.5u l=36.5u ; 2 pF divides the C_bc ripple from TAIL, the largest part of the feedthrough
XRMT REF_IN TAIL_BASE VSS rppd w=0.5u l=590.6u ; 300 kohm defines the mirror at zero current
XCM REF_IN VSS cap_cmim w=14u l=14u ; 0.3 pF, damps the helper loop at enable
XQT1 TAIL TAIL_BASE TAIL_EMITTER1 VSS npn13G2 Nx=4 ; 2.4 mA at the ceiling, 16 units in all keep C_bc and C_cs low
XRT1 TAIL_EMITTER1 TAIL_SWITCH1 VSS rppd w=6u l=1.47u ; 75 ohm, 0.18 V at the ceiling
XMT1 TAIL_SWITCH1 EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; enable switch, about 25 mV at the ceiling
XQT2 TAIL TAIL_BASE TAIL_EMITTER2 VSS npn13G2 Nx=4 ; 2.4 mA at the ceiling
XRT2 TAIL_EMITTER2 TAIL_SWITCH2 VSS rppd w=6u l=1.47u ; 75 ohm, 0.18 V at the ceiling
XMT2 TAIL_SWITCH2 EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; enable switch, about 25 mV at the ceiling
XQT3 TAIL TAIL_BASE TAIL_EMITTER3 VSS npn13G2 Nx=4 ; 2.4 mA at the ceiling
XRT3 TAIL_EMITTER3 TAIL_SWITCH3 VSS rppd w=6u l=1.47u ; 75 ohm, 0.18 V at the ceiling
XMT3 TAIL_SWITCH3 EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; enable switch, about 25 mV at the ceiling
XQT4 TAIL TAIL_BASE TAIL_EMITTER4 VSS npn13G2 Nx=4 ; 2.4 mA at the ceiling
XRT4 TAIL_EMITTER4 TAIL_SWITCH4 VSS rppd w=6u l=1.47u ; 75 ohm, 0.18 V at the ceiling
XMT4 TAIL_SWITCH4 EN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ; enable switch, about 25 mV at the ceiling
.ends tail_mirror

* VB12 amplifier with its feedback divider
* FB_TAP and FB_IN are one net in the bias block.
.subckt vb12_amp INP FB_TAP FB_IN OUT BIAS VCC VSS
XRF1 OUT FB_TAP VSS rppd w=0.5u l=98.3u ; 50 kohm, gain of two
XRF2 FB_TAP VSS VSS rppd w=0.5u l=98.3u ; 50 kohm, 13 uA divider
XCF1 OUT FB_TAP cap_cmim w=14.6u l=14.6u ; 0.32 pF, flat divider at high frequency
XCF2 FB_TAP VSS cap_cmim w=13u l=13u ; 0.25 pF plus about 65 fF of input gate matches XCF1
XMAT AMP_TAIL BIAS VCC VCC sg13_hv_pmos w=10u l=0.5u ; 25 uA, slew and bandwidth
XMA1 AMP_MIRROR FB_IN AMP_TAIL AMP_TAIL sg13_hv_pmos w=20u l=2u ng=2 ; input pair, long for gain
XMA2 AMP_OUT INP AMP_TAIL AMP_TAIL sg13_hv_pmos w=20u l=2u ng=2 ; input pair, long for gain
XMA3 AMP_MIRROR AMP_MIRROR VSS VSS sg13_hv_nmos w=10u l=2u ; mirror load, long for gain
XMA4 AMP_OUT AMP_MIRROR VSS VSS sg13_hv_nmos w=10u l=2u ; mirror load, long for gain
XMA5 OUT AMP_OUT VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 ; output sink, 2 mS puts the second pole near 130 MHz on 2 pF
XMA6 OUT BIAS VCC VCC sg13_hv_pmos w=60u l=0.5u ng=6 ; 150 uA output source
XRZ AMP_OUT AMP_ZERO VSS rppd w=0.5u l=18.6u ; 9.6 kohm, zero in the left half plane
XCC AMP_ZERO OUT cap_cmim w=12.1u l=12.1u ; 0.22 pF Miller, 27 MHz loop. A faster VB12 loop rang with the tail loop at 36 MHz in the running low band
XCVB OUT VSS cap_cmim w=36.5u l=36.5u ; 2 pF takes the charge that the tank's common-mode step couples through C_bias
.ends vb12_amp
