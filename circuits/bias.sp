* Bias generator
.subckt bias IREF VBN VGL VCL VCN VDD VSS

* reference diode
XMD D0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
* same device as each reference sink in the dac, so that both copy IREF at the same drain voltage
* replica ladder, its terminals tied together, keeps D0 exactly where node A of each ladder sits
XMRL1 TR VGL D0 VSS sky130_fd_pr__nfet_01v8 W=7.33 L=13 ad=2.1257 as=2.1257 pd=15.2400 ps=15.2400
XMRS1A R2 VGL D0 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS1B R2 VGL D0 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL2 TR VGL R2 VSS sky130_fd_pr__nfet_01v8 W=7.18 L=13 ad=2.0822 as=2.0822 pd=14.9400 ps=14.9400
XMRS2A R3 VGL R2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS2B R3 VGL R2 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL3 TR VGL R3 VSS sky130_fd_pr__nfet_01v8 W=7.175 L=13 ad=2.0807 as=2.0807 pd=14.9300 ps=14.9300
XMRS3A R4 VGL R3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS3B R4 VGL R3 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL4 TR VGL R4 VSS sky130_fd_pr__nfet_01v8 W=7.34 L=13 ad=2.1286 as=2.1286 pd=15.2600 ps=15.2600
XMRS4A R5 VGL R4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS4B R5 VGL R4 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL5 TR VGL R5 VSS sky130_fd_pr__nfet_01v8 W=7.575 L=13 ad=2.1967 as=2.1967 pd=15.7300 ps=15.7300
XMRS5A R6 VGL R5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS5B R6 VGL R5 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL6 TR VGL R6 VSS sky130_fd_pr__nfet_01v8 W=7.705 L=13 ad=2.2344 as=2.2344 pd=15.9900 ps=15.9900
XMRS6A R7 VGL R6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS6B R7 VGL R6 VSS sky130_fd_pr__nfet_01v8 W=8 L=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRL7 TR VGL R7 VSS sky130_fd_pr__nfet_01v8 W=7.505 L=13 ad=2.1764 as=2.1764 pd=15.5900 ps=15.5900
XMRT TR VGL R7 VSS sky130_fd_pr__nfet_01v8 W=7.5 L=13 ad=2.1750 as=2.1750 pd=15.5800 ps=15.5800
* same units and connection as the dac ladders
XMRC IREF VCL TR TR sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica of a steering cascode at twice the leg 1 current, so TR sits at the leg terminal voltage

* diode connection from the pin to the mirror gate
XMTN VBN VDD IREF VBN sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries no DC current; 2 um keeps its resistance well below the mirror loop's own impedance
XMTP VBN VSS IREF VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* completes the transmission gate, and its drain junction clamps the pin near VDD before the mirror starts

* mirrored reference for the pfet sources
XMN1 PD VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6.5 L=20 ad=1.885 as=1.885 pd=13.58 ps=13.58
* about a fifth of the reference diode width, for about 5 uA at its higher drain voltage
XMP0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L=2 for matching among the pfet copies
XMP1 VGL PD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* four to one, about 20 uA into the VGL stack, which keeps VGL stiff against the steering edges
XMP2 VCL PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two to one, about 12 uA into the VCL diode
XMP3 VCN PD VDD VDD sky130_fd_pr__pfet_01v8 W=13.2 L=2 ad=3.828 as=3.828 pd=27.02 ps=27.02
* about 20 uA into the VCN diode, for about 12 kOhm at VCN

* ladder gate reference
XMG1 VGL VGL G1 VSS sky130_fd_pr__nfet_01v8 W=32 L=13 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMG2 G1 VGL G2 VSS sky130_fd_pr__nfet_01v8 W=32 L=13 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four ladder units wide at twice the ladder current, so the top two replicate the ladder above node A
XMG3 G2 VGL G3 VSS sky130_fd_pr__nfet_01v8 W=32 L=13 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMG4 G3 VGL G4 VSS sky130_fd_pr__nfet_01v8 W=32 L=13 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMG5 G4 VGL VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=13 ad=9.28 as=9.28 pd=64.58 ps=64.58
* three units below set node A at about 0.4 of the pinch-off voltage

* steering gate level
XMCL VCL VCL VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
* biased near its zero temperature coefficient point, so VCL moves little over corners
XCCL1 VCL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCL2 VCL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCL3 VCL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCL4 VCL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* about 7 pF in all: twelve drivers switching at once in RESET draw about 0.25 pC, so VCL moves by about 35 mV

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
Cw_PD PD VSS 10f
Cw_G1 G1 VSS 2f
Cw_G2 G2 VSS 2f
Cw_G3 G3 VSS 2f
Cw_G4 G4 VSS 2f
.ends
