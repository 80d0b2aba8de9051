* Converter pins
* The deck that includes this file gives the supply, the reset release time reset_release, the input
* stimulus as voltages stim_p and stim_n in microamps, and the SAR logic, which drives START.

* reference pin: the chip's reference, a cascoded lvt pfet copy of an ideal 20 uA from VDD, with 100 MOhm
* and 1 pF at the pin
* The ideal sink gives up below 0.1 V as a transistor sink would, and the cascode gates hold both
* mirror drains 0.3 V below VDD, so the copy works at every corner and never drives the pin above VDD.
BREFSINK RD 0 I = 20u * (1 - exp(-max(v(RD), 0) / 20m))
XRM1 RX RD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC1 RD RCG RX VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM2 RY RD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC2 RO RCG2 RY VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
BRCG RCGA 0 V = max(0, min(v(VDD), v(VDD) - 0.9 - 20 * (v(RX) - v(VDD) + 0.3)))
RRCG RCGA RCG 10k
CRCG RCG 0 1p
BRCG2 RCG2A 0 V = max(0, min(v(VDD), v(RCG) + 50 * (v(RX) - v(RY))))
RRCG2 RCG2A RCG2 10k
CRCG2 RCG2 0 1p
VIREF RO IREF 0
RIREF IREF 0 100Meg
CIREF IREF 0 1p

* input pins from 100 MOhm, 1 pF sources
GINP 0 INP stim_p 0 1u
RINP INP 0 100Meg
CINP INP 0 1p
GINN 0 INN stim_n 0 1u
RINN INN 0 100Meg
CINN INN 0 1p

* clock with 1 ns edges through 100 Ohm
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK CLK_SOURCE CLK 100

* reset, high for the first nanosecond so the cosimulated logic sees it asserted, because Icarus
* takes no edge from a level that is low from time 0
VRST RST_N 0 PWL(0 {vdd} 1n {vdd} 2n 0 {reset_release} 0 {reset_release + 1n} {vdd})

* analog top level
Xdut INP INN IREF CLK TRACK EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 CMP CLK_SAR START VDD 0 inscad
