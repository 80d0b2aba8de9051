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
XML1 T1 VG A VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 1 (2R), one unit
XMS1A N2 VG A VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1B N2 VG A VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 2
XML2 T2 VG N2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 2 (2R), one unit
XMS2A N3 VG N2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2B N3 VG N2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 3
XML3 T3 VG N3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 3 (2R), one unit
XMS3A N4 VG N3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3B N4 VG N3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 4
XML4 T4 VG N4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 4 (2R), one unit
XMS4A N5 VG N4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4B N5 VG N4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 5
XML5 T5 VG N5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 5 (2R), one unit
XMS5A N6 VG N5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS5B N6 VG N5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 6
XML6 T6 VG N6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 6 (2R), one unit
XMS6A N7 VG N6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS6B N7 VG N6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two units in parallel make the series element (R)
* section 7
XML7 T7 VG N7 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg 7 (2R), one unit
* termination
XMT TT VG N7 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
* termination (2R), one unit, carries the same current as leg 7
.ends
