Comparator follower leakage
===========================

With each inverter coupled to its node through a capacitor, the node rests at the memory's
diode voltage (1.26 V at the typical corner) while the inverter output rests at its trip point
(0.86 V). The lvt sink follower, whose gate was the inverter output, then started the compare
phase with 0.4 V of source-gate voltage and leaked about 100 nA from both nodes. Both nodes
drifted down by 20 mV within 30 ns, both gain inverters went low together, and the 40 nA
decisions followed the previous bit.

The follower gates are now driven from the inverter output through a capacitor that is reset
to the node in the sample phase, so both followers start the compare phase with zero
gate-source voltage at every corner. The 40 nA decisions after a 10 uA decision are now
correct at the typical, slow and fast corners.
