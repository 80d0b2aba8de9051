Leg terminal level over temperature
===================================

The switched lvt cascodes of the first steering cell set the leg terminals one lvt source-gate voltage
below VCL, which came from a diode. The ladder wants its terminals about 0.43 V above node A at -40 C and
about 0.55 V at 85 C, and the diode level rose far faster than that when hot. At fs_hot (fs, 1.7 V, 85 C)
the terminals sat 0.71 V above node A and dac_dnl read 2.31 LSB (signoff sim of dac_dnl at fs_hot, extracted
dac, before the rebuild). The switches also set the terminals' spread under mismatch (dac-ladder-division).

The cell now has a static terminal cascode under its two-way switch, one W=1 L=4 nfet_01v8 unit for each
156 nA of leg current, and the bias block sets its gate VCS one unit gate voltage above a node TAP of a
stack made of ladder-like units. Each attempt below was run with `signoff sim signoff/inscad.toml dac_dnl
--schematic --samples 0` at the corners named, on the dac schematic.

Cascode gate on VGL
-------------------

With the cascode gate on the ladder gate VGL itself the terminal tracks the units' pinch-off, but it rose
with temperature by 1.6 to 1.8 mV/K above node A, against about 0.8 mV/K that the ladder wants. Longer
W=0.5 cascode units lowered the terminal without changing its slope:

| Cascode unit | DNL slow / tt / fast (LSB) |
|---|---|
| W=0.5 L=4 | 0.12 / 0.28 / 0.50 |
| W=0.5 L=8 | 0.08 / 0.21 / 0.40 |
| W=0.5 L=12 | 0.05 / 0.16 / 0.32 |
| W=0.5 L=16 | 0.06 / 0.12 / 0.26 |

Gate below VGL by a fixed offset
--------------------------------

A voltage source in a copy of the netlist put the cascode gate a fixed offset below VGL. The best offset
was 0.07 V at slow, 0.20 V at tt, 0.33 V at fast and 0.36 V at fs_hot. A single offset of 0.24 V gave
0.15, 0.04, 0.08 and 0.16 LSB. The offset the corners want grows by about 2.2 mV/K and would reach zero
near -70 C. A follower and a diode of different inversion levels, tried alone at DC, gave a slope of 1.3 to
1.8 mV/K but an offset of 0.55 to 0.86 V, so this was not built.

Stack tap with the L=13 ladder
------------------------------

The terminal is set by TAP, the top of a stack of ladder-like units with its top device shortened, which
sits at a fixed fraction of the way to pinch-off whatever the temperature and process. Across the corners
the best terminal sat about twice the height of the VGL stack's middle node above node A, which such a tap
reproduces. With the L=13 ladder it met 0.06 LSB at slow and tt but failed at fs_hot (2.2 LSB): VGL reached
1.62 V and VCS 1.61 V on the 1.7 V supply, so the pfet sources of both stacks ran out of headroom and the
two stacks no longer carried matched currents. Widening the pfet copies threefold changed nothing.

Ladder units of L=8
-------------------

W=4 L=8 units need a VGL 0.13 to 0.20 V lower for the same current and stay at the edge of the kit's
smallest mismatch bin. fs_hot then read 0.44 LSB with the nodes at the old dac_dnl level (0.856 V), and
0.06 to 0.20 LSB once the deck held the nodes at the comparator's own level there (1.30 V). The old level
was a fit on VDD that put the cascode drains 0.45 V below where the comparator holds them at fs_hot.

A replica cascode at a quarter or an eighth of the dac's unit density, to add a term that grows with
temperature, moved the slow and fast corners by less than 0.03 LSB and was dropped. W=1 L=4 cascode units
in place of W=1 L=2 halve the terminal's pull from the cascode drain, which sits 0.07 to 0.17 V lower on
the dump than on the accumulator node, and brought the four corners together:

| Top device of the tap stack | DNL slow / tt / fast / fs_hot (LSB) |
|---|---|
| W=3 L=8 | 0.02 / 0.10 / 0.22 / 0.22 |
| W=3.5 L=8 | 0.06 / 0.03 / 0.12 / 0.13 |
| W=4 L=8 | 0.08 / 0.02 / 0.07 / 0.08 |
| W=4.5 L=8 (as built) | 0.09 / 0.03 / 0.04 / 0.05 |

With W=4.5 the worst of 30 mismatch samples was 0.22, 0.17, 0.18 and 0.24 LSB at slow, tt, fast and fs_hot
on the schematic, and the eight crossed corners read 0.06 to 0.12 LSB with the W=4 stack.

VCS and the bias loop
---------------------

The replica cascode of the bias block passes IREF and sits inside the loop that the IREF pin closes. With
its gate on VCS, 3.6 pF of decoupling on VCS left the bias loop 41 and 40 deg at tt and slow, and without
it leg 1 took 160 ns to settle to 10 nA at slow, because a cascode drain step kicks VCS through the large
gate capacitance and TAP returns it slowly. Tying the dump to VDD (121 ns) and running the VGL stack at
20 uA (35 and 36 deg) made things worse. The replica cascode now has its gate on VCSR, a second copy of the
tap stack without decoupling, and VCS carries 7 pF. The bias loop then keeps 75 and 77 deg at slow and tt,
and every leg settles to 10 nA within 12 ns at slow, tt and fast and within 10 ns at fs_hot (dac_legs,
schematic).

Power-up
--------

With both reference stacks at 5 uA the first conversion after the supply ramp read 187 for 190 at fs_hot
(startup bench). VCS overshoots by about 0.25 V at the end of the ramp, when the mirror reference is still
high, and the high impedance at TAP let it fall back with a time constant of about 0.6 us. Four copies of
each stack at 20 uA with 3.6 pF on VCS gave the right code but let leg 1 take 86 ns to settle at slow, and
with 7 pF on VCS they give the right code (190 at fs_hot) and leg settling within 24 ns. That is the form
built.

Mismatch
--------

The worst of 30 mismatch samples is the open item. Each of the seven legs spreads by 6 to 8 nA at slow
with W=1 L=4 cascode units, and the mid-scale code (leg 1 of one ladder against legs 2 to 7 of the other)
spreads by 14 nA, 9 nA of it from the ratio of the P and N reference sinks, which run in triode where a
threshold step moves the current most. The slow corner adds -18 nA of systematic error there. Every run
below is the 30-sample set of dac_dnl on the extracted dac, except where noted:

| Change | Worst of 30 slow / tt / fast / fs_hot (LSB) |
|---|---|
| tap top device W=4.5, VCS shared with the replica (schematic) | 0.22 / 0.17 / 0.18 / 0.24 |
| W=4.5, replica on its own reference (its mismatch moves the gain by 1 % sigma) | 0.39 / 0.29 / 0.21 / 0.18 |
| W=3.5 | 0.37 / 0.25 / 0.20 / 0.25 |
| W=4 | 0.38 / 0.27 / 0.18 / 0.20 |
| W=3 (slow, tt from another draw of samples) | 0.35 / 0.21 / 0.29 / 0.33 |
| W=2 L=4 cascode units, tap W=3.5 and 4 (schematic) | 0.30 and 0.32 at slow, 0.25 and 0.21 at fs_hot |
| ladder units W=8 L=16 (schematic, no mismatch run) | VGL reaches 1.60 V at fs_hot, the headroom problem again |
| W=4, dump pfet W=32 L=1 so the dump sits at the accumulator level (schematic) | 0.29 / 0.20 / 0.19 / 0.23 |
| W=4, dump pfet W=16 L=0.5 (as built; the W=32 pfet failed DRC in the layout) | 0.25 / 0.20 / 0.18 / 0.21 |

The dump pfet first held the dump 0.07 to 0.17 V below the accumulator level, which tilted the division
with temperature: the dumped legs' terminals sat lower than the measured one's. A shorter dump pfet holds it
within 0.05 V at every corner, and cut the systematic error of the mid-scale code at slow from -18 to -4 nA;
the dac's DNL without mismatch is now 0.017 to 0.095 LSB at the four corners. The worst of 30 samples at slow
still misses 0.25 LSB by 0.002 LSB. The draws change with the netlist, so one draw of 30 moves the worst sample
by up to 0.15 LSB between otherwise similar runs. The next step is the reference sinks: a longer or narrower sink raises its
overdrive in triode and cuts the ratio spread, but every copy of VBN (the bias diode, XMN1 and the clock
generator) must change with it.
