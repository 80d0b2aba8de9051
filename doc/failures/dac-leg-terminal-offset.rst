Leg terminals apart near the linear region
==========================================

With W=8 L=13 units, two in series per leg, and the leg terminals 0.19 to 0.25 V above node A, a
ladder with its terminals tied together divides within 0.01 LSB. In the dac the same ladder gave a
DNL of 5.05 LSB at the slow corner, 4.11 LSB at tt and 3.48 LSB at the fast corner (dac_dnl). At the
fast corner legs 2 to 4 were 4 to 19 % low and legs 6 and 7 were 24 and 42 % high.

The deep legs were in their linear region, where a leg's current follows its terminal voltage at
about 20 nA per millivolt whatever its size. Two things held the terminals apart:

- The width-scaled steering cascodes (W=8 L=0.5 for leg 1 down to W=0.5 L=2 for leg 7) put the
  terminals up to 25 mV apart at the fast corner, because their threshold depends on W and L.
- A leg steered to its node had its cascode drain near 0.86 V, and a dumped leg had it at VDD. The
  cascode's drain voltage moved its terminal by 6 to 9 mV with L=2 fingers and by 6 mV with L=4.

Every cascode is now mcas fingers of one W=0.5 L=1 device, 2^(7-k) fingers for leg k, which holds the
terminals within about 5 mV. The dump drains of both ladders and their terminations go to one node fed
from VDD by a diode-connected lvt pfet (W=16 L=1), which sits one source-gate voltage below VDD like
the comparator's memories hold ACCP and ACCN. With L=1 fingers and the dump at VDD the DNL was 1.03,
1.23 and 1.31 LSB at slow, tt and fast (nodes at VDD - 0.88 V). With the pfet dump it was 0.11, 0.37
and 0.63 LSB at the same node level, and 0.075, 0.083 and 0.081 LSB with the nodes at the levels that
the convert bench reads (0.856 V at slow, 1.456 V at fast).
