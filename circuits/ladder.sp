* R-2R current-division ladder
.subckt ladder A VG T1 T2 T3 T4 T5 T6 T7 TT VSS
* Units are W=8 L=13 (104 um^2, outside the bin 4 um <= L < 8 um where the kit's mismatch doubles).
* Leg widths are trimmed section by section: with equal units the kit models give every leg about 51.3 %
* of its node current (leg 1 +260 nA at tt), and the deeper sections, in weaker inversion, less. The bias
* block's replica ladder carries the same widths.
* Matching of leg 1 against the rest, by hand from 3.36 mV.um: sigma(Vt) = 0.33 mV a unit, gm/I = 5.1/V at
* 10 uA with the source at node A (tt, 6.3/V at ss -40 C), so 0.17 % a unit (0.21 %). Leg 1 takes half of
* its own error and half of the rest's (about 0.12 %): sigma(I1) = 5 uA * sqrt(0.17^2 + 0.12^2) % = 10.4 nA
* at tt and 12.8 nA at ss -40 C, against 12 nA. W=13 L=8 units (gm/I = 8.7/V) would give about 17 nA.

* section 1
XML1 T1 VG A VSS sky130_fd_pr__nfet_01v8 W=7.33 L=13 ad=2.1257 as=2.1257 pd=15.2400 ps=15.2400
* leg 1 (2R), width trimmed for an even split at tt
XMS1A N2 VG A VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1B N2 VG A VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 2
XML2 T2 VG N2 VSS sky130_fd_pr__nfet_01v8 W=7.18 L=13 ad=2.0822 as=2.0822 pd=14.9400 ps=14.9400
* leg 2 (2R), width trimmed for an even split at tt
XMS2A N3 VG N2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2B N3 VG N2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 3
XML3 T3 VG N3 VSS sky130_fd_pr__nfet_01v8 W=7.175 L=13 ad=2.0807 as=2.0807 pd=14.9300 ps=14.9300
* leg 3 (2R), width trimmed for an even split at tt
XMS3A N4 VG N3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3B N4 VG N3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 4
XML4 T4 VG N4 VSS sky130_fd_pr__nfet_01v8 W=7.34 L=13 ad=2.1286 as=2.1286 pd=15.2600 ps=15.2600
* leg 4 (2R), width trimmed for an even split at tt
XMS4A N5 VG N4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4B N5 VG N4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 5
XML5 T5 VG N5 VSS sky130_fd_pr__nfet_01v8 W=7.575 L=13 ad=2.1967 as=2.1967 pd=15.7300 ps=15.7300
* leg 5 (2R), width trimmed for an even split at tt
XMS5A N6 VG N5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS5B N6 VG N5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 6
XML6 T6 VG N6 VSS sky130_fd_pr__nfet_01v8 W=7.705 L=13 ad=2.2344 as=2.2344 pd=15.9900 ps=15.9900
* leg 6 (2R), width trimmed for an even split at tt
XMS6A N7 VG N6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS6B N7 VG N6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 7
XML7 T7 VG N7 VSS sky130_fd_pr__nfet_01v8 W=7.505 L=13 ad=2.1764 as=2.1764 pd=15.5900 ps=15.5900
* leg 7 (2R), width trimmed for an even split at tt
* termination
XMT TT VG N7 VSS sky130_fd_pr__nfet_01v8 W=7.5 L=13 ad=2.1750 as=2.1750 pd=15.5800 ps=15.5800
* termination (2R), carries the same current as leg 7

* wire estimates, ladder nodes
Cw_N2 N2 VSS 5f
Cw_N3 N3 VSS 5f
Cw_N4 N4 VSS 5f
Cw_N5 N5 VSS 5f
Cw_N6 N6 VSS 5f
Cw_N7 N7 VSS 5f
.ends
