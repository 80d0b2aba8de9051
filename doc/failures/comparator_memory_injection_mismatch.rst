Comparator threshold spread from the memories
=============================================

This failure is open. The nominal threshold is -0.5 nA (comparator_threshold, typical corner),
but in a 30-sample mismatch run at the typical corner, made with attempt 3 below, 8 of 30
thresholds lie beyond the limit
of 10 nA either way with 10 uA nodes (-31.7 to +22.5 nA, 11.8 nA rms) and 18 of 30 with 40 uA
nodes (-61.2 to +41.7 nA, 24.4 nA rms). The bench prints the memory part of the threshold
(memory_offset_na), half the difference of the two memories' errors against their node
currents, and it spreads by 9.3 nA rms at 10 uA and 22.3 nA at 40 uA, so the memories set
most of the threshold.

Cause
-----

Each memory learns its current at its own node's level and drives the other node in the compare
phase. The two node levels differ by the memories' source-gate mismatch, a few mV, and the
memory's output conductance turns that difference into current. A DC sweep of the lvt pair
(W=24 L=0.5 on top of W=72 L=0.5, typical corner) gives 2.2 uS at 10 uA and 6.1 uS at 40 uA,
so a 4 mV difference alone makes about 9 and 24 nA. The charge that each gate switch and its
dummy leave on the hold capacitor, which differs between the memories through their threshold
mismatch, adds to this but is the smaller part. Halving the injected charge mismatch (attempt 3
below) moved the spread of the memory part only from about 11 to 8.6 nA at 10 uA.

Bench range
-----------

At 40 uA the held track-and-holds and leg 1 differ by up to about 60 nA between the nodes at zero
pin difference, and the nodes see about 0.75 of the pin difference. The search over -16 to
+16 nA on the pins found no bracket in most samples at 40 uA, whatever the comparator did, so
those samples printed no threshold. The search now spans -256 to +256 nA on the pins in nine
decisions, which still ends in a 1 nA bracket.

Attempts
--------

Every figure is from `signoff sim` with --schematic at the typical corner unless stated. The
memory loop figures are memory_loop at 10 and 40 uA, and the learning error is the one that
comparator_dev prints (23.7 nA at tt and 59.1 nA at slow before these attempts).

1. Minimum-length gate switches with a standard pfet (5.86 mV um against the lvt pfet's
   13.9). This cut the memory part in two comparator_dev samples from -10.3 and +17.2 nA to
   +3.1 and +3.5 nA, but the standard pfet is off where the memory gate sits near 0.98 V at
   the slow corner, and the memory loop kept only 42.7 degrees at slow with 10 uA (46.1
   degrees with a twice wider lvt nfet). The lvt gate switches then gave -13.7, +4.2, +4.7 and
   +13.4 nA with 10 uA nodes, of which the memories account for -17.7, +3.6, +2.0 and
   +12.6 nA.
2. Inverters of W=1.68 L=1, twice the gain and a quarter of the trip-point mismatch. One sample
   moved from -7.8 to -8.9 nA. Not kept.
3. Minimum-length gate switches (standard pfet W=2, lvt nfet W=4, dummies of half each) with
   21 by 21 um hold capacitors. The memory loop keeps 90.3 and 81.4 degrees at tt, 57.2 and
   86.1 at slow and 91.5 and 89.0 at fast, with its 10 uA crossing at 13.1 MHz (19.1 before)
   at tt and 10.2 MHz (22.1 before) at slow. With an lvt nfet of W=2 the slow corner kept only
   47.9 degrees at 7.6 MHz. In eight samples the memory part spreads by 8.6 nA rms at 10 uA and
   16.5 nA at 40 uA, and the thresholds at 10 uA are -4.8, 0.0, +13.2, +4.3, +4.4, -7.1 and
   -4.7 nA, with one beyond +16 nA, and 8 of 30 samples miss at 10 uA and 18 of 30 at 40 uA.
   The learning error is 41.4 nA at tt and 68.9 nA at slow.
   It lowers the noise (see the comparator noise budget), but it was not kept, because it
   nearly doubles the learning error at tt and the converter benches were not run with it.
4. Attempt 3 with the memory's lower device at W=144 L=1 (the same W/L, four times the area),
   which halves its output conductance (1.2 uS at 10 uA, 2.7 uS at 40 uA) and its
   source-gate mismatch, with 15 by 15 um hold capacitors. The memory part falls to 5.6 nA
   rms at 10 uA and 12.4 nA at 40 uA, but the node at the slow corner with 40 uA drops to
   0.804 V, the learning error rises to 36.7 nA at tt and 83.5 nA at slow, and comparator_dev
   at the slow corner gets both 40 nA decisions after a 10 uA step wrong. Not kept.
5. Attempt 4 with 21 by 21 um hold capacitors. The memory part spreads by 5.3 nA rms at 10 uA
   and 9.7 nA at 40 uA, and the 10 uA thresholds of eight samples are -2.8, 0.0, +5.1, +3.3,
   +1.4, -9.0, -1.7 and +12.5 nA. The learning error rises to 66.8 nA at tt and 254 nA at
   slow. Not kept.
6. Attempt 5 with inverters of W=1.68 L=1. The 10 uA thresholds hardly move (-0.8 to
   +14.7 nA), and comparator_loop at the fast corner falls to 43.1 degrees. Not kept.

A memory with a lower output conductance is the remedy that the cause asks for, but a longer
device adds gate capacitance that slows the learning, and a real cascode needs headroom that the
node at the slow corner with 40 uA (0.82 V) does not have.
