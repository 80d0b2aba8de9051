# Inscad

Inscad is an 8-bit, 500 kS/s current-input analog-to-digital converter IP for SKY130 at 1.8 V. It digitizes the
difference of two input currents, each 10 to 30 uA, over a full scale of plus or minus 20 uA, for the load-current
sense stage of a power-management chip. It carries the complementary-addition successive approximation of a
charge-domain converter into CMOS current mode: after a sign decision, each step adds a binary-weighted current from
a MOS R-2R ladder to whichever accumulator node holds less, and nothing is ever subtracted.

    INP ─>[th P]──────────────┐              ┌──────────── comparator ────────────┐
                              ├── ACCP ──────┤ memory P ─┐   ┌─ memory N           │
          [ladder P]─[steer]──┘              │ stage P ──┼─X─┼── stage N ─> latch ─>├─ CMP ─>[sar]─> DOUT[7:0], DONE
    IREF ─>[bias]─> VBN VGL VCS VCN           │           (outputs exchanged      │         │
          [ladder N]─[steer]──┐              │            in the compare phase)   │         ├─> EN_P[7:1], EN_N[7:1]
                              ├── ACCN ──────┤                                    │         └─> TRACK
    INN ─>[th N]──────────────┘              └────────────────────────────────────┘
    CLK ─>[clkgen]─> comparator phases, CLK_SAR ─> sar

## Results

The table shows every row of the locked specification limits and the project's own rows, as the last whole run
measured them: the clean-clone CI run (`bash .ci/run`, which calls `make test`) of commit 40db267 on 2026-12-21,
with an empty HOME, here called the CI run of 40db267. The run passed, with make test taking 2194 s. The
converter ended in SIGNOFF OPEN on the rows that stand in signoff/pending, and signoff/crossed.toml and
signoff/dac.toml in SIGNOFF PASS. Every figure in the table equals that of the earlier CI runs of a9d7004 and
b2c6daf, which the datasheet names. In every converter and dac bench the dac is simulated from its extracted
layout (Magic, capacitance only, parallel fingers merged), and the bias, track-and-holds, comparator and
clock generator from their schematic netlists with junction areas and estimated wire loads. The model rows run the
real-number model with parameters that the same run simulated from those blocks at the same corner and sample. The
corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -40 C), fast (ff, 1.9 V, 85 C) and fs_hot (fast nfet, slow
pfet, 1.7 V, 85 C). Worst means the worst value over the corners, samples and conditions that the row covers.

| Row | Limit | Measured (worst) | Worst at | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 1.5 LSB | 0 LSB | tt | transistors, extracted dac | met |
| code_error | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | met |
| cm_shift | at most 1 LSB | 1 LSB | tt | transistors, extracted dac | met |
| comparator_resolve | at most 100 ns | 7.35 ns for decisions that follow a leg step (the sign decision after TRACK is not timed) | slow, 40 uA, -40 C | transistors, extracted dac | met |
| dnl (30 samples) | at most 0.9 LSB | 0.226 LSB | tt, sample 2 | model, extracted dac | met |
| inl (30 samples) | at most 1.5 LSB | 0.298 LSB | tt, sample 28 | model, extracted dac | met |
| dnl_stretch (30 samples) | at most 0.5 LSB (stretch) | 0.226 LSB | tt, sample 2 | model, extracted dac | met |
| sfdr | at least 45 dB | 67.4 dB | fast | model, extracted dac | met |
| supply_current | at most 300 uA | 212.5 uA | tt | transistors, extracted dac, logic as kit cells | met |
| model_agreement | at most 1 LSB | 1 LSB | slow | model against transistors, extracted dac | met |
| th_stability | at least 45 deg | 64.2 deg | slow, 30 uA | schematic | met |
| comparator_stability | at least 45 deg | 57.8 deg | fast, -10 uA | schematic, extracted dac on the nodes | met |
| memory_stability | at least 45 deg | 74.3 deg | slow, 40 uA | schematic, extracted dac on the nodes | met |
| bias_stability | at least 45 deg | 76.7 deg | slow | transistors, extracted dac | met |
| startup | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | met |
| logic_bench | 0 failures | 0 | Icarus | model and RTL | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_violations | 0 | 0 | | routed logic, kit cells | met |
| flow_setup_slack | at least 0 ns | 2.945 ns | slow | routed logic, kit cells | met |
| flow_hold_slack | at least 0 ns | 0.160 ns | fast | routed logic, kit cells | met |
| startup_leg_error (own row, 10 us ramp) | within 15.6 nA | -1.46 nA | fast | transistors, extracted dac | met |
| startup_leg_error_fast (own row, 1 us ramp) | within 15.6 nA | +12.0 nA | fs_hot | transistors, extracted dac | met |
| startup_first_done (own row, 10 us ramp) | at most 4 us | 3.770 us | slow | transistors | met |
| startup_first_done_fast (own row, 1 us ramp) | at most 4 us | 3.770 us | slow | transistors | met |
| startup_fast (own row, 1 us ramp) | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | met |
| bias_startup_leg_error (own row, both ramps) | within 15.6 nA | +13.9 nA | fs_hot, 1 us ramp | bias and extracted dac | met |
| supply_budget (own row, the plan's target) | at most 208 uA | 212.5 uA | tt | transistors, extracted dac, logic as kit cells | pending: see signoff/pending |
| dnl_corners (own row) | at most 0.9 LSB | 0.103 LSB | fs_hot | model, extracted dac | met |
| inl_corners (own row) | at most 1.5 LSB | 0.071 LSB | fs_hot | model, extracted dac | met |
| dac_dnl (own row) | at most 0.25 LSB | 0.045 LSB | fs_hot | extracted dac | met |
| dac_dnl in signoff/dac.toml (own row) | at most 0.25 LSB | 0.045 LSB | fs_hot | extracted dac | met |
| dac_dnl_mismatch (own row, 30 samples) | at most 0.25 LSB | 0.231 LSB | slow, sample 28 | extracted dac | met |
| comparator_threshold (own row) | within 10 nA | -0.50 nA | slow | transistors, extracted dac | met |
| comparator_threshold_mismatch (own row, 30 samples) | within 10 nA | +83.2 nA | tt, 40 uA, sample 4 | transistors, extracted dac | pending: missed after six attempts |
| comparator_noise (own row) | at most 10 nA | 17.6 nA | fast, 40 uA | schematic | pending: missed after three attempts |
| dac_dnl in signoff/crossed.toml (own row) | at most 0.25 LSB | 0.053 LSB | ff_hot_low | extracted dac | met at all eight crossings |
| dnl in signoff/crossed.toml (own row) | at most 0.9 LSB | 0.103 LSB | fs_hot_low | model, extracted dac | met at all eight crossings |
| inl in signoff/crossed.toml (own row) | at most 1.5 LSB | 0.123 LSB | ss_cold_high | model, extracted dac | met at all eight crossings |

After power-up the first conversion reads code 193 for code 193 at every corner with both ramps. Leg 1, read over
the compare phase of the first ADD1 through a probe dac on the converter's own bias lines, is within 1.5 nA of
its settled current after the 10 us ramp and within -10.6 to +12.0 nA after the 1 us ramp. The first DONE comes
3.766 to 3.770 us after reset release, and no pin rises above VDD at any point of either ramp (the IREF pin's
highest voltage is 1.10 to 1.27 V after the 10 us ramp and 1.51 to 1.54 V after the 1 us ramp, with VDD at 1.7 to
1.9 V). The bias draws 68.6 uA of its 70 uA budget at tt. The dac's leg currents give a DNL of 0.009 to 0.045 LSB
at the four corners, and under mismatch the worst of 30 samples is 0.180, 0.231, 0.191 and 0.194 LSB at tt, slow,
fast and fs_hot. The comparator threshold is within 0.51 nA at every corner and both node currents. Under
mismatch it spreads from -35.5 to +38.7 nA with 10 uA nodes (15 of 30 samples outside 10 nA) and from -74.5 to
+83.2 nA with 40 uA nodes (21 of 30 outside). The model carries each sample's own thresholds and leg currents, and
the converter's DNL stays within 0.23 LSB in every sample. The noise figures are those of the comparator_noise
bench, whose comparator estimate reads at most 17.6 nA with 40 uA nodes.

The drawn dac passed DRC (KLayout's deck and Magic's full rules) with no violation and LVS in netgen, and
signoff/dac.toml and signoff/crossed.toml ended in SIGNOFF PASS. All six planted faults were caught: the swapped
steering enables failed function_tt, leg 1's terminal cascode with 32 units failed dnl_corners, DONE left out of
reset failed logic_reset, the decisions stored in reversed bit order failed logic_bench, the exchanged inputs of
the start-up pull-down of VCS failed bias_startup_leg_error, and the dump switch driver drawn on the wrong enable
failed the dac's LVS.

The whole of CI took 3988 s for `make test` on 8 cores, against the target of 30 minutes, which stands in
signoff/pending with the model bench's time per sample. The start-up bench now runs both ramps at every corner
with a probe and a reference dac, and every converter transient is 1.6 us longer for the wake count.

Only SIGNOFF PASS is signed off. signoff/inscad.toml ended in SIGNOFF OPEN, because the rows above marked pending
stand in signoff/pending, which lists every row that is not met yet, each with its best figure and its recorded
attempts, and the plan budgets that the blocks still miss. Each block's shortest bench was also run at the eight
crossings outside CI, and the converter at the three hot 1.7 V crossings (doc/crossed_corners.rst).

## Transfer function

With I_d = I(INP) - I(INN) and one LSB = 2 IREF / 256 = 156.25 nA at IREF = 20 uA, the output is offset binary:

    DOUT = 127 + ceil(I_d / LSB), clamped to 0 ... 255

A conversion takes 10 cycles of the 5 MHz clock (TRACK, SIGN, ADD1 to ADD7, RESET). DONE is high for one cycle after
every conversion. The code is ratiometric to IREF. After reset release the logic passes through RESET and holds its
first TRACK for a wake count of 8 cycles, while the bias's start-up drive settles the bias lines, so the first DONE
comes 18 clock edges after the first edge after release and carries a settled code.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | current in | 10 to 30 uA into the pin, pin voltage 0.5 to 0.75 V |
| IREF | current in | 20 uA into the pin, from a pfet-output source on VDD such as a cascoded copy of the chip's reference |
| CLK | in | 5 MHz, 50 % duty |
| RST_N | in | asynchronous assert, synchronous release; both track-and-holds hold while it is low |
| DOUT[7:0] | out | code of the last conversion |
| DONE | out | high for one cycle after every conversion |

## Blocks

Each analog block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device.

| Block | File | Contents |
|---|---|---|
| bias | circuits/bias.sp | NMOS mirror fed by IREF, ladder gate reference and replica ladder, the leg terminal reference from a stack of ladder-like units, the track-and-hold cascode bias, and a start-up drive on START (sixteen more copies of the VGL stack and an amplifier that pulls VCS down to VCSR) |
| th | circuits/th.sp | cascoded switched-current track-and-hold with its gate dummy, input steered to a replica load in hold |
| ladder | circuits/ladder.sp | MOS R-2R current divider, every device one W=4 L=8 nfet_01v8 unit, two in series per leg |
| steer | circuits/steer.sp | a static terminal cascode of W=1 L=4 units on VCS, with a two-way low-threshold switch at its drain, make-before-break |
| dac | circuits/dac.sp, layout/dac.tcl | P and N ladders, their reference sinks, 14 steering cells, the terminations and the dump diode, drawn in Magic |
| comparator | circuits/comparator.sp | a self-cascoded current memory and an inverter-feedback stage on each node, the output exchange, a differential stage read by a matched pfet stage, a regenerative latch and an SR latch |
| clkgen | circuits/clkgen.sp | comparator phases and CLK_SAR, delayed by a current-starved inverter chain |
| top level | circuits/inscad.sp | the analog blocks wired together, with wire estimates |
| sar | rtl/inscad_sar.sv | SAR conversion control in SystemVerilog |
| model | model/inscad_model.sv | real-number model of the whole converter around the SAR RTL |

The dac is the drawn core. layout/dac.tcl places the kit's Magic device generators: the P and N ladder units
interleaved unit by unit in a common-centroid row with a dummy unit at each end, the two reference sinks
interdigitated, each steering cell at its leg with its terminal cascode units in rows of fingers under its
switches and drivers, the accumulator tracks between VSS shields above the steering row with each port at the
middle of its track, and a guard ring. `make layout` builds it into build/layout/dac.gds (983.9 by 104.4 um), and
doc/dac_layout.png is drawn from it by `make picture`.

![dac layout](doc/dac_layout.png)

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

    make          # builds the logic and converts five inputs on transistors at the typical corner
    make test     # unit tests, the SAR logic testbench, the drawn dac, and every sign-off configuration
    make crossed  # each block's shortest bench at the crossed corners, and the converter at three of them, outside CI
    make plots    # the datasheet plots from a finished run, outside CI
    make flow     # the SAR logic through the OpenROAD flow on sky130hd, into build/flow

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Magic, netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3, the sky130A PDK under PDK_ROOT, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list
of open items that CI prints.

## Verification

The transistor benches are plain ngspice decks in benches/, run by `signoff run signoff/inscad.toml` at the four
corners of the locked limits (tt, slow, fast and fs_hot), with the dac simulated from its extracted layout. The SAR
logic runs in Icarus inside ngspice through d_cosim, bridged with 1 ns edges into the transistor drivers of the
track-and-holds and steering cells. The supply bench runs the logic as kit standard cells synthesized by Yosys from
the same RTL. The input and reference pins are fed from current sources with 100 MOhm and 1 pF in parallel. The
reference source is modelled as the chip builds it, a cascoded lvt pfet copy of an ideal 20 uA on a copy of VDD, and
the input sources give way over their last 0.2 V below VDD, so no pin is driven above VDD while the supply ramps.
CLK has 1 ns edges through 100 Ohm.

| Bench | What it does |
|---|---|
| convert | five conversions at the centres of codes 3, 65, 128, 190 and 252, common mode 20 uA |
| cmsweep | five conversions at zero difference, common mode 10 to 30 uA |
| comparator | decisions at -9.96 uA, +40 nA and -19.8 uA, then the mirror image, through the track-and-holds and the dac; also how long the latch inputs hold after the strobe and how long the latch takes to decide |
| comparator_threshold | the decision threshold, referred to the node currents, by bisecting a test current between the nodes in one hold of the track-and-holds at 10 uA nodes and in another at 40 uA |
| comparator_loop | loop gain of an inverter-feedback stage with a follower conducting, opened at the inverter gate, with the extracted dac, both track-and-holds and the wire on the nodes; it prints the node capacitance |
| memory_loop | loop gain of a comparator memory while it learns, opened at the memory gates, with the same node load |
| bias_loop | loop gain of the bias loop that the IREF pin closes, opened at the gates of the reference diode and of the pfet mirror reference, in the TRACK cycle while the comparator learns |
| supply | one conversion with both inputs at 30 uA after one warm-up conversion, logic as standard cells |
| startup | a 10 us or 1 us supply ramp, reset release 0.45 us later, and the first conversion at the centre of code 193, whose first leg decision lies 1.5 LSB from the 191/192 transition that leg 1 decides; it prints the code error, leg 1 against a settled copy averaged over the compare phase of the first ADD1 (read through a probe dac on the converter's own bias lines), the time from reset release to the first DONE, and each pin's highest voltage above VDD |
| bias_startup | the bias and the drawn dac alone through the same ramps, with START timed as the logic times it, and leg 1 and the bias lines against a settled copy at the first leg decision |
| th_loop | loop gain of the track-and-hold in track, opened at the input switch, at 10 and 30 uA |
| dac_dnl | the 14 leg currents of the dac at DC, with the nodes at the level of a learning comparator at that corner, and the DNL and INL that they give with an ideal comparator |
| comparator_noise | .noise estimate of the held memory noise and the compare phase, and the converter's input-referred estimate with both track-and-holds |
| logic_reset | the SAR logic in Icarus, counting unknown output bits after reset |
| logic | the self-checking SAR bench around the ideal model in Icarus, counting failures |
| flow | the SAR logic through the OpenROAD flow on sky130hd, then its route violations and its slack at the slow and fast corners |
| linearity | model bench: the 255 transition levels of the model, DNL and endpoint INL, and the sample's comparator thresholds |
| spectrum | model bench: 4096 conversions of a -0.1 dBFS sine of 983 cycles (119.995 kHz), SFDR with the mean removed |
| agreement | model bench: six inputs at common modes of 12.5 to 24 uA through the transistors and through the model |

signoff/crossed.toml judges the eight crossings of the specification's ranges (corners/crossed.toml lists them
with the block benches that `make crossed` runs) on the short rows: the dac's DNL from its leg currents, at most
0.25 LSB, and the model's DNL and INL without mismatch, at most 0.9 and 1.5 LSB.

The drawn dac has its own configuration, signoff/dac.toml: zero DRC errors in KLayout's deck and Magic's full
rules, an LVS match in netgen, a capacitance-only extraction, and dac_dnl at the four corners on the extracted netlist.
Magic extracts every terminal-cascode unit as its own device, 419 fingers in all, which made the converter
benches several times slower. `make extract` therefore writes each group of parallel, equal fingers as one device with m
and mult (tools/merge_fingers.py, with tests), keeping every wiring capacitor, and signoff checks that netlist
against the schematic before it simulates it.

The measurements that the project writes (codes, resolve time, latch margins, phase margin, noise, dac linearity, the
finger merge, the layout picture and the flow figures) live in tools/ and have unit tests in tests/. So do the measurements for the
model benches: the converter's DNL, INL, gain and offset from its 255 code transitions (linearity.py), SFDR, SNDR and
ENOB from a coherent sine record with its mean removed (spectrum.py), and the model's codes against the transistor
codes of the same inputs (agreement.py). Five planted faults in tests/faults/ are applied by signoff to a copy of the
project. One swaps the P and N steering enables at the dac and must fail function_tt. One draws leg 1's terminal
cascode with 32 units in place of 64, in the layout and the schematic alike, and must fail dnl_corners through the
model. One leaves DONE out of the SAR's reset and must fail logic_reset, one stores the SAR's decisions in reversed
bit order and must fail logic_bench, and one draws the dump pull-up gate of every steering cell on the wrong enable
and must fail the dac's LVS. The design benches th_hold, dac_legs, comparator_dev, clkgen_dev, review_followers and
headroom are listed in signoff/inscad.toml for `signoff sim`, but no row uses them, so `signoff run` does not run
them. The headroom bench reads every stack margin at the lowest node voltage of a conversion at a common mode of 30
uA, and runs with --schematic because it reads device parameters.

Each model bench is one command, tools/model_bench.py, run by signoff for every corner and sample. It writes
three decks from benches/ around signoff's header and netlist for that corner and sample (dac_dnl for the leg
currents of the extracted dac, model_hold for the track-and-holds' error and droop at 10, 20 and 30 uA, and
comparator_threshold for the threshold at 10 and 40 uA nodes), writes the model's parameter file from their
results, and runs the model in Icarus with one of its testbenches. Each block simulation draws its own mismatch
for the blocks that it characterizes.

`make plots` draws the datasheet's DNL and INL, output spectrum and transfer function into doc/linearity.png,
doc/spectrum.png and doc/transfer.png (800 by 500 pixels) from the folders of a finished run. It installs matplotlib
and numpy into build/plotenv first. PLOT_RUN names the run's folder (build/signoff/inscad by default), PLOT_NAME the
run in the titles, PLOT_SAMPLE the linearity sample and PLOT_CORNER the spectrum corner to draw. The transfer plot
runs the model on the agreement bench's parameters at tt and marks the transistor conversions of the same bench.

## Model

model/inscad_model.sv is a real-number model of the converter for Icarus (`iverilog -g2012`). It has the IP's
ports, with INP, INN and IREF as real currents in amperes flowing into the pins, and it runs rtl/inscad_sar.sv
unchanged. Each analog block is replaced by its equation:

| Block | Equation |
|---|---|
| track-and-hold | I_h = I_in(t_s) + e_inj(I_in(t_s)) - r_droop(I_in(t_s)) (t - t_s), and the input itself while TRACK is high |
| ladder leg k | I_k = w_k IREF on its node while its enable is high, with one set of weights for each side |
| comparator | at every rising CLK, CMP = (I_ACCP - I_ACCN > threshold(I_cm)), with I_cm = (I_ACCP + I_ACCN) / 2 |
| clock generator | CLK_SAR is CLK delayed by 20 ns, so the logic takes the decision strobed at the edge before |

The sampling instant t_s is the fall of TRACK. With ideal parameters the model gives exactly the transfer function
above. The model is event driven: it evaluates the nodes only at the strobes, so a linearity run of about 5,600
conversions takes about a second.

The model reads its parameters at time 0 from the file given by `+params=FILE`. A `#` starts a comment, and blank
lines are ignored. A missing plusarg or file, an unknown keyword, a missing or repeated leg, a side other than p or
n, a word that is not a number, a line with the wrong number of words and rows out of order all stop the run with
`$fatal`, and vvp then exits with 1.

| Line | Meaning |
|---|---|
| `leg p K WEIGHT`, `leg n K WEIGHT` | leg current over IREF, K = 1 to 7, all 14 legs required |
| `threshold NODE_A THRESHOLD_A` | decision threshold in A at a node current in A, one or more rows |
| `hold p INPUT_A ERROR_A DROOP_A_PER_S`, `hold n ...` | injection error and droop at a sampled input, one or more rows for each side |

Rows are given in rising order of their first value, interpolated linearly and held constant beyond the first and
last. A positive error raises the held current, and a positive droop makes it fall. tests/cases/model_ideal.txt
holds the ideal parameters.

`make model` compiles the three model benches into build/model/. Each runs with IREF at 20 uA and a common mode of
20 uA, prints its progress and writes one result file:

    vvp -n build/model/linearity_tb.vvp +params=tests/cases/model_ideal.txt +out=build/model/levels.txt
    vvp -n build/model/sine_tb.vvp +params=tests/cases/model_ideal.txt +out=build/model/sine.txt
    vvp -n build/model/codes_tb.vvp +params=tests/cases/model_ideal.txt +inputs=FILE +out=build/model/codes.txt

| Bench | Stimulus | Output lines |
|---|---|---|
| linearity_tb | constant inputs, each of the 255 transition levels bisected between -22 and +22 uA to better than 1e-4 LSB | `K LEVEL_A`, the difference where the code goes from K - 1 to K |
| sine_tb | I_d = A sin(2 pi f t) with A at -0.1 dBFS, moved every 10 ns, one conversion per 2 us; `+samples=` (4096) and `+cycles=` (983, 119.995 kHz) | `INDEX CODE` |
| codes_tb | one conversion for each line `INP_A INN_A` of the input file, applied in the track cycle | `INP_A INN_A CODE` |

The linearity bench searches every level on its own, so a non-monotonic model shows up as a level below the one
before it. The logic bench, tests/logic/logic_bench.sh, runs the model with ideal parameters and checks every code
transition from both sides, both ends of full scale and beyond with the conversion after each clamp, three equal
codes in a row, a reset in mid-conversion, the width and spacing of DONE, no unknown DOUT or DONE after reset and
200 random inputs. It prints the first ten failures with their inputs and then `failures = N`. tests/test_model.py
checks the model against known answers.

## Logic flow

The flow bench takes the SAR logic through the stock OpenROAD flow on sky130hd and checks that it routes with no
violation and meets setup and hold at the slow and fast corners. `make flow` runs the same script, flow/run.sh,
into build/flow, and under signoff it works in the bench's own folder. The script empties its flow folders, runs
OpenROAD-flow-scripts with flow/config.mk from synthesis to the final report, and then times the routed design
with flow/slack.tcl in one openroad run for each corner. That run loads one Liberty view and
flow/constraint.sdc, and extracts the parasitics afresh with the kit's RC rules for that corner.
tools/flow_figures.py then reads the reports and prints the figures.

| Corner | Liberty | RC rules | Covers |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre | ss, 1.7 V, -40 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | ff, 1.9 V, 85 C |

The kit has no view at 1.7 V or at 85 C, so the slow corner takes a view that is slower than the converter's slow
corner, and the fast corner one that is faster. At 1.6 V the cells are slower at -40 C than at 100 C, and at 1.95 V
they are faster at -40 C, so both views are the cold ones. The flow repairs the design at both
corners (CORNERS = slow fast) with a hold margin of 0.15 ns, synthesizes with the slang front end and -noabc, uses
OR_SEED 42, and runs on at most four cores and never more than `nproc` gives.

The constraints follow the converter's timing within a cycle. The clock is CLK_SAR, which the clock generator
delays 10 to 30 ns from CLK. Every cell and net delay is derated by 5 % (0.95 early, 1.05 late), every input is
driven by an inv_2 and every output carries 20 fF.

| Port | Constraint | Reason |
|---|---|---|
| clk | 200 ns period, 0.2 ns setup and 0.05 ns hold uncertainty | CLK_SAR at 5 MHz |
| cmp | input delay 170 ns (min) to 195 ns (max) | CMP settles within 5 ns of the CLK edge, 10 to 30 ns before CLK_SAR |
| en_p, en_n, track | output delay 0 to 190 ns | the switches must see them within 10 ns of CLK_SAR, so the accumulators settle before CLK falls |
| dout, done | output delay 0 to 50 ns | read on CLK up to 30 ns before the next CLK_SAR edge, with 20 ns left for the reading logic |
| rst_n | at most 10 ns to the synchronizer, no hold check | released asynchronously into the two-flop synchronizer |

The route violation count is the number of entries in the detailed router's final DRC report. It must equal the
last count in the routing log, so an empty report reads as zero only where the log says 0, and a missing report
fails. The setup and hold figures are the worst of the two corners, and each corner's own slack is printed too. The
table gives the CI run of c8df655.

| Figure | slow | fast | Worst |
|---|---|---|---|
| route_violations | | | 0 |
| setup slack | 3.135 ns | 4.418 ns | 3.135 ns |
| hold slack | 0.648 ns | 0.158 ns | 0.158 ns |

The routed block is 78.4 by 78.4 um and holds 185 cells besides fill and taps: 37 flip-flops, 108 logic cells,
33 port and repair buffers and 7 clock-tree cells. The worst setup path runs from CMP to a steering enable, and the
worst hold path is the reset synchronizer's step from its first flip-flop to its second. Under signoff the flow runs
on one core, and in the CI run it took 138 s. Trial runs on one, two and four cores gave the same layout and
figures.

## Where the circuits depart from the plan

- In the sample phase the comparator's feedback followers are off and each diode-connected memory alone sets its
  node, one source-gate voltage below VDD. Each inverter is coupled to its node through a capacitor and
  auto-zeroed, and the follower gates are driven through a capacitor that is reset to the node, so the compare
  phase starts at the trip point with both followers off. With the followers on, they fight the learning memory.
- A differential stage compares the two inverter-feedback outputs before the latch. The error that both memories
  hold alike then cancels, where single-ended gain stages let it drift both latch inputs together.
- The nodes therefore sit at 0.82 V (slow, 40 uA) up to about 1.6 V (fast, 10 uA), higher than the plan's window at
  the fast corner. The sinks under the nodes are cascodes, and the convert and cmsweep benches pass there.
- The track-and-hold has a second, low-threshold cascode between its memory cascode and the output switch, which
  keeps the memory's drain still between track and hold. Its gate dummy is 0.42 of the switch, because only about
  40 % of the switch charge reaches the memory gate.
- The reference sinks run below saturation for matching per area, and the bias diode's drain is held at node A by
  a full replica ladder. Every ladder device is one W=4 L=8 unit, two in series per leg, because the kit's models
  divide correctly over corners only with the legs close to saturation, and L=8 keeps the ladder gate low enough
  for its pfet source at 85 C on a 1.7 V supply.
- Each steering cell is a static terminal cascode under a two-way switch. The cascode is one W=1 L=4 unit for each
  156 nA of leg current, so every terminal sits one unit gate voltage below VCS, and the switch at its drain no
  longer reaches the leg. VCS is one unit gate voltage above TAP, the top of a stack of ladder-like units with a
  shortened top device, which stays at a fixed fraction of the way to the legs' pinch-off over temperature and
  process (doc/failures/dac-terminal-reference.rst). The replica cascode of the bias loop takes its gate from a
  second copy of that stack, so the 7 pF that holds VCS does not slow the loop.
- The comparator's differential stage is read by an lvt pfet stage matched to its mirror diode, whose sink copies a
  second matched pfet on the other output, so the read-out trips where the pair rests at balance at every corner.
  The compare phase ends on a second detector of the sample ramp, 1.3 to 2.5 ns after the strobe and about 2 ns
  before the sample phase, after the latch has decided.
- VCN is driven from about 12 kOhm into 3.6 pF, because both track-and-holds kick it at each mode change.
- The start-up drive is timed by the logic, which raises START in reset and for the first four cycles of the wake
  count, rather than by a detector of the lines' levels. The feed copies of the drive join the pfet mirror gate
  through a transmission gate, because their gates switched on that gate kicked every pfet copy when START fell,
  and VCS has a pull-down amplifier to VCSR of its own, because after a 1 us ramp it overshoots to VDD and its
  stack brings it back only slowly (the failure note "Bias start-up drive").

## Documents

The plan's design review and the review of the first-cut converter, with the case that each finding showed and the
bench that covers it, are in doc/design_review.rst. The crossed-corner runs are in doc/crossed_corners.rst. Every
design failure met while the blocks were built has a short note in doc/failures/ with its cause and fix. The
datasheet, doc/datasheet.md, is written for the chip's designers: ports, timing, transfer function, every row with
its figure and source, the model and its parameters, the main curves and the changes from the charge-to-digital
converter.
