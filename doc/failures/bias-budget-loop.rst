Bias budget and the VGL loop
============================

The mirror copies carried 7.0 to 7.5 uA where their comments gave 5 uA, because the reference diode runs in
triode at D0 while the mirror copy XMN1 is saturated. Narrowing XMN1 alone from W=6.5 to W=3.0 moved its
current only from 7.5 to 6.35 uA at tt, and VBN rose from 0.97 to 1.16 V. The VGL stack and the replica
ladder close a loop with XMN1: less current lowers VGL, the replica ladder then holds D0 lower, the diode
goes deeper into triode and VBN rises. At 5 uA the old VGL stack held VGL too low for the replica path to
carry IREF at all, and the pin rose to the junction clamp.

The VGL stack and both tap stacks were scaled by 0.68 in width, so they sit at the old current density with
5 and 20 uA, and XMN1 is W=4.35 for 5 uA. The copies now read 4.9 to 5.1 uA and 19.1 to 19.9 uA at the four
corners, the lines stay within 25 mV of their old levels, and XMCR runs at the legs' 156 nA a unit, so the
terminals sit at TAP rather than 14 to 19 mV above it (DC runs of the bias with the drawn dac).
