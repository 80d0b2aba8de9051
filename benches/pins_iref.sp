* Reference pin source
.subckt iref_source IREF VDD
* supply of its own that follows VDD, so the reference's own current stays out of the converter's supply
ESUPPLY SUPPLY 0 VDD 0 1
* reference pin: the chip's reference, a cascoded lvt pfet copy of an ideal 20 uA from VDD, with 100 MOhm
* and 1 pF at the pin
* The ideal sink gives up below 0.1 V as a transistor sink would, and the cascode gates hold both
* mirror drains 0.3 V below VDD, so the copy works at every corner and never drives the pin above VDD.
BREFSINK RD 0 I = 20u * (1 - exp(-max(v(RD), 0) / 20m))
XRM1 RX RD SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC1 RD RCG RX SUPPLY sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM2 RY RD SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC2 RO RCG2 RY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
BRCG RCGA 0 V = max(0, min(v(SUPPLY), v(SUPPLY) - 0.9 - 20 * (v(RX) - v(SUPPLY) + 0.3)))
RRCG RCGA RCG 10k
CRCG RCG 0 1p
BRCG2 RCG2A 0 V = max(0, min(v(SUPPLY), v(RCG) + 50 * (v(RX) - v(RY))))
RRCG2 RCG2A RCG2 10k
CRCG2 RCG2 0 1p
VIREF RO IREF 0
RIREF IREF 0 100Meg
CIREF IREF 0 1p
.ends iref_source
