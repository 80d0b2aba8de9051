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
unit. A leg is two units in series and the series element is one unit. The bias sets VCL so that the
leg terminals sit 0.45 V (slow) to 0.60 V (fast) above node A, where the deepest legs are just out of
their linear region. The division then depends on the leg terminals staying at one voltage, which
needed two more changes (see the note on leg terminals apart near the linear region): cascodes built
from one W=0.5 L=1 finger, and dump drains fed from a diode-connected pfet near the node level.

| Corner | Node A (V) | Terminal (V) | Leg 1 error (nA) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|
| slow | 0.117 | 0.569 | −4.0 | 0.075 | 0.116 |
| tt | 0.147 | 0.677 | +24.9 | 0.083 | 0.108 |
| fast | 0.171 | 0.766 | +51.7 | 0.081 | 0.112 |

The attempts on the way, from dac_dnl with the nodes at 0.9 V or near the comparator's level:

| Unit, terminals above node A, cascodes, dump | DNL slow / tt / fast (LSB) |
|---|---|
| W=8 L=13, 0.19 to 0.25 V, width-scaled, VDD | 5.05 / 4.11 / 3.48 |
| W=4 L=13, 0.53 to 0.64 V, width-scaled, VDD | 0.67 / 1.21 / 2.25 |
| W=4 L=13, 0.53 to 0.66 V, W=0.5 L=4 fingers, VDD | 0.44 / 0.68 / 0.83 |
| W=4 L=13, 0.42 to 0.55 V, W=0.5 L=4 fingers, VDD | 0.65 / 0.71 / 0.72 |
| W=4 L=13, 0.45 to 0.60 V, W=0.5 L=1 fingers, pfet dump (as built) | 0.075 / 0.083 / 0.081 |

The L=4 fingers divided better than any design with the dump at VDD, but their gates drew enough charge
from VCL (90 mV of ripple) that no leg settled within 200 ns in dac_legs at the slow corner, and the
convert bench read code 3 as code 1 there.

Mismatch
--------

The mismatch row (dac_dnl_mismatch, 30 samples at each corner) is not met. Near the linear region a
leg follows its own terminal, so the threshold spread of the cascode fingers (5.46 mV.um for the lvt
device, 0.5 um^2 a finger) reaches the leg currents almost undiminished. Leg 1 has a sigma of 44 nA on
the P ladder and 52 nA on the N ladder at tt, and legs 2 and 3 about 40 nA, against 12 nA. Raising the
terminals takes the deep legs out of that region and shrinks the spread, at the cost of the division:

| VCL diode, terminals above node A | DNL at DC slow / tt / fast (LSB) | Worst of 30 at tt (LSB) | Leg 1 sigma at tt (nA) |
|---|---|---|---|
| W=1.3 L=4, 0.45 to 0.60 V (as built) | 0.075 / 0.083 / 0.081 | 1.40 | 44 / 52 |
| W=1.0 L=4, 0.54 to 0.68 V | 0.31 / 0.35 / 0.40 | 0.86 | 22 / 24 |
| W=0.8 L=4, 0.62 to 0.77 V | 0.46 / 0.63 / 0.76 | 0.79 | 12 / 11 |

With the as-built ladder the worst of 30 samples is 1.25 LSB at slow, 1.40 LSB at tt and 1.40 LSB at
fast.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 30 samples of dac_dnl at tt were rerun with the threshold mismatch of one group of devices switched
off at a time (a local copy of the kit's device models with the mismatch term set to zero, which keeps
every other device's draw). Before the change below, the schematic run gave a worst of 1.60 LSB at tt:

| Mismatch kept on | Leg 1 sigma P / N (nA) | Worst of 30 (LSB) |
|---|---|---|
| every device | 48 / 55 | 1.60 |
| every device but the steering cascodes | 25 / 23 | 0.17 |
| every device but the ladder units | 48 / 54 | 1.67 |
| every device but the reference sinks | 49 / 55 | 1.60 |
| every device but the bias block | 41 / 42 | 1.63 |
| the steering cascodes alone | 43 / 40 | 1.69 |
| the ladder units alone | 5.9 / 5.7 | 0.15 |

The steering cascodes carry the spread. Each was drawn as one W=0.5 L=1 device with m set to its finger
count, and m makes every finger take the same draw, so the 64 fingers of leg 1 moved its terminal by
the 7.7 mV sigma of a single finger (every terminal spread by 5 to 8 mV sigma). Passing mult with the
same value as m, as the kit's own schematic symbols do, gives the cascode the spread of its fingers
drawn apart, 7.7 mV over the square root of the finger count. This is now done for every steering
cascode and for the replica cascode of the bias block. With it the worst of 30 is 0.66 LSB at tt, 0.60
LSB at slow and 0.68 LSB at fast, and the leg sigmas at tt are 9, 9, 8, 11, 11, 14 and 11 nA for legs 1
to 7 of the P ladder. Leg 1 is now within the 12 nA budget, but the deep legs, with one to eight
fingers each, are not (leg 7 carries 156 nA and varies by 7 %).

Larger cascode fingers
~~~~~~~~~~~~~~~~~~~~~~

Larger fingers with the same W/L (0.5) keep every leg at the same current density. They raise the
terminals by 12 to 27 mV, so the VCL diode (XMCL) was widened to bring them back, which also improves the
DC division. Every row below has mult on the cascodes. The accumulator capacitance is the dac's share
at tt and 1 MHz with every leg steered to the node (71 fF as built):

| Finger, XMCL width | DNL at DC slow / tt / fast (LSB) | Worst of 30 at tt (LSB) | Other cost |
|---|---|---|---|
| W=0.5 L=1, 1.3 um (as built) | 0.075 / 0.083 / 0.081 | 0.66 | none |
| W=0.5 L=1, 1.4 um | 0.080 / 0.031 / 0.026 | 0.69 | convert not run |
| W=1 L=2, 1.3 um | 0.119 / 0.128 / 0.130 | 0.39 | VCL ripple 90 mV, legs settle in 180 to 224 ns at slow |
| W=1 L=2, 1.5 um | 0.079 / 0.028 / 0.025 | 0.36 | same fingers as above |
| W=1.5 L=3, 1.6 um | 0.060 / 0.046 / 0.032 | 0.27 | 171 fF on ACCP, convert at slow misses by 3 LSB |
| W=2 L=4, 1.7 um | 0.054 / 0.038 / 0.022 | 0.21 | VCL ripple 260 mV, legs settle in 222 to 229 ns at slow, convert at slow misses by 29 LSB |

Only W=2 L=4 fingers meet the row at tt, and they break the converter. The cascode gates, switched
between VSS and VCL, then hold about 34 pF against the 7 pF that decouples VCL. The fingers stay at
W=0.5 L=1 and the XMCL width at 1.3 um, and the row remains open.

Outcome
-------

The steering cell was rebuilt with a static terminal cascode under its switch, the ladder units became W=4
L=8, and the terminal level now comes from a stack of ladder-like units. The attempts and figures of that
work are in the note on the leg terminal level over temperature (dac-terminal-reference).
