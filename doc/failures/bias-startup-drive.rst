Bias start-up drive
===================

After power-up VGL carries about 35 pF of gates fed by its 5 uA stack, and settles with a time constant of
about 3 us (70 kOhm into 44 pF, read from an AC run at tt). VCS and VCSR must each be within about 1.5 mV
of their final levels at the first leg decision, because leg 1 moves by 10 nA per mV of VCS and 15 nA per mV
of VCSR (DC runs at tt with the lines forced). A common move of VGL costs only 0.1 nA per mV, because the
dac ladders, the replica ladder and both tap stacks share it. The first leg decision ends 2.4 us after the
first CLK_SAR edge after reset release.

The start-up drive is enabled by START from the logic: high in reset and for the first four cycles of the
wake count. The attempts below were read with a ramp deck of the bias and the drawn dac, START timed as the
logic times it and leg 1 compared with a copy settled at DC, first as hand runs and from the fifth row on as
benches/bias_startup.sp. Errors
are leg 1 at the first leg decision, for the 10 us and the 1 us supply ramps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - fast
     - fs_hot
     - What was left
   * - Sixteen copies of the VGL stack and its 5 uA feed, switched at the source of the feed copies
     - +143, +197 nA
     -
     -
     - +145, +224 nA
     - The source switch's 11 mV drop cost the feed copies 16 % of their current, so VGL sat 85 mV low while
       START was high. The feed copies' 4 pF of gate on the pfet mirror gate PG kicked every copy when START fell.
   * - Feed switch moved to the drain, and the stack copies cut off behind a transmission gate
     - +20, +51 nA
     - +9.5, +33 nA
     - +30.5, +52 nA
     - +38.5, +154 nA
     - VGL still dipped by 50 mV and VCN by 55 mV when START fell, from the feed copies' gate on PG.
   * - Feed copies at L=1 with a sixth of the gate area, W set for the same current
     - +2.3, +24 nA
     - -6.3, +8.1 nA
     - +8.5, +27 nA
     - +33, +138 nA
     - After the 1 us ramp VCS overshoots to VDD and comes back only through its stack's small excess over its
       feed, about 4 uA into 16 pF.
   * - An amplifier pulls VCS down to VCSR while START is high
     - +2.1, +14.6 nA
     - -6.5, +8.1 nA
     - +7.8, +5.9 nA
     - +25, +89 nA
     - At fs_hot the amplifier's nfet pair and pfet mirror ran out of headroom with VCS near 1.4 V on a 1.7 V
       supply, so VCS still came down with a time constant of about 0.55 us and was 16 mV high at the first
       leg decision. The feed copies at L=1 also held VGL 10 mV low at fs_hot while START was high.
   * - Exact feed copies (W=16 L=2) whose gates join PG through a transmission gate only while START is high,
       and an lvt amplifier with a pfet sink that stays off at balance
     - +11.1, +5.5 nA
     - +5.0, +9.2 nA
     - +18.3, +8.9 nA
     - +21.3, +38.6 nA
     - The amplifier's tail hung on VBN, and its switch kicked VBN by 8 mV when START fell, which every
       reference sink of the dac copies.
   * - The amplifier's tail taken from VCN
     - -5.3, -10.2 nA
     - -5.3, -1.2 nA
     - -4.2, -11.9 nA
     - -3.8, +10.6 nA
     - Met at every corner for both ramps (signoff sim bias_startup at commit e924924, against a reference
       fed from an ideal 20 uA). With the reference fed from the same source as the converter, CI a9d7004 reads
       -0.34 to -0.48 nA after the 10 us ramp and -8.0 to +13.9 nA after the 1 us ramp.

With START high the lines now sit at their settled levels to within 0.4 mV (VGL) and 0.7 mV (VCS against
VCSR) at every corner, so little is left to settle when START falls. The full converter's startup bench reads
the same leg through a probe dac on the converter's own lines; its figures are in the CI run.

In the full converter the first startup runs (CI run of 5137796) read leg 1 at one instant, just
after the strobe that ends the first ADD1, against a reference fed from an ideal 20 uA, and missed by up to 21 nA
at slow and fast. Two things in that reading were not start-up errors. The 100 MOhm at the converter's IREF pin
takes 0.05 % of IREF, about 5 nA of leg 1, which the ideal reference did not lose, so the reference now has the
same source. And the clock generator and the track-and-holds kick VBN and VCN at fixed points of every cycle: a
run at slow after the 1 us ramp, carried on for two more conversions with its waveform written (signoff sim of
the startup bench at commit 58bef40), read -7.4, -10.1 and -9.2 nA at the same
instant of the first three conversions, but +3.2, +2.9 and +1.7 nA averaged over their compare phases. The bench
now averages leg 1 over the compare phase of the first ADD1, where the nodes integrate the difference, and prints
the value at the strobe beside it.
