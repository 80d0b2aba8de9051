Cascode pocket taps
===================

Each steering cell's cascodes are rows of W=0.5 L=1 fingers, at most 16 to a row, in a pocket of
isolated p-well whose only tap sat at the left end of the rows. A 16-finger row is 21 um long, so
Magic's latch-up rule (LU.2.1, every n-diffusion in deep n-well within 15 um of a p-tap) flagged
168 fingers in the pockets of legs 1 to 3.

A second p-tap now runs beside the right end of the rows. The gate bars of both cascodes cross
it on metal1, so it is drawn on local interconnect only and reaches the leg terminal through the
well. No finger is now more than 11 um from a tap, and DRC is clean.
