Crossed corners
===============

The rows of the specification are judged at four locked corners: tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C,
resistors and capacitors high), fast (ff, 1.9 V, 85 C, resistors and capacitors low) and fs_hot (fs, 1.7 V, 85 C).
The specification's ranges (1.7 to 1.9 V, -40 to 85 C) also allow the crossings below. signoff/crossed.toml
judges the dac's DNL from its leg currents and the model's DNL and INL without mismatch at each of them in CI, and
``make crossed`` runs each block's shortest bench once at each of them and the converter at the three hot 1.7 V
crossings, outside CI (configuration corners/crossed.toml, which includes signoff/crossed.toml; the dac from its
extracted layout, the other blocks from their schematics; the project's own limits where a bench has a row). The
figures below are from the CI run of 55432d1 for the CI rows, and from ``make crossed`` in the clone of that run
for the rest.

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
   * - Bias and dac
     - dac_dnl, at most 0.25 LSB (signoff/crossed.toml)
     - 0.095 LSB (fs_hot_low); 0.018 to 0.095 LSB
     - met
   * - Model
     - linearity without mismatch, DNL at most 0.9 LSB and INL at most 1.5 LSB (signoff/crossed.toml)
     - DNL 0.153 LSB (fs_hot_low), 0.056 to 0.153 LSB; INL 0.123 LSB (ff_hot_low), 0.037 to 0.123 LSB
     - met
   * - Converter
     - convert at ss_hot, ff_hot_low and fs_hot_low, code error at most 1.5 LSB
     - 0 LSB at all three: codes 3, 65, 128, 190 and 252 exactly; the nodes sat at 1.02 to 1.20 V
       (ss_hot), 1.21 to 1.38 V (ff_hot_low) and 1.26 to 1.43 V (fs_hot_low) at the end of the sample phases
     - met
   * - Track-and-hold
     - th_loop, phase margin at least 45 deg
     - 64.7 deg (ss_rc_low, 30 uA); 16 values from 64.7 to 75.1 deg
     - met
   * - Track-and-hold
     - th_hold, no limit (hold error and droop)
     - held error up to 82.2 nA at 10 uA (ff_hot_low, the same within 1.3 nA on both cells, so it cancels in
       the difference) and -6.8 nA at the low end (ff_cold); droop -13.7 to +1.2 nA over the hold
     - recorded
   * - Clock generator
     - clkgen_dev, no limit (phase timing)
     - PH_SAMPLE starts 3.3 to 4.7 ns after the clock edge, PH_COMPARE ends 1.5 to 2.5 ns after the strobe,
       CLK_SAR follows by 15.2 to 22.9 ns
     - within the plan's timing
   * - Comparator
     - comparator_loop, phase margin at least 45 deg, with the real node load
     - 56.7 deg (ff_cold, -10 uA); 16 values from 56.7 to 93.3 deg
     - met
   * - Comparator
     - memory_loop, phase margin at least 45 deg, with the real node load
     - 72.4 deg (ss_rc_low, 40 uA); 16 values from 72.4 to 93.3 deg
     - met
   * - Comparator
     - comparator_threshold, within 10 nA
     - -0.50 to +0.53 nA at 10 and 40 uA nodes
     - met

What changed
------------

The dac's division missed its row at five crossings while the steering cascodes set the leg terminals from a
diode level that rose when hot, and the dac_dnl bench held the nodes at a level set by the supply alone. The
terminals are now held by static cascodes whose gate follows a stack of ladder-like units, the ladder units are
L=8 so that VGL keeps its headroom at 1.7 V and 85 C, and the dac_dnl bench takes the node level from a learning
comparator at the corner it runs (doc/failures/dac-terminal-reference.rst). Every crossing now meets the rows.
The worst held error of the track-and-holds over the crossings is now 82 nA (ff_hot_low, 10 uA), where the
earlier record, made before the steering cell was rebuilt, gave 47 nA (ss_cold_high). Its cause was not traced.
It is alike in both cells, so it cancels in the difference, and no row judges it.
