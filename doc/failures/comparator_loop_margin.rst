Comparator inverter-feedback loop margin
========================================

The loop through an inverter-feedback stage and its conducting follower had 29.7 degrees of
phase margin at the typical corner with the sink follower carrying 10 uA (comparator_loop,
idiff = -10 uA), and 48.1 degrees with the source follower. Its unity-gain crossing lay near
290 MHz, where the pole of the node through the follower's 1/gm adds most of its phase. The
lvt pfet sink follower has the lower transconductance, so its case was the worse.

A 200 fF capacitor from each inverter output (YP, YN) to VSS gave 59.6 degrees at the typical
corner and 54.2 degrees at the fast corner, but it broke the comparator at the slow corner and
-40 C. In the sample phase the follower-gate reset ties the level-shift capacitor between the
node and the inverter output, so the capacitor loads the node while its memory learns. Both
40 nA decisions after a 10 uA decision then came out wrong (comparator_dev, slow, -40 C).

Each inverter output now carries 128 fF (an 8 by 8 um MIM capacitor), and the sink followers
are twice as wide (W=16), which raises the node pole. The loop keeps 49.9 degrees at the fast
corner with idiff = -10 uA, and comparator_dev at the slow corner and -40 C decides every bit
down to 5 nA.
