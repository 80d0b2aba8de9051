Comparator threshold spread from the memories
=============================================

This failure is open. With the minimum-length gate switches described below, the mismatch run
of comparator_threshold at the typical corner with 10 uA nodes gave thresholds of -1.7, -7.8, -3.8, above +16, -8.8, -14.4, +13.6, +0.1, below
-16 and -2.0 nA in its first ten samples, against a limit of 10 nA either way. The nominal
threshold is -0.5 nA. The bench prints the memory part of the threshold, half the difference
of the two memories' errors against their node currents, and in sample 2 that part alone was
-8.0 of the -7.8 nA. The charge that each memory gate switch and its dummy leave on the hold
capacitor differs between the two memories through their threshold mismatch, and the memory
turns it into current with its gm.

Minimum-length gate switches with a standard pfet (5.86 mV um against the lvt pfet's 13.9)
cut the memory part in two comparator_dev samples from -10.3 and +17.2 nA to +3.1 and +3.5 nA.
At the slow corner the standard pfet is off where the memory gate sits near 0.9 V, and the
memory loop kept only 42.7 degrees with 10 uA nodes (46.1 degrees with a twice wider lvt nfet),
so the lvt transmission gates were restored. With them, the first samples at the typical corner
give thresholds of -13.7, +4.2, +4.7 and +13.4 nA with 10 uA nodes, of which the memories
account for -17.7, +3.6, +2.0 and +12.6 nA, and sample 1 with 40 uA nodes lies below -16 nA
with -43.8 nA from the memories. Doubling the inverters' length (W=1.68, L=1),
which doubles their gain and quarters their trip-point mismatch, moved sample 2 only from -7.8
to -8.9 nA and was not kept.
