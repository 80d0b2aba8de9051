Comparator noise budget
=======================

This failure is open. The comparator noise estimate (comparator_noise, typical corner) reads
17.2 nA rms at 40 uA nodes and 7.1 nA at 10 uA against a budget of 10 nA. Attempt 4 below
brought it to 13.4 nA but was not kept. The figure is an
estimate from .noise, because ngspice has no periodic noise analysis: the noise held on each
memory gate in the learning state, times the memory's gm, plus the compare-phase noise referred
to the input difference and weighted by the 100 ns integration. At 40 uA the held part is
16.9 nA and the compare part 3.2 nA, so the memory's sampled noise sets the figure.

Each attempt was run with comparator_noise at the typical corner and 40 uA.

1. The new read-out and the inverter compensation of this revision. The estimate stayed at
   17.2 nA (it read 17.0 to 18.4 nA before), because neither touches the memories.
2. Hold capacitors of 21 by 21 um in place of 15 by 15 um, about twice the capacitance. The
   estimate fell to 13.3 nA (held part 12.9 nA), still over the budget.
3. Hold capacitors of 30 by 30 um, four times the capacitance. The estimate fell to 9.9 nA,
   but the memory loop's unity-gain crossing at 10 uA fell from 17.9 to 8.1 MHz (memory_loop),
   so the memory settles with a time constant near 20 ns and cannot learn a 10 uA step to
   within 10 nA in the 75 ns that the sample phase leaves. It was not kept.
4. Hold capacitors of 21 by 21 um with minimum-length gate switches (standard pfet W=2, lvt
   nfet W=4). The estimate is 13.4 nA (held part 12.9 nA) and 5.7 nA at 10 uA, and 13.6 and
   14.0 nA at 40 uA at the slow and fast corners. The memory loop
   keeps at least 57.2 degrees (slow, 10 uA), and the learning error in comparator_dev rises
   from 23.7 to 41.4 nA at tt and from 59.1 to 68.9 nA at slow. It was not kept, because of the
   learning error, and the converter benches were not run with it.
5. The memory's lower device at W=144 L=1 with 15 by 15 um hold capacitors. Its gate adds
   capacitance, but the estimate stays at 16.4 nA (held part 16.0 nA), because the gm at 40 uA
   is unchanged (341 uS). Not kept.
6. Attempt 5 with 21 by 21 um hold capacitors. The estimate is 13.1 nA, and the learning error
   reaches 254 nA at slow. Not kept.

The held noise scales as gm times the square root of kT/C. A lower gm at 40 uA needs a larger
source-gate voltage, which the node window at the slow corner (0.80 V) does not allow.
