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

Real node load
--------------

The loop bench first loaded each node with a typed 60 fF. It now carries the blocks that sit on the node:
the extracted dac with its bias, both track-and-holds in hold, the comparator itself and the top level's
wire estimate, and it prints the node capacitance near the crossing. With the dac as first drawn (about
390 to 408 fF a node) the 8 by 8 um capacitors left 40.9 deg at tt and 38.3 deg at fast (idiff = -10 uA),
11 by 11 um gave 45.9 deg at fast, and 13 by 13 um 51.0 deg at fast and 55.9 deg at tt. The capacitors are
now 13 by 13 um. With the redrawn dac and its lighter accumulator tracks the node carries 267 to 285 fF and
the loop keeps 57.8 to 93.3 deg at tt, slow, fast and fs_hot (signoff sim of comparator_loop). The larger
capacitors slow the inverter, so the nodes now move 219 to 352 mV from their trip point at +20 and -20 uA
(comparator bench, tt), against 236 mV before at tt, 40 uA and -40 C; no row judges this, and it stays
on the open list.
