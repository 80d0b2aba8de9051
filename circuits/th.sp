* Track-and-hold
.subckt th IN OUT TRACK VCN VDD VSS

* buffer TRACK
* minimum inverter, loads are a few gates
XMi1n TRACKB TRACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMi1p TRACKB TRACK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter
XMi2n TRACKD TRACKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMi2p TRACKD TRACKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make the gate phase, low while HOLD is high
* minimum width, parallel pull-down
XMg1n GATE0 TRACKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum width, parallel pull-down
XMg2n GATE0 HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pull-up, four times the nfet width
XMg1p GATE0S TRACKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pull-up, four times the nfet width
XMg2p GATE0 HOLD GATE0S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter
XMg3n GATE0B GATE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMg3p GATE0B GATE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives the gate switch
XMg4n GATE GATE0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMg4p GATE GATE0B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives the dummy right after the switch
XMg5n GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMg5p GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make the hold phase, high only after the gate switch is open
* minimum width, parallel pull-down
XMh1n HOLD0 TRACKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum width, parallel pull-down
XMh2n HOLD0 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pull-up, four times the nfet width
XMh1p HOLD0S TRACKD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pull-up, four times the nfet width
XMh2p HOLD0 GATE HOLD0S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter, drives the input and output switches
XMh3n HOLDB HOLD0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMh3p HOLDB HOLD0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives the input and output switches
XMh4n HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet width for balanced edges
XMh4p HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* memory with its cascode
* W/L keeps the gate inside 0.51 to 0.70 V from 10 to 30 uA at every corner, L=8 for low output conductance
* and 1.4 pF of gate capacitance to hold the sample
XMmem X G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide for about 0.1 V of saturation voltage at 30 uA, L=1 for gain
XMcas D VCN X VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* close the diode through the pin in track
* short lvt switch, low enough resistance to keep the loop's second pole well above crossover
XMsg IN GATE G IN sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* takes back the channel charge that the switch leaves on G
* Sized at 0.42 of the switch rather than half, because only about 40 % of the switch charge reaches G.
XMsgd G GATEB G G sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steer the input into the memory in track
* wide for 20 mV drop at 30 uA, which keeps the cascode saturated in track
XMsin IN HOLDB D IN sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steer the input into the replica load in hold
* same size as the track-side switch for the same drop
XMsrep IN HOLD REP REP sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L holds the pin within 10 mV of its track voltage, small gate area so the pin barely dips when it connects
XMrep REP REP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* second cascode in hold, holds D near its track voltage whatever OUT is
* wide lvt, 0.5 V gate-source at 20 uA puts D within 0.1 V of its track voltage
XMcas2 E VCN D D sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* connect the held current to OUT
* conducts with OUT from 0.8 to 1.2 V at every corner
XMson OUT HOLD E E sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries the current where the nfet runs out of gate drive near 1.2 V
XMsop OUT HOLDB E VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The isolated p-wells of the body-tied lvt nfets get no well diode here. The kit's pw2dn model
* has a series resistance of 0.9 nOhm um^2 on the p-well side, and with that side on a signal node ngspice
* leaves rounding errors of 0.2 to 2.5 uA in the node's current balance.

* wire estimates
* short local wires inside the cell
Cw_trackb TRACKB VSS 2f
Cw_trackd TRACKD VSS 2f
Cw_gate0 GATE0 VSS 2f
Cw_gate0b GATE0B VSS 2f
Cw_gate GATE VSS 3f
Cw_gateb GATEB VSS 2f
Cw_hold0 HOLD0 VSS 2f
Cw_holdb HOLDB VSS 4f
Cw_hold HOLD VSS 4f
Cw_g G VSS 5f
Cw_x X VSS 3f
Cw_d D VSS 5f
Cw_e E VSS 3f
Cw_rep REP VSS 3f
.ends th
