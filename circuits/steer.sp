* Current-steering cell
.subckt steer T ACC DUMP EN VCS VDD VSS mcas=64

* terminal cascode
XMC X VCS T VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mcas} m={mcas}
* One W=1 L=4 unit for each 156 nA of leg current (64 for leg 1 down to 1 for leg 7), so every
* terminal sits one unit gate voltage below VCS. Its gate never switches. sigma(Vt) = 3.36/2 = 1.7 mV
* a unit, 0.21 mV for leg 1; mult draws the units apart, because m alone gives them one draw. L=4
* rather than 2 halves the terminal's pull from the cascode drain, which sits up to 0.17 V higher on
* the accumulator node than on the dump.

* input inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size, drives one gate pair
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice the nfet for balanced edges

* make-before-break drivers
* Each driver turns its switch on through a strong pull-up and off through a long pull-down, so the
* switch that takes the leg conducts before the other one lets go.
XMAP GA ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turns the node switch on within about 1 ns
XMAN GA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long channel makes the turn-off several times slower than the turn-on
XMDP GD EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMAP, for the dump switch
XMDN GD EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMAN

* two-way switch at the cascode drain
XMSA ACC GA X VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt with its gate at VDD conducts 10 uA with under 20 mV across it at ss, -40 C, where X sits near 0.8 V
XMSD DUMP GD X VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMSA, so X sits at the same level in either state
.ends
