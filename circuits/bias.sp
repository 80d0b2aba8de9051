* Bias generator
.subckt bias IREF VBN VGL VCS VCN START VDD VSS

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
XMN1 PG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.35 L=20 ad=1.26 as=1.26 pd=9.28 ps=9.28
* 5 uA: the reference diode runs in triode at D0 while this copy is saturated, so it takes a
* seventh of the diode's width, not a quarter
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* L=2 for matching among the pfet copies; the low current density leaves the copies saturated down
* to about 0.15 V across them, which VGL and VCS need at 85 C on a 1.7 V supply
XMP1 VGL PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one to one, 5 uA into the VGL stack
XMP2 VCS PG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP4 VCSR PG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* four to one, 20 uA into each terminal reference
XMP3 VCN PG VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* four to one, 20 uA into the VCN diode, for about 12 kOhm at VCN

* ladder gate reference
XMG1 VGL VGL G1 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XMG2 G1 VGL G2 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
* in series a sixth of one ladder unit's W/L at a quarter of the ladder current. Every device of this
* stack is 0.68 of the width that replicated the ladder above node A at 7.4 uA, so at its 5 uA budget it
* keeps the same current density and level (see the failure note "Bias budget and the VGL loop").
XMG3 G2 VGL G3 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46
XMG4 G3 VGL G4 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46
XMG5 G4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46
* three wide devices below hold G2 where node A sits

* start-up drive of the ladder gate line
* While START is high, sixteen more copies of the VGL stack and its 5 uA feed join the line at the
* same current density, so VGL comes up about sixteen times faster and at the level it keeps. When
* START falls the copies are cut off behind a transmission gate and their gates pulled to VSS, so the
* gate charge that they give up does not land on VGL.
XMSTN STARTB START VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMSTP STARTB START VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for balanced edges
XMBP BG BPG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=16 m=16
* sixteen copies of XMP1
XMBGN BPG START PG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBGP BPG STARTB PG VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The copies' gates join PG through a transmission gate and go to VDD while START is low, because
* their 4 pF switched on PG would kick every pfet copy when START falls.
XMBU BPG START VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* turns the copies off
XMBG1 BG BG BG1 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 mult=16 m=16
XMBG2 BG1 BG BG2 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 mult=16 m=16
XMBG3 BG2 BG BG3 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=16 m=16
XMBG4 BG3 BG BG4 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=16 m=16
XMBG5 BG4 BG VSS VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=16 m=16
* sixteen copies of the VGL stack
XMBTN BG START VGL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBTP BG STARTB VGL VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* transmission gate to the line, about 1 kOhm near 1.4 V
XMBD BG STARTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* empties the copies' gates while START is low

* start-up pull-down of the terminal reference
* VCS overshoots while the supply ramps and comes back only through the small excess of its stack
* over its feed, so while START is high an amplifier sinks VCS down to VCSR, which carries the same
* stack on a fifth of the capacitance and settles first.
XMKT KT VCN KTS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=4 ad=0.16 as=0.16 pd=2.2 ps=2.2
* tail, a quarter of XMCN for 5 uA; on VCN rather than VBN, because its switch kicked VBN by 8 mV and
* the dac's reference sinks with it
XMKE KTS START VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail switch
XMK1 KD VCS KT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 KO VCSR KT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, lvt so that it stays saturated with its inputs near 1.2 to 1.6 V, L=2 for gain
XMK3 KO KO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4 KD KO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, lvt for headroom on a 1.7 V supply, so KD falls while VCS is above VCSR
XMKS VSS KD VCS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A pfet sink: at balance KD sits near VCS, so the sink stays off, and it turns on hard once VCS is
* about 10 mV above VCSR.
XMKU KD START VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the sink off while START is low

* leg terminal reference
* The same stack as the VGL one with its top device shortened, so its top node TAP sits where a leg
* of the ladder is close to saturation. A level taken from the ladder's own units follows the legs'
* pinch-off over temperature and process, where a diode level does not. XMCR lifts TAP by one terminal
* cascode gate voltage, so every leg terminal sits at TAP.
XMCR VCS VCS TAP VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
* 128 units at 20 uA, the terminal cascodes' current density
XMQ1 TAP VGL Q1 VSS sky130_fd_pr__nfet_01v8 W=2.72 L=8 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 mult=4 m=4
* XMQ1, 0.68 of a ladder unit's width like the rest of the stack, acts as a W=1.36 device 4 um long, so
* TAP sits three quarters of the way up the stack; its width was chosen with dac_dnl and its mismatch set
* at tt, slow, fast and fs_hot.
* Every device of this stack is four copies of the VGL stack's own at four times its current, so the two
* stacks keep one geometry.
XMQ2 Q1 VGL Q2 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 mult=4 m=4
XMQ3 Q2 VGL Q3 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4
XMQ4 Q3 VGL Q4 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4
XMQ5 Q4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4
XCCS1 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS2 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS3 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCS4 VCS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* about 7 pF holds VCS when the cascode drains step; without it the kick returns through the high
* impedance at TAP and the legs take over 100 ns to settle to 10 nA at slow

* replica cascode gate reference, the same stack again
XMCRR VCSR VCSR TAPR VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128
XMQR1 TAPR VGL QR1 VSS sky130_fd_pr__nfet_01v8 W=2.72 L=8 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 mult=4 m=4
XMQR2 QR1 VGL QR2 VSS sky130_fd_pr__nfet_01v8 W=1.36 L=8 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 mult=4 m=4
XMQR3 QR2 VGL QR3 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4
XMQR4 QR3 VGL QR4 VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4
XMQR5 QR4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=5.44 L=8 ad=1.578 as=1.578 pd=11.46 ps=11.46 mult=4 m=4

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
Cw_PG PG VSS 10f
Cw_BPG BPG VSS 5f
Cw_BG BG VSS 10f
Cw_KT KT VSS 2f
Cw_KD KD VSS 2f
Cw_KO KO VSS 2f
Cw_BG1 BG1 VSS 5f
Cw_BG2 BG2 VSS 5f
Cw_BG3 BG3 VSS 5f
Cw_BG4 BG4 VSS 5f
Cw_STARTB STARTB VSS 2f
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
