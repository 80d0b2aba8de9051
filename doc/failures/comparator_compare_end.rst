Comparator compare phase ending on the strobe
=============================================

PH_COMPARE fell within 0.1 ns of STROBE, because both came from the same clock edge. Its end
pulls OB to VDD through XMAR and so moves the latch inputs back to the 0 decision a few gate
delays later, while a latch whose inputs sit near balance may still be deciding. With the new
read-out the latch inputs held about 2.2 ns after the strobe at the slow corner and -40 C
with 40 uA nodes, while the latch took 1.5 ns to decide from the near-balance window of the
track cycle (comparator bench, slow, icm = 40 uA, -40 C).

The compare phase now ends on a second, high-trip detector on the sample-delay ramp X1, whose
output replaces CLKB in the PH_COMPARE gate and in the non-overlap delay. The compare phase
therefore outlasts the strobe by 1.3 ns (fast) to 2.0 ns (slow) and still ends 1.8 to 2.2 ns
before PH_SAMPLE starts, because both detectors watch the same ramp (clkgen_dev). The ramp
capacitor was shortened from L=1.4 to L=0.6 to carry the new detector's gates, so the sample
phase still starts 3.3 ns (fast) to 4.7 ns (slow) after the clock. In the sample phase a weak
nfet (XMGZ) now holds the read-out low, so the latch inputs also fall slowly once the compare
phase has ended.

The comparator bench now prints the hold, timed from strobes that find both latch inputs within
10 % of a rail until either has moved by 10 % of the supply, and the decision time, from the
strobe until the latch outputs lie half the supply apart. The hold is 1.91 to 2.11 ns at the fast
corner and 2.71 to 2.77 ns at the slow corner, against decisions of 0.15 to 0.37 ns.
