* Current DAC core
.subckt dac VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD VSS

* dump supply
XMDS DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Holds the dump one source-gate voltage below VDD, 0.075 to 0.10 V above the level where the comparator
* holds ACCP and ACCN with 20 uA in the dump (TRACK and RESET), so a cascode drain barely moves when its
* leg is steered and the legs move by under 0.5 nA. At L=1 the dump sat 0.07 to 0.17 V lower, and the
* dac's DNL at slow read 0.08 LSB in place of 0.02.

* P side
XMSP AP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Reference sink, a copy of the bias diode, whose replica ladder holds the diode drain at node A. Node A
* sits at 0.11 V (slow) to 0.17 V (fast and fs_hot), well below the sink's saturation voltage.
* sigma(Vt) = 3.36/sqrt(600) = 0.137 mV a device. A wider device at the same L (L is 20 um at most in the
* kit) raises gm/I faster than it gains area.
XLP AP VGL TP1 TP2 TP3 TP4 TP5 TP6 TP7 TPT VSS ladder
XSP1 TP1 ACCP DUMP EN_P1 VCS VDD VSS steer mcas=64
XSP2 TP2 ACCP DUMP EN_P2 VCS VDD VSS steer mcas=32
XSP3 TP3 ACCP DUMP EN_P3 VCS VDD VSS steer mcas=16
XSP4 TP4 ACCP DUMP EN_P4 VCS VDD VSS steer mcas=8
XSP5 TP5 ACCP DUMP EN_P5 VCS VDD VSS steer mcas=4
XSP6 TP6 ACCP DUMP EN_P6 VCS VDD VSS steer mcas=2
XSP7 TP7 ACCP DUMP EN_P7 VCS VDD VSS steer mcas=1
* one terminal cascode unit for each 156 nA of leg current
XMTP DUMP VCS TPT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* termination cascode to the dump, one unit like leg 7

* N side
XMSN AN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Reference sink, a copy of the bias diode, whose replica ladder holds the diode drain at node A. Node A
* sits at 0.11 V (slow) to 0.17 V (fast and fs_hot), well below the sink's saturation voltage.
* sigma(Vt) = 3.36/sqrt(600) = 0.137 mV a device. A wider device at the same L (L is 20 um at most in the
* kit) raises gm/I faster than it gains area.
XLN AN VGL TN1 TN2 TN3 TN4 TN5 TN6 TN7 TNT VSS ladder
XSN1 TN1 ACCN DUMP EN_N1 VCS VDD VSS steer mcas=64
XSN2 TN2 ACCN DUMP EN_N2 VCS VDD VSS steer mcas=32
XSN3 TN3 ACCN DUMP EN_N3 VCS VDD VSS steer mcas=16
XSN4 TN4 ACCN DUMP EN_N4 VCS VDD VSS steer mcas=8
XSN5 TN5 ACCN DUMP EN_N5 VCS VDD VSS steer mcas=4
XSN6 TN6 ACCN DUMP EN_N6 VCS VDD VSS steer mcas=2
XSN7 TN7 ACCN DUMP EN_N7 VCS VDD VSS steer mcas=1
* one terminal cascode unit for each 156 nA of leg current
XMTN DUMP VCS TNT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* termination cascode to the dump, one unit like leg 7
.ends
