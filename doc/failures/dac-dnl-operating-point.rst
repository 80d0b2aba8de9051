dac_dnl operating point found only by the transient fallback
============================================================

In 7 of the 124 dac_dnl runs of the CI run of 55432d1 (review finding F5), gmin and source stepping
failed on the deck's first operating point, the one that takes the accumulator level from the learning
comparator, and ngspice fell back to a transient operating point, which signoff notes as a node that may
float. On this machine the slow samples 18, 28 and 30 failed in the same way; fast sample 15 needed gmin
stepping (699 iterations) but converged, and the fs_hot samples 10, 13 and 23 converged directly.

The cause was not a bistable latch. A nodeset on the SR latch and a high STROBE, which gives the
regenerative latch one state, both left the failure in place, and so did a nodeset of every node at the
fallback's own solution. A 1 TOhm shunt on the comparator's nodes removed it, and of those nodes only FP and
FPP did so alone. In the learning state both followers of each node are disabled, so their drains FPP, FNP,
FPN and FNN lie between two off devices and are held by femtoamps of leakage at slow and -40 C. Newton
converged with ngspice's 1e-12 gmin on every node and failed without it. Fast sample 15 was slow for another
reason: a nodeset on the bias alone cut its first op from 699 to 49 iterations, so the bias loop takes
many Newton steps from the initial guess.

benches/dac_dnl.sp and benches/dac_legs.sp now tie each follower drain to the rail that its enable switch
would connect, through 10 GOhm. The deck checks that each tie reaches a comparator node and voids the run
if not. The level moved by 0.5 to 0.7 uV at tt, fast and fs_hot and by nanovolts at slow. dac_dnl's DC
iteration limit went from 500 to 1000, about twice the largest count seen (fast sample 15 then converges
in 527 iterations without stepping). In `signoff sim signoff/inscad.toml dac_dnl --corner C` at the four
corners, no run of the 124 fell back or needed gmin or source stepping. The levels read 1.1718, 0.85551,
1.4545 and 1.3016 V as before. Every leg stored in legs.txt was the same where the op had converged
before, and changed by at most 0.01 nA in the three samples that had fallen back. dac_dnl_lsb read
0.017, 0.0179, 0.0674 and 0.0947 LSB, and the mismatch worst 0.2012, 0.2516, 0.1835 and 0.2126 LSB,
unchanged.
