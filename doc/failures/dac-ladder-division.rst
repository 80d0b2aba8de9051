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

The legs and the termination are now 7.55 um wide while the series devices stay at 8 um. This
brings leg 1 to within about +60 nA of IREF/2 at the typical corner, but the trim cannot follow
the corners (leg 1 is about -13 nA at the slow corner and +130 nA at the fast one), and the
deeper sections still divide unevenly (legs 4 to 6 are 20 to 40 nA low). The figure of 7.8 nA is
not met.
