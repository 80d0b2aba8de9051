Track-and-hold error from the cascode drain swing
=================================================

With a single cascode, its drain sat at the pin voltage (0.51 to 0.70 V) in track and at
OUT (0.8 to 1.2 V) in hold. The memory drain moved by 2 to 4 mV between the two modes.
Because the memory runs only about 0.14 V above its saturation voltage, its drain
conductance (2.6 uA/V) and its gate-drain capacitance (about 50 fF, 3 % of the gate)
turned that into up to 38 nA of held-current error at 30 uA (tt), 20 nA of it depending on
OUT. A longer cascode (L = 2 um) did not help. A second cascode (lvt, body to source, gate
at VCN) now sits between the first cascode and the output switch. It holds the first
cascode's drain near its track voltage whatever OUT is, and the OUT dependence fell below
3 nA (th_hold).
