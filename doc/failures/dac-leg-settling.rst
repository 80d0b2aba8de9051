Leg settling near the linear region
===================================

The as-built ladder runs its deepest legs just out of their linear region. In dac_legs at the slow
corner a leg current now settles to 10 nA in 75 to 210 ns after its step, against 9 to 30 ns with the
trimmed first-cut ladder. When leg 1 is steered its terminal dips by about 45 mV, and the deep legs,
whose current follows their terminal at about 20 nA per millivolt, pull every ladder node with it. The
ladder nodes carry 52 um^2 gates on currents down to 156 nA, so they recover slowly.

Two changes were tried at the slow corner without success:

| Change | VCL ripple (mV) | Slowest leg (ns) |
|---|---|---|
| as built, W=0.5 L=1 cascode fingers | 27.9 | 210 |
| three times the VCL diode current (XMP2 W=24, XMCL W=3.6) | 27.4 | 197 |
| W=0.5 L=0.5 cascode fingers | 17.7 | 182 |

The convert bench still reads every code within 1 LSB at the slow and fast corners, but the plan
gives ACCP and ACCN 100 ns to settle within 10 nA, so this remains open. Raising the terminals until
the deep legs are saturated would speed the ladder nodes, but it brings back the division error of
saturated legs (0.46, 0.63 and 0.76 LSB at slow, tt and fast with the terminals 0.62 to 0.77 V above
node A).

Static terminal cascodes
------------------------

With the rebuilt steering cell the terminal no longer dips when its leg is steered, because the switch
sits above a static cascode. The legs then settled in 11 ns (leg 1) or less at slow while VCS carried 3.6
pF and the replica cascode of the bias loop shared it. Removing that capacitance for the bias loop's sake
stretched leg 1 to 160 ns: a cascode drain step kicks VCS through the cascodes' gate capacitance, and TAP,
the top of a stack close to saturation, returns it slowly. With a reference of its own for the replica
cascode, 7 pF on VCS and the reference stacks at 20 uA, every leg settles to 10 nA within 24 ns at slow
and within 16 ns at tt, fast and fs_hot (dac_legs on the schematic, with the nodes at the comparator's
level). The budget is met and the item has left the open list.
