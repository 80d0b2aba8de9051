Track-and-hold gate dummy at half size
======================================

With the gate-switch dummy at half the switch width, the memory gate rose by about
0.2 mV when the switch opened, and the held current came out 28 nA high at 10 uA and
60 to 80 nA high at 30 uA (tt). The pin side of the switch takes more than half of the
channel charge, so a half-size dummy gives back more charge than the switch left on the
gate. Without a dummy the gate fell by 0.8 to 1.0 mV, which puts the share that reaches the
gate near 40 %. The dummy is now 0.42 of the switch width. The residual injection is
within about 14 nA at every corner (th_hold).
