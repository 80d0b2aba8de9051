Comparator follower-gate reset leakage
======================================

At the fast corner the node rests near 1.46 V, so the source follower needs its gate (FP or FN)
near 1.99 V, above VDD, to source 10 uA. The gate is lifted there by its level-shift capacitor,
but the lvt pfet of the reset transmission gate then conducts from the gate to the node. It
passed 0.47 uA with 4.3 uS in comparator_loop at the fast corner with idiff = +10 uA, which
drains the 200 fF level shift by about 2.4 mV/ns and left a loop gain of 0.12 at 100 kHz.

The reset pfets (XMRPP, XMRNP) are now standard pfet_01v8 devices. The lvt nfet of the same
transmission gate still resets the gate at the slow corner, where the node sits near 0.8 V.
