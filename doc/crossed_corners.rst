Crossed corners
===============

The rows of the specification are judged at three locked corners: tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C,
resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The specification's
ranges (1.7 to 1.9 V, -40 to 85 C) also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI, with ``make crossed`` (configuration corners/crossed.toml, schematic netlists, the
project's own limits where a bench has a row). The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ss_cold_high
     - ss
     - 1.9 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.9 V
     - -40 C
     - low
   * - sf_cold_low
     - sf
     - 1.7 V
     - -40 C
     - typical
   * - fs_hot_low
     - fs
     - 1.7 V
     - 85 C
     - typical
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 40 20

   * - Block
     - Bench and limit
     - Worst over the eight crossings
     - Verdict
   * - Track-and-hold
     - th_loop, phase margin at least 45 deg
     - 63.7 deg (ss_rc_low, 30 uA); 16 values from 63.7 to 74.9 deg
     - met
   * - Track-and-hold
     - th_hold, no limit (hold error and droop)
     - held error 47.4 nA (ss_cold_high, 20 uA, node at 1.6 V, a level that an ss node does not reach) and
       -40.7 nA (ff_cold, 30 uA, 0.8 V); droop at most 22.2 nA (ff_rc_high)
     - recorded
   * - Clock generator
     - clkgen_dev, no limit (phase timing)
     - PH_SAMPLE starts 3.3 to 4.7 ns after the clock edge, PH_COMPARE ends 1.5 to 2.5 ns after the strobe,
       CLK_SAR follows by 15.2 to 22.9 ns
     - within the plan's timing
   * - Comparator
     - comparator_loop, phase margin at least 45 deg
     - 48.7 deg (ff_cold, -10 uA)
     - met
   * - Comparator
     - memory_loop, phase margin at least 45 deg
     - 76.0 deg (ss_rc_low, 40 uA)
     - met
   * - Comparator
     - comparator_threshold, within 10 nA
     - -0.50 to +0.50 nA at 10 and 40 uA nodes, the 1 nA bracket of the search, from the earlier form of the
       bench, which bisected the pin difference with one decision a track cycle; the bench now bisects a test
       current between the nodes within one hold and has not been run at the crossings
     - met
   * - Bias and dac
     - dac_dnl, at most 0.25 LSB
     - with the accumulator nodes at 1.0 and 1.2 V: fs_hot_low 0.80 and 0.73, ff_hot_low 0.70 and 0.57,
       ss_hot 0.51 and 0.43, ff_cold 0.31 and 0.13, ss_cold_high 0.14 and 0.19 LSB; with the bench's own node
       level (1.456 V at 1.9 V) ss_cold_high reads 0.46 and ff_cold 0.23 LSB; sf_cold_low, ff_rc_high and
       ss_rc_low read 0.06 to 0.08 LSB
     - missed at five crossings, listed

What failed
-----------

The dac's division misses its 0.25 LSB row where the supply is low and the die hot (ss_hot, ff_hot_low,
fs_hot_low), and at the cold 1.9 V crossings for some node levels (ff_cold at 1.0 V, ss_cold_high at 1.456 V). The steering cascodes' gate level VCL comes from one nfet diode, which rises to
1.26 to 1.39 V at 1.7 V and 85 C against 1.14 to 1.18 V at the locked corners, so the leg terminals sit about
0.72 V above node A instead of 0.45 to 0.60 V and the deep legs, deeper in saturation, take too little. A
replica of the cascode fingers stacked on a diode was tried and did not meet the three locked corners together
(doc/failures/dac-vcl-temperature.rst). The failure is listed in signoff/pending as crossed_dac_dnl.

The accumulator level that the dac_dnl bench assumes follows the supply only (0.856 V at 1.7 V), which is right
at the locked corners. At the crossings the nodes were held at 1.0 and 1.2 V instead, because the comparator
holds them higher when the die is hot.
