* VCO output buffer
.subckt buffer INP INN OUTP OUTN IBIAS VCC VSS
* enable sense
Xsense PINLOW IBIAS SENSESOURCE VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; trips near 1 V on the pin
Xsensedegeneration SENSESOURCE VSS VSS rppd w=0.5u l=13.3u ; 7 kohm, trip 0.2 to 0.35 V below the pin level
Xsensepullup VCC PINLOW VSS rppd w=0.5u l=97u ; 50 kohm, 40 uA when on
Xpinpulldown IBIAS PINLOW VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1 ; 10 uA, empties the pin when off
Xdelay IBIAS DELAY VSS rppd w=0.5u l=97u ; 50 kohm, half the copy base lag
Xdelaycapacitor DELAY VSS cap_cmim w=8.2u l=8.2u ; 0.1 pF, 5 ns
Xdelaysense DELAYLOW DELAY DELAYSOURCE VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; trips near 1 V on the delayed pin
Xdelaydegeneration DELAYSOURCE VSS VSS rppd w=0.5u l=13.3u ; 7 kohm as pin sense
Xdelaypullup VCC DELAYLOW VSS rppd w=0.5u l=97u ; 50 kohm, 40 uA when on
* enable nor gate
Xenablepin NORMIDDLE PINLOW VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ; nor pull-up
Xenabledelay ENABLE DELAYLOW NORMIDDLE VCC sg13_hv_pmos w=4u l=0.45u ng=1 ; nor pull-up
Xdisablepin ENABLE PINLOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; pin low disables at once
Xdisabledelay ENABLE DELAYLOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; waits for the copy base
Xgatepullup GATE ENABLE VCC VCC sg13_hv_pmos w=10u l=0.45u ng=2 ; fast header turn-off
Xgatepulldown GATE ENABLE VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; slow header turn-on, rail ramps with the sinks
* switched rail
Xheader RAIL GATE VCC VCC sg13_hv_pmos w=800u l=0.45u ng=80 ; 8 ohm, 0.07 V at 8.6 mA
Xrailpulldown RAIL GATE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds rail low when off
Xrailbypass RAIL VSS cap_cmim w=36u l=36u ; 2 pF rail bypass
Xsoftstart GATE RAIL cap_cmim w=18u l=18u ; 0.5 pF, rail ramps in about 10 ns
* reference diode
Xreference IBIAS IBIAS REFERENCEEMITTER VSS npn13G2 Nx=1 ; 100 uA at low density
Xreferencedegeneration REFERENCEEMITTER VSS VSS rppd w=1u l=21.4u ; 5.6 kohm, 0.55 V at 100 uA
* copy to pmos mirror
Xcopy COPYCOLLECTOR COPYBASE COPYEMITTER VSS npn13G2 Nx=1 ; 100 uA copy, outlasts the rail
Xcopybase IBIAS COPYBASE VSS rppd w=0.5u l=97u ; 50 kohm, limits copy base current before the rail
Xcopybasecapacitor COPYBASE VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF, 10 ns lag
Xcascode MIRRORGATE RAIL COPYCOLLECTOR VSS sg13_hv_nmos w=16u l=0.45u ng=2 ; copy unloaded before the rail
Xcopydegeneration COPYEMITTER VSS VSS rppd w=1u l=21.4u ; 5.6 kohm as reference
Xmirrorinput MIRRORGATE MIRRORGATE RAIL RAIL sg13_hv_pmos w=20u l=0.45u ng=2 ; 100 uA diode, small gate for speed
Xmirroroutput SINKBUS MIRRORGATE RAIL RAIL sg13_hv_pmos w=70u l=0.45u ng=7 ; 350 uA, 3.5 times the diode
Xkeeper RAIL SINKBUS VSS rppd w=0.5u l=48u ; 25 kohm, 50 uA keeps sinks on with the rail
* sink reference
Xsinkreference SINKBUS SINKBUS SINKREFERENCEEMITTER VSS npn13G2 Nx=1 ; 400 uA, one tenth of a sink
Xsinkreferencedegeneration SINKREFERENCEEMITTER VSS VSS rppd w=1u l=4.2u ; 1.15 kohm, sets 4 mA sinks
Xbusbypass SINKBUS VSS cap_cmim w=13u l=13u ; 0.25 pF sink bus bypass
* follower base bias
Xbiastop RAIL BIAS VSS rppd w=0.5u l=3.6u ; 2 kohm, divider top
Xbiasbottom BIAS VSS VSS rppd w=0.5u l=32.9u ; 17 kohm, bias at 0.9 of the rail
Xbiascapacitor BIAS RAIL cap_cmim w=18u l=18u ; 0.5 pF, bias follows rail steps
* positive side
Xcouplep INP TAPP cap_cmim w=5.5u l=5.5u ; 47 fF divider top
Xbasep BIAS TAPP VSS rppd w=0.5u l=12u ; 6.3 kohm base feed
Xstopperp TAPP BASEP VSS rppd w=2u l=1.8u ; 270 ohm cancels follower negative resistance
Xfollowerp COLLECTORP BASEP OUTP VSS npn13G2 Nx=4 sw_nqs=1 ; 4 mA near peak fT
Xcollectorp RAIL COLLECTORP VSS rppd w=10u l=1.85u ; 55 ohm, 0.22 V at 4 mA
Xsinkp OUTP SINKBUS SINKEMITTERP VSS npn13G2 Nx=4 sw_nqs=1 ; 4 mA sink
Xsinkdegenerationp SINKEMITTERP VSS VSS rppd w=8u l=2.8u ; 100 ohm, 0.4 V at 4 mA
* negative side
Xcouplen INN TAPN cap_cmim w=5.5u l=5.5u ; 47 fF divider top
Xbasen BIAS TAPN VSS rppd w=0.5u l=12u ; 6.3 kohm base feed
Xstoppern TAPN BASEN VSS rppd w=2u l=1.8u ; 270 ohm cancels follower negative resistance
Xfollowern COLLECTORN BASEN OUTN VSS npn13G2 Nx=4 sw_nqs=1 ; 4 mA near peak fT
Xcollectorn RAIL COLLECTORN VSS rppd w=10u l=1.85u ; 55 ohm, 0.22 V at 4 mA
Xsinkn OUTN SINKBUS SINKEMITTERN VSS npn13G2 Nx=4 sw_nqs=1 ; 4 mA sink
Xsinkdegenerationn SINKEMITTERN VSS VSS rppd w=8u l=2.8u ; 100 ohm, 0.4 V at 4 mA
.ends buffer
