Track-and-hold pin dip at the start of hold
===========================================

At the fast corner with 10 uA, the pin fell to 0.497 V for about 1 ns when the input was
steered to the replica load. The replica's diode node decays to about 0.2 V during track,
and its gate charge was taken from the pin when the input switch closed. The replica is now
W = 7, L = 1 um instead of W = 11, L = 2 um, and the lowest pin voltage is 0.504 V (th_hold,
fast). The pin in hold now lies 3 to 19 mV from its track voltage instead of within 8 mV.
