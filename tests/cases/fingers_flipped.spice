* two fingers drawn head to tail, and a single device
.subckt pair A B G S VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=1
X2 A G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=1 l=1
C0 A VSS 1.5e-15
.ends pair
