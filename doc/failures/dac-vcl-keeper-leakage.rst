Steering driver leakage at the fast corner
==========================================

The first steering drivers were a cross-coupled pair on VCL with low-threshold pfet keepers. At
the fast corner each keeper leaked about 0.23 uA from VCL with zero gate-source voltage, so the
fourteen steering cells drew 3.2 uA from the VCL diode and VCL fell from 1.24 to 1.10 V. The leg
terminals then sat at the edge of saturation, leg currents settled in up to 200 ns, and leg 1 was
26 nA high. Standard-threshold keepers removed the leakage.

The cross-coupled pair has since been replaced by two plain inverters on VCL, each with a strong
low-threshold pull-up and a long-channel pull-down, so that a cascode turns on several times faster
than the other turns off. Their pfet gates swing to VDD, above VCL, so they are firmly off and leak
nothing. The cell went from 14 to 8 devices, which the whole-converter simulation time needed, and
the slowest leg settled to 10 nA in 39 ns at tt and 59 ns at the fast corner instead of 62 and 86 ns
(dac_legs).
