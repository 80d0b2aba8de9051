Accumulator track coupling
==========================

The steering cells of both sides sit in one row, and every cell reaches its accumulator node
over a metal3 track that runs the length of the row (about 690 um). With the ACCP and ACCN
tracks next to each other, the capacitance-only extraction of the drawn core
(``signoff extract signoff/dac.toml dac``) gave 43 fF between ACCP and ACCN, and 118 fF and
110 fF on the two nodes in all. A capacitor between the two comparator inputs takes part of
every difference that the legs steer onto them.

The VDD and VCL tracks now run between the two accumulator tracks. The coupling fell to
0.26 fF, and the nodes carry 96 fF (ACCP) and 111 fF (ACCN), almost all of it to the static
supply tracks.
