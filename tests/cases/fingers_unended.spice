* cut off before its end
.subckt pair A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=1
