Comparator offset at the fast corner
====================================

At the fast corner with 10 uA on each node, a difference of +10 nA and of +5 nA was decided as 0,
while -10 nA, -5 nA and both 40 nA decisions were right (comparator_dev). The decision threshold
therefore lay between 10 and 40 nA on the side of ACCP. The two memories held the same error
(about -4.8 nA), so their part of the offset was below 0.1 nA, and the threshold came from the
gain chain.

The cause was the read-out of the differential stage. Its mirror-loaded pair rests its output
(OB) one lvt pfet source-gate voltage below VDD, about 1.5 V at the fast corner, while the
standard inverter that read OB tripped near 0.86 V. A 1 therefore needed OB to fall by some
0.6 V, which at the fast corner, where the inverter-feedback stages have their lowest gain,
took a difference of 12 to 20 nA.

OB is now read by an lvt pfet common-source stage (XMG1P) matched to the mirror diode XMA3.
Its sink (XMG1N) copies the current of a second matched pfet (XMGR) on the diode node OA, so
the stage trips exactly where OB equals OA, which is where OB rests at balance, whatever the
tail carries and at every corner. A sink fixed at half the tail would follow the tail only while
the tail stays saturated. Two inverters take the stage output to the latch rails, because the
stage output stays some 10 mV above VSS for a 0 at the fast corner, which the resolve-time
measurement cannot tell from a latch input still moving.

comparator_dev at the fast corner now decides every bit down to +5 and -5 nA, and the
comparator_threshold bench finds the threshold at -0.5 nA (typical), +0.4 to +0.5 nA (slow) and
-0.5 nA (fast) with 10 and 40 uA nodes.
