Comparator memory injection mismatch
====================================

The first mismatch run of comparator_threshold at the typical corner with 10 uA nodes gave
thresholds of -14.5, +3.5, +6.5, +13.5 and below -16 nA in its first six samples. In
comparator_dev at the typical corner the two memories of sample 1 held -0.2 and -21.3 nA of
injection, and those of sample 2 -23.8 and +9.6 nA, so the memories alone put the threshold at
-10.3 and +17.2 nA. The gate switches were lvt transmission gates with L=0.35 (the lvt pfet's
minimum), whose threshold mismatch of 13.9 mV um moves the charge that each switch and its
dummy leave on the 0.45 pF hold capacitor, and the memory turns that into current with its gm.

The gate switches and their dummies now have L=0.15, with a standard pfet (5.86 mV um) beside
the lvt nfet. The lvt nfet still conducts where the memory gate sits near 0.9 V at the slow
corner. The memory part of the threshold in the same two samples is now +3.1 and +3.5 nA, the
nominal injection at the typical corner is +6.0 nA on each memory (it was -12.9 nA), and the
learning error after a 10 uA step is unchanged (23.3 nA at the typical corner, 23.7 nA before).
