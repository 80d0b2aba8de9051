VCL over temperature and supply
===============================

VCL comes from one diode-connected nfet_01v8 (XMCL, W=1.3 L=4) fed about 12 uA by XMP2. The leg
terminals sit one lvt source-gate voltage below it, and that voltage falls as the die heats while the
diode voltage does not. At the locked corners the terminals sit 0.45 V (slow) to 0.60 V (fast) above
node A and dac_dnl reads 0.075, 0.083 and 0.081 LSB. At the crossed corners with a low supply and a hot
die (ss_hot, ff_hot_low, fs_hot_low) VCL rises to 1.26 to 1.39 V, the terminals sit 0.72 V above node A,
and dac_dnl reads 0.43 to 0.80 LSB with the accumulator nodes at 1.0 to 1.2 V.

The row is not yet met at the crossed corners, and XMCL is unchanged.

What the ladder wants
---------------------

To find the terminal level that each corner needs, VCL was forced to fixed levels from 1.00 to 1.35 V in
copies of the dac_dnl runs. The table gives the terminal-to-node-A range over which DNL stays within
0.25 LSB (steps of about 40 mV, so each edge is uncertain by that much). The locked corners hold the
accumulator nodes at the bench's own level (0.856 V at slow, 1.456 V at fast).

| Corner | Accumulator (V) | Terminal above node A (V) | Lowest DNL (LSB) |
|---|---|---|---|
| slow | 0.856 | 0.37 to 0.51 | 0.10 |
| tt | 1.156 | 0.43 to 0.56 | 0.05 |
| fast | 1.456 | 0.49 to 0.61 | 0.03 |
| ss_hot | 1.0 / 1.2 | 0.47 to 0.62 / 0.58 to 0.66 | 0.02 / 0.04 |
| ff_hot_low | 1.0 / 1.2 | below 0.50 / 0.50 to 0.61 | 0.23 / 0.04 |
| fs_hot_low | 1.0 / 1.2 | below 0.47 / 0.47 to 0.61 | 0.23 / 0.02 |
| ff_rc_high | 1.0 / 1.2 | none / 0.45 to 0.49 | 0.56 / 0.17 |
| ss_cold_high | 1.0 / 1.2 | 0.33 to 0.46 / 0.46 to 0.51 | 0.07 / 0.15 |
| ff_cold | 1.0 / 1.2 | none / 0.38 to 0.47 | 0.29 / 0.07 |
| sf_cold_low | 1.0 / 1.2 | 0.48 to 0.53 / 0.49 to 0.54 | 0.09 / 0.21 |
| ss_rc_low | 1.0 / 1.2 | 0.47 to 0.51 / about 0.51 | 0.16 / 0.09 |

Two things follow. The wanted level rises with temperature, from about 0.43 V at -40 C to about
0.55 V at 85 C, and depends little on the process. The accumulator level matters as much as VCL,
because the node cascode and the dump cascode of a leg then hold its terminal at different levels. At
ff_rc_high and ff_cold (1.9 V supply) no VCL meets the row with the nodes at 1.0 V, where the dump sits
far above them. A crossed-corner row with the nodes at 1.0 to 1.2 V for every supply therefore cannot
be met by VCL alone. It needs the accumulator level that the comparator really holds at each corner.

Stacks tried
------------

Each stack puts a diode-connected replica of the steering cascode (64 fingers of nfet_01v8_lvt W=0.5
L=1, mult=64, about 190 nA a finger at the 12 uA of XMP2) on a diode XMCS to VSS, so the terminals sit
one XMCS gate voltage above VSS. The bottom could not go on the replica node A (D0) because the 12 uA
would then pass through the reference diode and raise every dac current by the same share.

| XMCS | Terminal above node A, slow / tt / fast (V) | DNL slow / tt / fast (LSB) | Worst crossed (LSB) |
|---|---|---|---|
| nfet_01v8 W=6 L=2 | 0.65 / 0.59 / not taken | 0.48 / 0.26 / not taken | 0.65 (fs_hot_low, 1.0 V) |
| nfet_01v8 W=12 L=2 | 0.60 / 0.54 / 0.51 | 0.45 / 0.11 / 0.17 | 0.59 (ff_rc_high, 1.0 V) |
| nfet_01v8 W=20 L=2 | 0.58 / 0.51 / 0.49 | 0.40 / 0.03 / 0.23 | 0.57 (ff_rc_high, 1.0 V) |
| nfet_01v8_lvt W=1 L=2 | 0.72 / 0.77 / 0.74 | 0.49 / 0.76 / 0.66 | 1.04 (ff_hot_low, 1.0 V) |
| nfet_01v8_lvt W=2 L=2 | 0.67 / 0.63 / 0.60 | 0.48 / 0.39 / 0.11 | 0.83 (fs_hot_low, 1.0 V) |
| nfet_01v8_lvt W=4 L=2 | 0.59 / 0.54 / 0.52 | 0.42 / 0.10 / 0.15 | 0.59 (fs_hot_low, 1.0 V) |
| nfet_01v8_lvt W=6 L=2 | 0.55 / 0.50 / 0.49 | 0.33 / 0.04 / 0.23 | 0.57 (ff_rc_high, 1.0 V) |
| nfet_01v8_lvt W=9 L=2 | 0.51 / 0.47 / 0.47 | 0.24 / 0.12 / 0.28 | 0.56 (ff_rc_high, 1.0 V) |

The replica removes the lvt temperature drift from the terminals, but every XMCS also puts the slow
corner (ss, -40 C) 0.04 to 0.09 V above the fast corner (ff, 85 C), where the ladder wants it about
0.12 V below. The lvt diodes in strong inversion rise by about 0.7 mV/K, close to what the ladder
wants, but their gate voltage is also 0.07 V higher at ss than at ff at the same temperature. The
terminals at fs_hot_low sit 0.06 to 0.08 V above those at ff_hot_low with every stack. XMP2, a slow
pfet there with VCL at 1.2 to 1.3 V on a 1.7 V supply, is the likely cause but was not checked. None of the stacks meets the three locked corners together.

A working level needs a rise of about 1 mV/K with no process term, such as a reference made from the
ladder units themselves, and a crossed-corner row that holds the accumulator nodes where the
comparator holds them.

Outcome
-------

VCL is gone. The terminals are now set by static cascodes whose gate VCS follows TAP, the top of a
shortened stack of ladder-like units, and the dac_dnl deck holds the accumulator nodes at the level of a
learning comparator at the corner it runs (doc/failures/dac-terminal-reference.rst). dac_dnl then reads
at most 0.12 LSB at the four locked corners and the eight crossings.
