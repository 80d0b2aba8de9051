* Two-way current steering switch
.subckt steer T ACC DUMP EN VCL VDD VSS wcas=0.5 lcas=1 mcas=64

* input inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size, drives one gate pair
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice the nfet for balanced edges

* make-before-break drivers on VCL
* Each driver turns its cascode on through a strong pull-up and off through a long pull-down, so the
* cascode that takes the leg conducts before the other one lets go.
XMAP GA ENB VCL VCL sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt turns the node cascode on within about 1 ns from only VCL; a gate at VDD holds it firmly off
XMAN GA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long channel makes the turn-off several times slower than the turn-on
XMDP GD EN VCL VCL sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMAP, for the dump cascode
XMDN GD EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMAN

* switched cascodes
XMCA ACC GA T T sky130_fd_pr__nfet_01v8_lvt W={wcas} L={lcas} ad={0.29*wcas} as={0.29*wcas} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} mult={mcas} m={mcas}
* Every cascode is mcas fingers of one W=0.5 L=1 device, 64 for leg 1 down to 1 for leg 7, so every leg
* terminal sits at the same voltage within about 5 mV. Near the linear region of the deep legs a millivolt
* on a terminal moves its leg by up to 20 nA. mult tells the kit's model that the fingers draw their
* threshold offsets apart (7.7 mV for one finger, over sqrt(mcas) for the cascode), because m alone gives
* every finger the same draw.
XMCD DUMP GD T T sky130_fd_pr__nfet_01v8_lvt W={wcas} L={lcas} ad={0.29*wcas} as={0.29*wcas} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} mult={mcas} m={mcas}
* same size as the node cascode, and its drain sits near the node level, so the terminal does not move
* when the leg is steered
.ends
