Leg terminals apart near the linear region
==========================================

With W=8 L=13 units, two in series per leg, and the leg terminals 0.19 to 0.25 V above node A, an
ideal ladder with its terminals tied together divides within 0.01 LSB. In the dac the same ladder
gave a DNL of 5.05 LSB at the slow corner, 4.11 LSB at tt and 3.48 LSB at the fast corner (dac_dnl).
At the fast corner legs 2 to 4 were 4 to 19 % low and legs 6 and 7 were 24 and 42 % high.

The deep legs were in their linear region, where a leg's current follows its terminal voltage at
about 20 nA per millivolt whatever its size. The width-scaled steering cascodes (W=8 L=0.5 for leg 1
down to W=0.5 L=2 for leg 7) held the terminals up to 25 mV apart at the fast corner, because their
threshold depends on W and L. Steering a leg to its node rather than to the dump also moved its
terminal by 6 to 9 mV through the drain voltage of its cascode (measured with W=0.5 L=2 fingers).

Every cascode is now built from one W=0.5 L=4 finger, 2^(7-k) fingers for leg k, which holds the
terminals within about 5 mV, and the longer channel reduces the shift between node and dump. The terminals were also
raised until the deepest legs are just saturated. The division error that saturation brings is
described in the note on ladder division with equal units.
