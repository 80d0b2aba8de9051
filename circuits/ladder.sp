* R-2R current-division ladder
.subckt ladder A VG T1 T2 T3 T4 T5 T6 T7 TT VSS
* Every device is one W=4 L=8 unit (32 um^2, at the edge of the bin L >= 8 um where the kit's mismatch
* is smallest), each its own instance. A leg (2R) is two units in series, its upper unit XMLk at the
* terminal, and the series element (R) is one unit. The terminal cascodes hold every terminal at the
* bias block's TAP level, where the legs are close to saturation and the leg currents give a DNL within
* 0.1 LSB at every corner (dac_dnl). L=8 rather than 13 keeps VGL 0.15 V lower, which the pfet source
* of the VGL stack needs at 85 C on a 1.7 V supply.
* Matching by hand from 3.36 mV.um: sigma(Vt) = 0.59 mV a unit, 0.42 mV a leg.

* section 1
XML1 T1 VG M1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM1 M1 VG A VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 1 (2R), two units in series
XMS1 N2 VG A VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 2
XML2 T2 VG M2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM2 M2 VG N2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 2 (2R), two units in series
XMS2 N3 VG N2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 3
XML3 T3 VG M3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM3 M3 VG N3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 3 (2R), two units in series
XMS3 N4 VG N3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 4
XML4 T4 VG M4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM4 M4 VG N4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 4 (2R), two units in series
XMS4 N5 VG N4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 5
XML5 T5 VG M5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM5 M5 VG N5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 5 (2R), two units in series
XMS5 N6 VG N5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 6
XML6 T6 VG M6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM6 M6 VG N6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 6 (2R), two units in series
XMS6 N7 VG N6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series element (R), one unit
* section 7
XML7 T7 VG M7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM7 M7 VG N7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg 7 (2R), two units in series
XMTA TT VG MT VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB MT VG N7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* termination (2R), carries the same current as leg 7
.ends
