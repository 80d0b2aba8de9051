Clock generator ramp spread
===========================

The phase delays are ramps discharged by a sink mirrored from VBN. With a MIM ramp capacitor
the sample-phase delay spread from 2.4 ns (fast) to 5.3 ns (slow). The sink current spreads by
1.36 between the corners and the MIM capacitance by another 1.23 in the same direction.

A long sink (W=5, L=20) tracked VBN within 2 %, but its drain capacitance in triode shared
charge with the ramp node and the delays collapsed to under 1 ns. Placing it above the switch
instead kicked VBN, which the converter's reference sinks share.

The ramp capacitors are now nfet gate capacitors, whose oxide tracks the sink's, and the
sinks are short (L=2 and L=4) below their switches. The sample phase now starts 3.4 to 4.8 ns
after the clock rise and CLK_SAR follows it by 16.6 to 21.9 ns.
