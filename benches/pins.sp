* Converter pins
* The deck that includes this file gives the supply, the reset release time reset_release, the input
* stimulus as voltages stim_p and stim_n in microamps, and the SAR logic, which drives START.

* reference pin
.include pins_iref.sp
XIREF IREF VDD iref_source

* input pins from 100 MOhm, 1 pF sources
* Each source gives way over its last 0.2 V below VDD, as the pfet output of the chip's sense stage
* would, so no pin is driven above VDD while the supply ramps. It is exact with 0.2 V of headroom.
BINP 0 INP I = v(stim_p) * 1u * min(1, max(0, (v(VDD) - v(INP)) / 0.2))
RINP INP 0 100Meg
CINP INP 0 1p
BINN 0 INN I = v(stim_n) * 1u * min(1, max(0, (v(VDD) - v(INN)) / 0.2))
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
