Design review
=============

The plan was reviewed before design work by reviewers who had not written it and who read only the
specification and the plan. They worked concrete cases by hand and reported only faults they could show. A second
reading of the plan added two comparator cases, C1 and C2. Each finding below keeps its failing case, its severity,
what was done and the bench or run that covers it now. A finding whose covering bench is not built yet has a row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A static mirror from ACCP into the comparator node could not both match and settle, so code 65 read 63, and
       the SIGN cycle started from a memory in cut-off.
     - serious
     - Each node has its own current memory, which learns that node's current and then feeds the other node, so no
       matched mirror is needed. Leg 1 of each ladder keeps both memories conducting in TRACK and RESET.
     - convert (code 65 at every corner); comparator bench at icm = 10 uA, which includes the SIGN-like decision;
       memory_loop (memory_stability)
   * - R2
     - Mirror error and reset injection exceeded the 40 nA test signal at icm = 40 uA.
     - serious
     - The memories remove the ratio error. The comparator's systematic offset budget is 10 nA, its injection budget
       5 nA.
     - comparator bench, -40 nA window at icm = 40 uA (comparator_resolve). The injection budget is still missed
       at tt (16.3 nA, the same on both memories), and the offset at fast with 10 uA nodes lies between 10 and
       40 nA (comparator_dev); both stand in signoff/pending.
   * - R3
     - The latch input rests near 0.9 V, so half the supply upward ends at or above VDD and one polarity could not
       meet the resolve time.
     - serious
     - The resolve time ends when each latch input has covered 90 % of the way from its starting level to the rail
       of the correct decision, per polarity, and the strobed bit must be right or no figure is printed.
     - tools/resolve.py and its tests; comparator bench
   * - R4
     - The comparator bench loaded ACCN with the 1 pF pin source, giving about 500 ns to resolve 40 nA.
     - serious
     - Only the pins are fed from 100 MOhm and 1 pF sources. The comparator bench drives its nodes through the real
       track-and-holds in hold and the real dac.
     - comparator bench
   * - R5
     - SFDR counted the DC bin, which alone limits it to about 42 dB.
     - serious
     - The mean is removed and the largest spur is searched in bins 1 to N/2 without the carrier.
     - spectrum bench (sfdr at every corner); tools/spectrum.py's test with a known DC offset
   * - R6
     - The stack under the nodes did not fit at the slow corner.
     - serious
     - Single-device reference sinks at about 0.2 V with the bias diode's drain at the same voltage, steering by two
       switched lvt cascodes scaled with the leg current, make-before-break.
     - convert and cmsweep at the slow corner. The convert bench prints the operating point of the stack under
       ACCP at every corner (stack_* figures: node voltages, reference sink, leg terminals, steering cascodes and
       the track-and-hold memory and cascodes, each with its margin to saturation), and dac_legs prints the dac's
       own stack.
   * - R7
     - Switches near 0.9 V did not conduct at the slow corner.
     - serious
     - Every switch or follower between 0.8 and 1.2 V is a body-tied lvt device or a transmission gate. The
       track-and-hold memory gate stays below 0.75 V at 30 uA.
     - comparator bench at -40 C; th_loop (th_stability)
   * - R8
     - The nfet follower could not hold its node in ADD1 of code 128 at the slow corner.
     - serious
     - Body-tied low-threshold followers.
     - comparator bench prints the node excursion at +19.8 and -19.8 uA; comparator_loop (comparator_stability)
   * - R9
     - A 9 by 5.6 um unit falls in the kit's bin with twice the mismatch, and DNL at code 128 would fail.
     - serious
     - Ladder units of W = 8 um, L = 13 um, each its own instance; the reference sinks are sized from the matching
       budget by hand. D1 later changed the unit to W = 4 um, L = 13 um with two in series in each leg.
     - linearity bench over 30 mismatch samples with each sample's extracted leg currents (dnl, inl) and at slow
       and fast (dnl_corners, inl_corners); dac_dnl_mismatch
   * - R10
     - The code-error budget summed to 2.03 LSB.
     - serious
     - The budget is rebuilt to 1.32 LSB.
     - convert at every corner (code_error)
   * - R11
     - The latch strobe and the comparator reset shared one edge.
     - minor
     - PH_SAMPLE starts 3 to 5 ns after the strobe.
     - clkgen_dev bench; comparator bench
   * - R12
     - The transfer function and the decision rule disagreed at exact transitions.
     - minor
     - DOUT = 127 + ceil(I_d / LSB).
     - tests/logic/sar_tb.sv and the logic bench around the model (every transition from both sides);
       tools/codes.py tests
   * - R13
     - DONE was defined two ways.
     - minor
     - DONE is high for one cycle after every conversion.
     - tests/logic/sar_tb.sv and the logic bench (three equal codes in a row, DONE width and spacing)
   * - R14
     - The supply bench missed the logic's current.
     - minor
     - The supply bench runs the logic as kit standard cells synthesized by Yosys from the same RTL.
     - supply bench (supply_current)
   * - C1
     - A comparator memory cannot learn its current while the feedback stage holds the node at its trip point.
     - serious
     - The case holds for the plan. With the followers on while the memory learns, they hold the node near the
       inverter trip point, below the memory's own diode voltage, so the memory carries 17 times a 10 uA node
       current at tt and 5 times at slow, and the sink follower takes the excess (review_followers). The built
       comparator turns its followers off in the sample phase, so the diode-connected memory alone sets the node,
       couples each inverter through a capacitor that is auto-zeroed in the sample phase, and drives the follower
       gates through a capacitor that is reset to the node.
     - review_followers (the plan's form, run with signoff sim); comparator bench at every corner, both node
       currents and both temperatures (comparator_resolve)
   * - C2
     - The noise budget omits the kT/C noise that the memories sample and hold.
     - serious
     - The case holds. The noise bench adds the kT/C noise held on each memory gate, from .noise in the learning
       state times the memory's transconductance, to the compare phase, and refers both to the current
       difference. Each memory's error reaches the decision once while the difference reaches it twice, so two
       memories give their own noise over the square root of two. At 40 uA the estimate is over the 10 nA budget.
       A larger hold capacitor lowers it but slows the learning past its 10 nA settling limit, so the trade-off is
       not closed.
     - comparator_noise (own row, pending with its figure)

Review of the first-cut converter
---------------------------------

The first-cut converter was reviewed by reading its netlists, running its benches at the three corners and
measuring the dac's leg currents at DC. The findings below keep the same columns. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - The ladder legs were width-trimmed against 8 um units, so the split held at tt only: with an ideal
       comparator the leg currents gave a DNL of 0.86 LSB at slow and 0.96 LSB at fast, and the convert bench
       read code 128 as 129 at slow.
     - serious
     - Every ladder device, in both dac ladders and the bias replica, is one W = 4 um, L = 13 um unit: two in
       series per leg, one as the series element. The steering cascodes are fingers of one size, 64 for leg 1
       down to 1 for leg 7, so every leg terminal sits at the same voltage, and the dump cascodes drain into a
       diode pfet near the accumulator level, so a terminal does not move when its leg is steered. The DC DNL is
       0.075, 0.083 and 0.081 LSB at slow, tt and fast on the schematic and 0.074 to 0.082 LSB on the extracted
       layout (CI run of c8df655). The mismatch row is still missed: the worst of 30 samples is 0.60, 0.66 and
       0.67 LSB against 0.25 (CI run of c8df655), set by the single-finger cascodes of legs 4 to 7. Four attempts
       are recorded with it in signoff/pending. The division also misses at the low-supply hot crossed corners, where VCL
       rises (doc/crossed_corners.rst).
     - dac_dnl at every corner, schematic and extracted (signoff/dac.toml); dac_dnl_mismatch; the headroom
       bench
   * - D2
     - The comparator's differential stage rested its output near VDD less a pfet source-gate voltage while the
       inverter that read it tripped near mid-supply, so every decision leaned toward 0 (threshold between 10
       and 40 nA at fast with 10 uA nodes).
     - serious
     - The pair's output is read by an lvt pfet stage matched to the mirror diode, whose sink copies a second
       matched pfet on the other output, so the stage trips where the pair rests at balance at every corner.
       The threshold bench bisects a test current between the nodes in one hold at 10 uA nodes and in another
       at 40 uA, and finds the threshold within 0.51 nA at tt, slow and fast (CI run of c8df655). An earlier
       form of the bench, which bisected the pin difference, found it within 0.5 nA at the eight crossed
       corners. Under mismatch the threshold spreads past 10 nA (-48.9 to +76.4 nA at 40 uA nodes, CI run of
       c8df655), from the memories' output conductance, and that row stays in signoff/pending with six attempts.
       The model carries each sample's own thresholds.
     - comparator_threshold at every corner with 10 and 40 uA nodes; comparator_threshold_mismatch, read from the
       same deck in each sample of the linearity bench; cm_shift
   * - D3
     - The end of the compare phase could pull the latch inputs while a near-balanced latch was still deciding.
     - serious until measured
     - The compare phase now ends on a second, high-trip detector of the sample ramp, 1.3 to 2.5 ns after the
       strobe and about 2 ns before the sample phase. The comparator bench prints how long the latch inputs hold
       after the strobe (1.48 to 2.26 ns in the CI run of c8df655) against how long the latch takes to
       decide (0.05 to 0.28 ns).
     - comparator bench prints latch_hold_ns and latch_decide_ns at every corner
   * - D4
     - The noise estimates left out the track-and-holds' held noise, and the comparator missed its own 10 nA
       budget.
     - moderate
     - Three attempts on the comparator's budget are recorded (hold capacitors of 21 and 30 um, and
       minimum-length switches); the best that still learns in time reads 13.3 nA, so the row stays in
       signoff/pending at 17.2 nA. The noise bench now also samples a track-and-hold's memory in track (15.9
       nA held at 30 uA, tt) and prints the converter's input-referred estimate, both track-and-holds and the
       comparator: 28.3 to 29.0 nA rms with 40 uA nodes (CI run of c8df655). It is an estimate from .noise, because ngspice has no
       periodic noise analysis.
     - comparator_noise (own row); converter_noise_na printed by the same bench
   * - D5
     - The stack margins were read at one instant in a sample phase with a 30 uA node, not at the lowest node
       voltage.
     - moderate
     - The headroom bench converts at a common mode of 30 uA, so a node carries 40 uA in a compare phase, finds
       the lowest node voltage of the conversion and reads every margin there. At slow the lowest node is
       0.698 V (a dip of a few nanoseconds when the memory outputs are exchanged), and the margins are 90 mV for
       the steering cascodes, 139 mV for the track-and-hold memory and 96 mV for its cascodes. At fast the
       lowest node is 1.331 V with margins of 509, 190 and 121 mV. The reference sinks run below saturation by
       design, with the bias diode's drain held at node A by the replica ladder (signoff sim of the headroom
       bench at slow and fast with --schematic, before the comparator's last revision).
     - headroom bench, run with signoff sim at slow and fast on the schematic
   * - D6
     - VCN was driven from about 25 kOhm into 1.8 pF, and both track-and-holds kick it at once.
     - minor
     - The VCN diode now carries about 20 uA at twice the width (about 12 kOhm) into 3.6 pF. With the bias
       block and both track-and-holds on the line, the kick is at most 3 mV and the held current droops by at
       most 21 nA over the hold (fast, 30 uA, 1.6 V node), inside the 23 nA budget for level-dependent
       injection and droop (signoff sim of th_hold at tt, slow and fast).
     - th_hold at every corner, with the bias block driving VCN into both track-and-holds
   * - D7
     - The second track-and-hold cascode might not hold D at fast with 10 uA.
     - minor
     - Checked, no change needed: at fast with 10 uA D moves by 0.15 to 0.16 V between track and hold and the
       held error is 1.2 to 3.9 nA for node voltages of 0.8 to 1.6 V (signoff sim of th_hold at fast).
     - th_hold at fast (the 1.6 V node case runs at the fast corner only)
   * - D8
     - The body-tied steering cascodes need isolated p-wells.
     - layout
     - Each steering cell's cascodes sit in their own p-well in deep n-well, tapped to the leg terminal, beside
       their leg. The drawn dac passes DRC and LVS and its extraction carries the pocket capacitance. The
       rebuilt steering cell (E7) has its cascodes and switches on the substrate and needs no pockets.
     - signoff/dac.toml (drc, lvs, pex, dac_dnl on the extracted netlist)

Review of the finished converter
--------------------------------

The finished converter (every row of the specification measured, the dac drawn) was reviewed by rerunning its
whole CI on a clean clone, reading its netlists and benches, and making runs that no bench made: the comparator
loop with the extracted node load, conversions at four crossings of the specification's ranges, the model's
linearity at three of them, and conversions either side of the model's own transitions. The findings keep the
same columns. No limit was eased. E2 and E4 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E1
     - The comparator loop bench loaded each node with 60 fF, while the extracted dac alone put 184 fF on ACCP;
       with 225 fF a node the loop kept 42.4 deg at tt and 39.4 deg at fast (idiff = -10 uA).
     - serious
     - The loop benches (comparator_loop, memory_loop) now carry the blocks that sit on the nodes: the extracted
       dac with its bias, both track-and-holds in hold, the comparator and the top level's wire estimate, and
       print the node capacitance. The redrawn dac runs its accumulator tracks above the steering cells between
       VSS shields 3 um apart, with its ports at the middle of each track, so the extraction puts about 80 fF on
       each node where it put 184 fF. The node carries 267 to 285 fF near the crossing in all, above the plan's
       200 fF, and the inverter compensation capacitors grew from 8 to 13 um square. comparator_stability reads
       57.8 to 93.3 deg over the four corners (CI run of 55432d1).
     - comparator_stability at every locked corner on the extracted dac; the node capacitance that
       comparator_loop prints; the 200 fF budget stands in signoff/pending
   * - E2
     - The memories learn their node current to within 23.7 nA at tt and 59.1 nA at slow after a leg step, and
       the model applies one static threshold, so transistor conversions either side of the model's transitions
       63/64, 191/192, 31/32 and 223/224 disagree with it at 11 of 12 transition and corner pairs.
     - serious
     - Open. The memories and the model's per-step term are the next change to the comparator.
     - comparator_learning in signoff/pending
   * - E3
     - The body-tied lvt nfets in isolated p-wells and the W=16 pfets whose n-wells sit on ACCP and ACCN had no
       well junctions in th.sp and comparator.sp.
     - moderate
     - Partly fixed. The n-wells of the sink followers carry the kit's pd2nw diode (21.8 um^2, 22 um, for two
       8 um fingers). The isolated p-wells carry none: the kit's pw2dn model puts a 0.9 nOhm um^2 series
       resistance on the signal node, where ngspice leaves 0.2 to 2.5 uA of rounding error in the node's
       current balance. The steering cells no longer use isolated p-wells.
     - comparator_loop and memory_loop (n-well junctions); isolated_pwell_junctions in signoff/pending
   * - E4
     - cm_shift is read exactly on the 127/128 transition, so a span of 1 fits an offset drift of almost 2 LSB.
     - moderate
     - Open. The row stays as specified; the project figure for the transition's movement over the common-mode
       range comes with the comparator's next change.
     - cm_shift (as specified)
   * - E5
     - The loop that the IREF pin closes through the replica cascode, the replica ladder and the reference diode
       had no stability check.
     - serious until shown
     - The bias_loop bench opens the loop at the gates of the reference diode and of XMN1 together, because the
       path from VBN through XMN1 and the pfet mirror to the replica's gate biases also returns to the pin, with
       the converter's own blocks on VBN and the pin's source. The replica cascode takes its gate from a
       reference of its own (VCSR), because the decoupling that VCS needs put a pole into this loop (41 deg at
       tt with 3.6 pF on a shared line). bias_stability reads 86.4 to 89.9 deg over the four corners (CI run of
       55432d1).
     - bias_stability at every locked corner
   * - E6
     - At 1.7 V and 85 C the leg terminals sat an lvt source-gate voltage below VCL, which rose when hot, and the
       dac_dnl deck held the nodes at a level set by VDD alone: the model read a DNL of 2.03 to 2.45 LSB at the
       hot low-supply crossings, and dac_dnl 2.31 LSB at fs_hot.
     - serious
     - The steering cell is a static terminal cascode (W=1 L=4 units, one for each 156 nA) under its two-way
       switch. Its gate VCS sits one unit gate voltage above TAP, the top of a shortened stack of ladder-like
       units, which follows the legs' pinch-off over temperature and process. The ladder units are now L=8, so
       VGL keeps headroom at fs_hot. The dac_dnl and dac_legs decks hold the nodes at the level of a learning
       comparator at the corner they run, which the convert bench confirms (it prints the node level at the end
       of every sample phase), and the dump pfet holds the dump within 0.05 V of that level. fs_hot is a locked
       corner, and signoff/crossed.toml judges the dac's DNL and the model's DNL and INL at the eight crossings
       in CI. dac_dnl reads 0.017 to 0.095 LSB at the four corners and
       0.018 to 0.095 LSB at the crossings, and the model without mismatch at most 0.153 LSB DNL and 0.123 LSB
       INL at the crossings; every converter row is met at fs_hot (CI run of 55432d1).
     - every row at fs_hot; dac_dnl, dnl and inl at the eight crossings (signoff/crossed.toml); the convert
       bench at the three hot 1.7 V crossings (make crossed)
   * - E7
     - The switched cascodes also set the leg terminals, so the dac's worst of 30 samples was 0.60 to 0.67 LSB.
     - serious
     - The static cascode sets the terminal and the switch above it no longer reaches the leg. The terminal
       spread of leg 1 is 0.21 mV sigma (W=1 L=4 units, 64 of them). The worst of 30 samples is now 0.252 LSB at slow
       and 0.201, 0.184 and 0.213 LSB at tt, fast and fs_hot (CI run of 55432d1),
       still above 0.25 LSB at slow: the P and N reference sinks' ratio, in triode, and a systematic error at
       slow set the mid-scale code (doc/failures/dac-terminal-reference.rst). dnl_stretch is met at 0.203 LSB.
     - dac_dnl_mismatch at every locked corner (in signoff/pending); dnl_stretch

Review of the rebuilt steering cell
-----------------------------------

The converter with its rebuilt steering cell was reviewed by rerunning its whole CI on a clean clone, by first
conversions after power-up at inputs beside the transitions that leg 1 decides, and by a reading of the
netlists with the bias and dac run through supply ramps at nine corners. The plan's power-up, power-down and
bias-budget revision was then read against the circuits by hand. F7, F8 and F10 concern power-down, which is
not built yet and stands in signoff/pending. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - With the startup bench's 10 us ramp, the first conversion at the centre of code 193 read 191 at fs_hot,
       because leg 1 was still 508 nA high 0.75 us after reset release. With a 1 us ramp VCS stayed pinned at
       VDD past reset release and first conversions beside leg 1's transitions read up to 18 LSB off.
     - serious
     - START from the logic (high in reset and for the first four cycles of the wake count) joins sixteen
       copies of the VGL stack and its feed to VGL, at the same current density, and turns on an amplifier
       that sinks VCS down to VCSR, which settles first. The logic holds its first TRACK for eight cycles.
       In CI a9d7004 the first conversion at the centre of code 193 is exact at every corner after both ramps, and
       leg 1 is within -1.46 to -0.84 nA of its settled current at the first leg decision after the 10 us ramp and
       within -10.6 to +12.0 nA after the 1 us ramp. The attempts are in the failure note "Bias start-up drive".
     - startup_leg_error, startup_leg_error_fast and startup_fast at every locked corner; startup at the
       centre of code 193; bias_startup_leg_error with its planted fault
   * - F2
     - The IREF pin rose up to 0.95 V above VDD during the ramp, because the bench's ideal source had no
       compliance and the bias gave it no path.
     - serious
     - The bench's IREF source is the chip's reference as built, a cascoded lvt pfet copy of an ideal 20 uA
       from VDD with the old 100 MOhm and 1 pF at the pin. It delivers 20 uA within 0.03 % for pin voltages
       of 0.7 to 1.1 V at every corner, and cannot drive the pin above VDD. The input pin sources give way
       over their last 0.2 V below VDD in the same way. No pin rises above VDD during either ramp in CI a9d7004; the
       IREF pin peaks at 1.10 to 1.27 V (10 us ramp) and 1.51 to 1.54 V (1 us ramp).
     - the startup bench's printed pin voltages at every corner
   * - F3
     - The mirror copies carried 7.0 to 7.5 uA against the 5 uA of their comments, because the reference
       diode runs in triode while XMN1 is saturated, and the bias drew about 97 uA.
     - moderate
     - XMN1 is W=4.35 for 5 uA, and the VGL and tap stacks are 0.68 of their old widths, so they keep their
       old current density at 5 and 20 uA: narrowing XMN1 alone lowered VGL, which lowered D0 and raised
       VBN, and left the copy at 6.35 uA. XMCR now runs at the legs' 156 nA a unit. The comments give the
       currents that flow. The bias draws 68.6 uA at tt (CI a9d7004).
     - supply_budget; the supply bench's printed bias current
   * - F4
     - The tap stacks' m=4 groups drew one mismatch sample for four copies.
     - moderate
     - Every group with m carries mult equal to m. dac_dnl_mismatch reads 0.180, 0.231, 0.191 and 0.194 LSB
       at tt, slow, fast and fs_hot (signoff sim at commit ad50630; 0.231 LSB at slow sample 28 in CI a9d7004),
       and leaves the open list.
     - dac_dnl_mismatch at every locked corner
   * - F5
     - In 7 of 124 dac_dnl runs the first operating point fell back to a transient one.
     - moderate
     - The cause was the comparator's disabled follower drains, held only by leakage at slow, not the latch.
       Each gets a 10 GOhm tie to the rail its own enable would connect, and the deck checks the ties. No run of the
       124 fell back in the four-corner runs of the fix (failure note "dac_dnl operating point found only by the
       transient fallback").
     - dac_dnl and dac_dnl_mismatch without the fallback note
   * - F6
     - VGL (35 pF) and VCS (16 pF) could not settle from their own currents within a 10-cycle wake count.
     - serious
     - As F1: the start-up drive brings the lines to their levels while START is high, and the wake count of
       eight cycles puts the first leg decision 2.4 us and the first DONE 3.6 us after the first clock edge
       after reset release. The first DONE comes 3.766 to 3.770 us after reset release at every corner after both
       ramps (CI a9d7004).
     - startup_first_done and startup_first_done_fast at every locked corner
   * - F9
     - The comment currents of the mirror copies added to 70 uA, not the plan's 50 uA.
     - moderate
     - The budget is 70 uA and the supply target 208 uA at tt, as the plan now says. The supply reads
       212.5 uA at tt in CI a9d7004, above the 208 uA target, and stands in signoff/pending (failure note
       "Supply current above the plan's target").
     - supply_budget
   * - F11
     - The agreement bench exited with 1 in a checkout whose path has capitals, because ngspice lowercased
       the absolute path of the SAR logic in its deck.
     - serious
     - The model bench copies each file that a deck names by absolute path into the run folder under a
       lowercase name. A clone under /tmp/CapsCheck/Inscad ran the agreement bench at tt to the end with
       max_diff_lsb 0 (signoff sim at commit f4f3287).
     - the unit test CapitalPath, which writes the agreement deck from such a path
