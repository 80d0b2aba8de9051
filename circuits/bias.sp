* Bias generator
.subckt bias IREF VBN VGL VCS VCN VDD VSS

* reference diode
XMD D0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* same device as each reference sink in the dac, so that both copy IREF at the same drain voltage
* replica ladder, its terminals tied together, keeps D0 exactly where node A of each ladder sits
XMRL1A TR VGL RM1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL1B RM1 VGL D0 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS1 R2 VGL D0 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL2A TR VGL RM2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL2B RM2 VGL R2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS2 R3 VGL R2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL3A TR VGL RM3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL3B RM3 VGL R3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS3 R4 VGL R3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL4A TR VGL RM4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL4B RM4 VGL R4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS4 R5 VGL R4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL5A TR VGL RM5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL5B RM5 VGL R5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS5 R6 VGL R5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL6A TR VGL RM6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL6B RM6 VGL R6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS6 R7 VGL R6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL7A TR VGL RM7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRL7B RM7 VGL R7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTA TR VGL RMT VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTB RMT VGL R7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same units and connection as the dac ladders
XMRC IREF VCSR TR VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
* replica of the terminal cascodes, 128 units at the full ladder current, so TR sits at the leg terminal
* voltage. Its gate has a reference of its own (VCSR), because the decoupling that VCS needs would put a
* pole into the loop that the IREF pin closes through this device.

* diode connection from the pin to the mirror gate
XMTN VBN VDD IREF VBN sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries no DC current; 2 um keeps its resistance well below the mirror loop's own impedance
XMTP VBN VSS IREF VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* completes the transmission gate, and its drain junction clamps the pin near VDD before the mirror starts

* mirrored reference for the pfet sources
XMN1 PD VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6.5 L=20 ad=1.885 as=1.885 pd=13.58 ps=13.58
* about a fifth of the reference diode width, for about 5 uA at its higher drain voltage
XMP0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* L=2 for matching among the pfet copies; the low current density leaves the copies saturated down
* to about 0.15 V across them, which VGL and VCS need at 85 C on a 1.7 V supply
XMP1 VGL PD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one to one, about 5 uA into the VGL stack
XMP2 VCS PD VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP4 VCSR PD VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* four to one, about 20 uA into each terminal reference, so VCS recovers from its power-up overshoot
* before the first conversion
XMP3 VCN PD VDD VDD sky130_fd_pr__pfet_01v8 W=52.8 L=2 ad=15.31 as=15.31 pd=106.18 ps=106.18
* about 20 uA into the VCN diode, for about 12 kOhm at VCN

* ladder gate reference
XMG1 VGL VGL G1 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 G1 VGL G2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* in series a quarter of one ladder unit's W/L at a quarter of the ladder current, so the two replicate
* the ladder above node A
XMG3 G2 VGL G3 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG4 G3 VGL G4 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG5 G4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three wide devices below hold G2 where node A sits

* leg terminal reference
* The same stack as the VGL one with its top device shortened, so its top node TAP sits where a leg
* of the ladder is close to saturation. A level taken from the ladder's own units follows the legs'
* pinch-off over temperature and process, where a diode level does not. XMCR lifts TAP by one terminal
* cascode gate voltage, so every leg terminal sits at TAP.
XMCR VCS VCS TAP VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
* 128 units at 20 uA, the terminal cascodes' current density
XMQ1 TAP VGL Q1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* XMQ1 is a ladder unit, which acts as a W=2 device 4 um long, so TAP sits three quarters of the way
* up the stack; its width was chosen with dac_dnl and its mismatch set at tt, slow, fast and fs_hot.
* Every device of this stack is four copies of the VGL stack's own at four times its current, so the two
* stacks keep one geometry.
XMQ2 Q1 VGL Q2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMQ3 Q2 VGL Q3 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMQ4 Q3 VGL Q4 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMQ5 Q4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XCCS1 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS2 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS3 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS4 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* about 7 pF holds VCS when the cascode drains step; without it the kick returns through the high
* impedance at TAP and the legs take over 100 ns to settle to 10 nA at slow

* replica cascode gate reference, the same stack again
XMCRR VCSR VCSR TAPR VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
XMQR1 TAPR VGL QR1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMQR2 QR1 VGL QR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMQR3 QR2 VGL QR3 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMQR4 QR3 VGL QR4 VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMQR5 QR4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* track-and-hold cascode gate
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=4 ad=0.638 as=0.638 pd=5.18 ps=5.18
* W/L sets 1.10 V at 20 uA, where the track-and-hold errors are smallest at every corner
XCCN1 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCN2 VCN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* about 3.6 pF takes the charge that the track-and-hold cascodes kick into VCN at each mode change

* wire estimates
Cw_D0 D0 VSS 10f
Cw_TR TR VSS 10f
Cw_R2 R2 VSS 5f
Cw_R3 R3 VSS 5f
Cw_R4 R4 VSS 5f
Cw_R5 R5 VSS 5f
Cw_R6 R6 VSS 5f
Cw_R7 R7 VSS 5f
Cw_RM1 RM1 VSS 2f
Cw_RM2 RM2 VSS 2f
Cw_RM3 RM3 VSS 2f
Cw_RM4 RM4 VSS 2f
Cw_RM5 RM5 VSS 2f
Cw_RM6 RM6 VSS 2f
Cw_RM7 RM7 VSS 2f
Cw_RMT RMT VSS 2f
Cw_PD PD VSS 10f
Cw_G1 G1 VSS 2f
Cw_G2 G2 VSS 2f
Cw_G3 G3 VSS 2f
Cw_G4 G4 VSS 2f
Cw_TAP TAP VSS 5f
Cw_Q1 Q1 VSS 2f
Cw_Q2 Q2 VSS 2f
Cw_Q3 Q3 VSS 2f
Cw_Q4 Q4 VSS 2f
Cw_TAPR TAPR VSS 5f
Cw_QR1 QR1 VSS 2f
Cw_QR2 QR2 VSS 2f
Cw_QR3 QR3 VSS 2f
Cw_QR4 QR4 VSS 2f
Cw_VCSR VCSR VSS 10f
.ends
