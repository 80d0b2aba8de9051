Comparator offset at the fast corner
====================================

At the fast corner with 10 uA on each node, a difference of +10 nA and of +5 nA is decided as 0,
while -10 nA, -5 nA and both 40 nA decisions are right. The decision threshold therefore lies
between 10 and 40 nA on the side of ACCP. The two memories hold the same error (about -4.8 nA),
so their part of the offset is below 0.1 nA, and the threshold comes from the gain chain.
Moving the trip point of the first inverter after the differential pair up by an lvt pfet
did not change the result. The cause is not found yet. The first inverter-feedback stage has
its lowest gain (about 7) at this corner, which is the first thing to check.
