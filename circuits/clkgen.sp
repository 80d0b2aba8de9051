* Comparator clock generator
.subckt clkgen CLK PH_SAMPLE PH_COMPARE STROBE CLK_SAR VBN VDD VSS

* input buffer
* small input load on the clock pin
XMB1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet balances the edges
XMB1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the three delay cells and the strobe buffer
XMB2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMB2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_CLKB CLKB VSS 5f
Cw_CLKD CLKD VSS 5f

* strobe buffer
* drives the latch tail and precharge gates
XMT1P STB CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet
XMT1N STB CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W for a 0.2 ns edge into about 20 fF
XMT2P STROBE STB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMT2N STROBE STB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_STB STB VSS 2f

* sample delay, X1 falls after the clock rises
* fast reset, minimum size
XMD1P X1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch above the sink, so the sink's source stays at VSS and does not kick VBN
XMD1N X1 CLKD K1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L of 1/2 mirrors about 7 uA from VBN, short L keeps the charge shared with K1 small
XMD1S K1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp capacitor, about 3 ns to the detector trip with the two detectors' gates; a gate capacitor
* follows the sink's oxide over the corners
XMCD1 VSS X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_X1 X1 VSS 2f
Cw_K1 K1 VSS 1f
* skewed detector, trip near the nfet threshold, which tracks the sink current over the corners
XMY1P Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong nfet sets the low trip point
XMY1N Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_Y1 Y1 VSS 2f
* compare end, X1 below a high trip point, so the compare phase outlasts the strobe by about 1.5 ns
* and always ends before the sample detector trips on the same ramp
* strong lvt pfet sets the high trip point
XMYCP YC X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak nfet
XMYCN YC X1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* YCB is CLKB with its falling edge delayed to the compare end, minimum size
XMYBP YCB YC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet
XMYBN YCB YC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_YC YC VSS 2f
Cw_YCB YCB VSS 3f
* PH_SAMPLE = CLKD and Y1
* NAND pull-up, minimum size
XMS1P SMB CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND pull-up
XMS2P SMB Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down, twice minimum for the stack
XMS1N SMB CLKD SN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down
XMS2N SN1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W for a 0.2 ns edge into the comparator's phase drivers
XMS4P PH_SAMPLE SMB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMS4N PH_SAMPLE SMB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_SN1 SN1 VSS 1f
Cw_SMB SMB VSS 2f

* non-overlap delay, X2 falls after the clock falls and is reset at the compare end
* fast reset, minimum size
XMD2P X2 YCB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch above the sink
XMD2N X2 YCB K2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same sink as XMD1S
XMD2S K2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate ramp capacitor, about 1.5 ns to the detector trip
XMCD2 VSS X2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.95 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_X2 X2 VSS 2f
Cw_K2 K2 VSS 1f
* same detector as XMY1P
XMY2P Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XMY1N
XMY2N Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_Y2 Y2 VSS 2f
* PH_COMPARE = YCB and Y2
* NAND pull-up, minimum size
XMC1P CMB YCB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND pull-up
XMC2P CMB Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down, twice minimum for the stack
XMC1N CMB YCB CN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down
XMC2N CN1 Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W for a 0.2 ns edge into the comparator's phase drivers
XMC4P PH_COMPARE CMB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMC4N PH_COMPARE CMB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_CN1 CN1 VSS 1f
Cw_CMB CMB VSS 2f

* SAR clock delay, X3 falls after the clock rises
* fast reset, minimum size
XMD3P X3 CLKD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch above the sink
XMD3N X3 CLKD K3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L of 1/4 mirrors about 4 uA from VBN
XMD3S K3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate ramp capacitor, about 18 ns to the detector trip
XMCD3 VSS X3 VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
Cw_X3 X3 VSS 2f
Cw_K3 K3 VSS 1f
* same detector as XMY1P
XMY3P Y3 X3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XMY1N
XMY3N Y3 X3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_Y3 Y3 VSS 2f
* buffer to CLK_SAR
XMA2P A2 Y3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet
XMA2N A2 Y3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives CLK_SAR
XMA3P CLK_SAR A2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMA3N CLK_SAR A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_A2 A2 VSS 2f
.ends clkgen
