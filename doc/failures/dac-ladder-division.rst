Ladder division with equal units
================================

With every ladder device a W=8 L=13 unit, each leg took about 51.3 % of its node current
instead of 50 % at the typical corner, so leg 1 carried 10.26 uA and the last legs were 5 to
10 % low. The kit's models treat a saturated leg and a series device in its linear region
differently enough that the R-2R equivalence does not hold.

A first fix trimmed the leg widths section by section (7.18 to 7.705 um against 8 um series units)
and gave the bias block's replica ladder the same widths. The trim held at the typical corner only.
The dac_dnl bench, which turns the 14 leg currents at DC into transition levels with an ideal
comparator, read a DNL of 0.86 LSB at the slow corner, 0.03 LSB at tt and 0.96 LSB at the fast
corner with the nodes at 0.9 V. Leg 1 was 80 nA low at slow and 72 nA high at fast.

The trim is gone. Every device of both dac ladders and of the replica ladder is now one W=4 L=13
unit, a leg is two units in series and the series element is one unit. The steering cascodes are
built from one W=0.5 L=4 finger (64 for leg 1, one for leg 7), and the bias sets VCL so that the leg
terminals sit 0.42 V (slow) to 0.55 V (fast) above node A.

| Corner | Node A (V) | Terminal (V) | Leg 1 error (nA) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|
| slow | 0.115 | 0.533 | −18.2 | 0.65 | 0.88 |
| tt | 0.143 | 0.629 | −7.8 | 0.71 | 0.90 |
| fast | 0.165 | 0.711 | +1.7 | 0.72 | 0.88 |

The worst code is 127 or 128 at every corner. Leg 1 is now close, but each section still gives its
leg 50.1 to 50.4 % of the node current, so legs 3 to 7 are 1 to 6 % low and their sum is about 100 nA
short. This misses the row of 0.25 LSB.

The recorded attempts (dac_dnl, nodes at 0.9 V or one memory source-gate voltage below VDD):

| Unit, terminals above node A, cascodes, nodes | DNL slow / tt / fast (LSB) |
|---|---|
| W=8 L=13, 0.19 to 0.25 V, width-scaled, 0.9 V | 5.05 / 4.11 / 3.48 |
| W=4 L=13, 0.53 to 0.64 V, width-scaled, 0.9 V | 0.67 / 1.21 / 2.25 |
| W=4 L=13, 0.56 to 0.69 V, W=0.5 L=2 fingers, below VDD | 0.45 / 0.73 / 0.98 |
| W=4 L=13, 0.53 to 0.66 V, W=0.5 L=4 fingers, below VDD | 0.44 / 0.68 / 0.83 |
| W=4 L=13, 0.42 to 0.55 V, W=0.5 L=4 fingers, below VDD (as built) | 0.65 / 0.71 / 0.72 |

A ladder with all terminals tied to one voltage divides within about 0.1 LSB when its deepest legs
are barely out of the linear region (W=4 L=13, terminals 0.40 to 0.45 V above node A). In the dac the
terminals then differ by a few millivolts between legs and between node and dump, and near the linear
region a millivolt moves a leg by up to 20 nA. Deeper in saturation the legs are insensitive to their
terminals but take too much of their node current. Stronger inversion (W=2 or 3) divides better in
saturation but needs a ladder gate above 1.6 V at tt and 1.8 V at fast, which the pfet mirror in the
bias block cannot reach.
