Ladder division with equal units
================================

With every ladder device a W=8 L=13 unit, each leg took about 51.3 % of its node current
instead of 50 % at the typical corner, so leg 1 carried 10.26 uA and the last legs were 5 to
10 % low. The error is the same at node A voltages from 0 to 0.3 V and grows with the leg
terminal voltage (about 0.1 % of the node current for every 100 mV). The kit's models treat a
saturated leg and a series device in its linear region differently enough that the R-2R
equivalence does not hold. It shrinks in strong inversion (W/L of 0.2), which needs about
0.15 V more headroom under the accumulator nodes than the window allows, and it does not
depend on whether a unit is made of one device or several in parallel.

A first trim made every leg and the termination 7.55 um wide while the series devices stayed at
8 um. Leg 1 came within about +60 nA of IREF/2 at the typical corner, but the deeper sections,
which run in weaker inversion, still divided unevenly (legs 4 to 6 were 20 to 40 nA low). At the
typical corner these errors alone turned the centres of codes 65 and 190 into 64 and 191, with an
ideal comparator, at every corner.

The legs are now trimmed section by section (7.33, 7.18, 7.175, 7.34, 7.575, 7.705 and 7.505 um,
termination 7.5 um), and the bias block's replica ladder carries the same widths so that the
reference sinks still copy IREF. With the nodes held at 0.9 V (dac_legs), leg 1 is 9 nA low at the
typical corner and every deeper leg within 3 nA. The trim still cannot follow the corners: leg 1 is
81 nA low at the slow corner and 63 nA high at the fast one, so the figure of 7.8 nA is not met.
