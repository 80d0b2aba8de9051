# Inscad datasheet

Inscad is an 8-bit, 500 kS/s analog-to-digital converter for SKY130 at 1.8 V that digitizes the difference of two
input currents. It is built for the load-current sense stage of a power-management chip, whose differential
output spans plus or minus 20 uA with each input between 10 and 30 uA. The converter works in CMOS current mode by
complementary-addition successive approximation: after a sign decision, each step halves a scaling current and
adds the half to whichever accumulator node holds less, from 10 uA down to 156 nA. Nothing is ever subtracted. The
analog blocks are hand-written SPICE subcircuits, the conversion control is synthesizable SystemVerilog, the
current DAC is drawn in Magic, and a real-number SystemVerilog model stands in for the converter in your chip-level
simulations.

## Block diagram

    INP ─>[th P]──────────────┐              ┌──────────── comparator ────────────┐
                              ├── ACCP ──────┤ memory P ─┐   ┌─ memory N           │
          [ladder P]─[steer]──┘              │ stage P ──┼─X─┼── stage N ─> latch ─>├─ CMP ─>[sar]─> DOUT[7:0], DONE
    IREF ─>[bias]─> VBN VGL VCS VCN           │           (outputs exchanged      │         │
          [ladder N]─[steer]──┐              │            in the compare phase)   │         ├─> EN_P[7:1], EN_N[7:1]
                              ├── ACCN ──────┤                                    │         └─> TRACK
    INN ─>[th N]──────────────┘              └────────────────────────────────────┘
    CLK ─>[clkgen]─> comparator phases, CLK_SAR ─> sar

| Block | Function |
|---|---|
| th (two) | cascoded switched-current track-and-hold with a gate dummy. It samples its input current when TRACK falls and sinks it from its accumulator node for the rest of the conversion. |
| ladder (two) | MOS R-2R current divider of identical W=4 um, L=8 um nfet_01v8 units, two in series in each leg. Leg k carries IREF/2^k. |
| steer (fourteen) | a static terminal cascode under each leg, one unit for each 156 nA, with a two-way switch at its drain that sends the leg either to its accumulator node or to the dump, make-before-break |
| comparator | a current memory and an inverter-feedback stage on each node, the exchange of the memory outputs, a differential stage and a regenerative latch |
| bias | mirror fed by IREF, with the ladder gate reference, the leg terminal reference (VCS) taken from a stack of ladder-like units, the track-and-hold cascode bias and the start-up drive, 70 uA in all |
| clkgen | comparator phases and CLK_SAR, 10 to 30 ns after CLK |
| sar | cycle counter, decision register, steering enables, TRACK, DOUT and DONE |

The ladders with their steering cells and reference sinks form the drawn dac core.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | current in | 10 to 30 uA flowing into the pin, pin voltage 0.5 to 0.75 V |
| IREF | current in | 20 uA flowing into the pin, which sets the full scale; it must come from a pfet-output source on VDD (see Start-up) |
| CLK | in | 5 MHz, 50 % duty cycle |
| RST_N | in | active low, asserted asynchronously and released on a clock edge; both track-and-holds hold while it is low |
| DOUT[7:0] | out | offset-binary code of the last conversion |
| DONE | out | high for one clock cycle after every conversion |

The input and reference pins expect current sources of high output impedance. The characterization below feeds
them from current sources with 100 MOhm and 1 pF in parallel, and CLK with 1 ns edges through 100 Ohm. The
reference source is modelled as the chip builds it, a cascoded lvt pfet copy of an ideal 20 uA, and the input
sources give way over their last 0.2 V below VDD, as pfet outputs do.

## Transfer function

With I_d = I(INP) - I(INN) and one LSB = 2 IREF / 256 (156.25 nA at IREF = 20 uA), the output is

    DOUT = 127 + ceil(I_d / LSB), clamped to 0 ... 255

Code c covers (c - 128) LSB < I_d <= (c - 127) LSB, so its centre lies at (c - 127.5) LSB. At I_d = 0 exactly the
code is 127, because a decision is 1 only when ACCP carries strictly more current. Every weight is a fraction of
IREF, so the code is ratiometric to IREF. For example, I_d = +15.1 uA gives the decisions 1 1 1 0 0 0 0 0, which
is code 224.

## Timing

A conversion takes ten cycles of CLK, 2 us at 5 MHz. Decision c0 is the MSB of DOUT and c7 its LSB.

| Cycle | Name | Track-and-holds | Ladder legs | Comparator | Logic at the start of the cycle |
|---|---|---|---|---|---|
| 0 | TRACK | both track their inputs | leg 1 of each ladder on its own node, the others dumped | idle | holds DOUT, lowers DONE |
| 1 | SIGN | hold, sinking from ACCP and ACCN | all dumped | decides c0 | lowers TRACK |
| 2 to 8 | ADD1 to ADD7 | hold | leg k joins its node and stays there | decides c1 to c7 | takes c(k-1) and steers leg k |
| 9 | RESET | hold, released at the end | leg 1 of each ladder on its own node | idle | takes c7, loads DOUT and raises DONE |

In cycle ADDk leg k carries IREF/2^k. If c(k-1) is 1, leg k of the N ladder joins ACCN, otherwise leg k of the P
ladder joins ACCP. The two leg 1 currents in TRACK and RESET keep both comparator memories conducting, so the SIGN
cycle never starts from cut-off. DONE rises with CLK_SAR in RESET and falls with CLK_SAR in the next TRACK, so you
should read DOUT while DONE is high. After RST_N is released, the logic waits two clock edges, passes through a
RESET cycle and then holds its first TRACK for the wake count (see Start-up).

Within each cycle the comparator works to this schedule:

| Time after the CLK rise | Event |
|---|---|
| 0 | The latch strobes the decision of the cycle before. |
| 3 to 5 ns | The sample phase starts. Each memory reconnects to its own node and learns its current. |
| 10 to 30 ns | CLK_SAR rises. The logic takes CMP and updates the steering and TRACK. |
| 100 ns | CLK falls. The memory gates are held, and after about 2 ns the memory outputs are exchanged, so each node integrates the difference. |
| 200 ns | CLK rises, and the latch strobes. |

## Start-up

The bias lines carry tens of picofarads of gates (VGL about 35 pF, VCS about 16 pF), which their own 5 and 20 uA
would take tens of microseconds to settle. A start-up drive, enabled by the logic's internal START, settles them
instead: sixteen more copies of the VGL stack and its feed join VGL at the same current density, and an amplifier
sinks VCS down to VCSR, which carries the same stack on a fifth of the capacitance. START is high while RST_N is
low and for the first four cycles of the wake count, and the logic holds its first TRACK for the whole wake count,
so the first DONE carries a settled code and needs no wait of your own.

| Step | Requirement or figure |
|---|---|
| VDD ramp | from 0 to 1.7 V or more; characterized with 1 us and 10 us ramps, IREF applied throughout |
| IREF source | a pfet output from VDD, for example a cascoded copy of the chip's reference, so the pin is never driven above VDD; in steady state 20 uA within 0.05 % |
| Reset release | 0.45 us or more after VDD reaches its final value |
| Wake count | 8 cycles of TRACK after the RESET cycle; START falls after the fourth |
| First leg decision | the end of ADD1, 12 CLK_SAR edges after the first edge after reset release |
| First DONE | 18 CLK_SAR edges after the first edge after reset release, 3.766 to 3.770 us after reset release (CI a9d7004) |

Leg 1 is within 1.5 nA of its settled current at the first leg decision after a 10 us ramp and within -10.6 to
+12.0 nA after a 1 us ramp at the four corners (CI a9d7004), against 15.6 nA (0.1 LSB), and the first conversion
is exact at code 193, whose first leg decision lies beside the 191/192 transition that leg 1 decides. A 1 % error
in IREF moves the full-scale codes by more than 1 LSB, so the reference must hold its current whatever the pin
voltage.

## Performance

Every figure below was measured by the clean-clone CI run of commit a9d7004 (`bash .ci/run`) on 2026-12-21, here
called CI a9d7004. Its corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -40 C, high R and C), fast (ff,
1.9 V, 85 C, low R and C) and fs_hot (fast nfet, slow pfet, 1.7 V, 85 C). Rows with a sample count take
fixed-seed mismatch draws at tt, or at the corners that the row names. The source column says what was simulated:
the transistors with the dac extracted from its layout (Magic, capacitance only) and the other analog blocks from
their schematics with junction areas and estimated wire loads, the schematic alone, or the real-number model with
block figures simulated at the same corner and sample. The two rows of the crossings name the CI run of
b2c6daf, which ran the same benches after a9d7004 and added only the open list's new row.

| Row | Limit | Measured (worst) | Worst at | Source | Run |
|---|---|---|---|---|---|
| Code error at five inputs, tt (function_tt) | at most 1.5 LSB | 0 LSB | tt | transistors, extracted dac | CI a9d7004 |
| Code error at five inputs (code_error) | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | CI a9d7004 |
| Output movement, zero input, common mode 10 to 30 uA (cm_shift) | at most 1 LSB | 1 LSB | tt | transistors, extracted dac | CI a9d7004 |
| Comparator resolves 40 nA, 10 and 40 uA nodes, -40 and 85 C (comparator_resolve) | at most 100 ns | 7.35 ns for decisions that follow a leg step (the sign decision after TRACK is not timed) | slow, 40 uA, -40 C | transistors, extracted dac | CI a9d7004 |
| DNL, worst of 30 mismatch samples (dnl) | at most 0.9 LSB | 0.226 LSB | tt, sample 2 | model, extracted dac | CI a9d7004 |
| INL, worst of 30 mismatch samples (inl) | at most 1.5 LSB | 0.298 LSB | tt, sample 28 | model, extracted dac | CI a9d7004 |
| Stretch DNL, worst of 30 samples (dnl_stretch) | at most 0.5 LSB | 0.226 LSB | tt, sample 2 | model, extracted dac | CI a9d7004 |
| DNL at slow, fast and fs_hot without mismatch (dnl_corners, own row) | at most 0.9 LSB | 0.103 LSB | fs_hot | model, extracted dac | CI a9d7004 |
| INL at slow, fast and fs_hot without mismatch (inl_corners, own row) | at most 1.5 LSB | 0.071 LSB | fs_hot | model, extracted dac | CI a9d7004 |
| DNL and INL at the eight crossings without mismatch (signoff/crossed.toml, own rows) | at most 0.9 and 1.5 LSB | 0.103 and 0.123 LSB | fs_hot_low and ss_cold_high | model, extracted dac | CI b2c6daf |
| Dac DNL at the eight crossings (signoff/crossed.toml, own row) | at most 0.25 LSB | 0.053 LSB | ff_hot_low | extracted dac | CI b2c6daf |
| SFDR, -0.1 dBFS sine at 119.995 kHz (sfdr) | at least 45 dB | 67.4 dB | fast | model, extracted dac | CI a9d7004 |
| Supply current, both inputs at 30 uA (supply_current) | at most 300 uA | 212.5 uA | tt | transistors, extracted dac, logic as kit cells | CI a9d7004 |
| Supply current against the plan's target (supply_budget, own row) | at most 208 uA | 212.5 uA | tt | transistors, extracted dac, logic as kit cells | CI a9d7004 |
| Model codes against transistor codes (model_agreement) | at most 1 LSB | 1 LSB | slow | model and transistors, extracted dac | CI a9d7004 |
| Track-and-hold loop phase margin (th_stability) | at least 45 deg | 64.2 deg | slow, 30 uA | schematic | CI a9d7004 |
| Comparator stage loop phase margin (comparator_stability) | at least 45 deg | 57.8 deg | fast, -10 uA | schematic, extracted dac on the nodes | CI a9d7004 |
| Comparator memory loop phase margin (memory_stability) | at least 45 deg | 74.3 deg | slow, 40 uA | schematic, extracted dac on the nodes | CI a9d7004 |
| Bias loop phase margin at the IREF pin (bias_stability) | at least 45 deg | 76.7 deg | slow | transistors, extracted dac | CI a9d7004 |
| First conversion after power-up, 10 us ramp (startup) | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | CI a9d7004 |
| First conversion after power-up, 1 us ramp (startup_fast, own row) | at most 1.5 LSB | 0 LSB | every corner | transistors, extracted dac | CI a9d7004 |
| Leg 1 at the first leg decision, 10 us ramp (startup_leg_error, own row) | within 15.6 nA | -1.46 nA | fast | transistors, extracted dac | CI a9d7004 |
| Leg 1 at the first leg decision, 1 us ramp (startup_leg_error_fast, own row) | within 15.6 nA | +12.0 nA | fs_hot | transistors, extracted dac | CI a9d7004 |
| Reset release to the first DONE, both ramps (startup_first_done and _fast, own rows) | at most 4 us | 3.770 us | slow | transistors | CI a9d7004 |
| Leg 1 at the first leg decision, bias and dac alone, both ramps (bias_startup_leg_error, own row) | within 15.6 nA | +13.9 nA | fs_hot, 1 us ramp | bias and extracted dac | CI a9d7004 |
| Failures of the SAR bench around the model (logic_bench) | 0 | 0 | Icarus | model and RTL | CI a9d7004 |
| Unknown outputs and wrong levels in reset (logic_reset) | 0 | 0 | Icarus | RTL | CI a9d7004 |
| Route violations of the SAR logic (flow_violations) | 0 | 0 | OpenROAD | routed logic, kit cells | CI a9d7004 |
| Setup slack with a 5 % derate (flow_setup_slack) | at least 0 ns | 2.945 ns | slow | routed logic, kit cells | CI a9d7004 |
| Hold slack with a 5 % derate (flow_hold_slack) | at least 0 ns | 0.160 ns | fast | routed logic, kit cells | CI a9d7004 |
| Dac DNL from its leg currents (dac_dnl, own row) | at most 0.25 LSB | 0.045 LSB | fs_hot | extracted dac | CI a9d7004 |
| Dac DNL, worst of 30 samples (dac_dnl_mismatch, own row) | at most 0.25 LSB | 0.231 LSB | slow, sample 28 | extracted dac | CI a9d7004 |
| Comparator threshold, 10 and 40 uA nodes (comparator_threshold, own row) | within 10 nA | -0.50 nA | slow | transistors, extracted dac | CI a9d7004 |
| Comparator threshold, 30 samples (comparator_threshold_mismatch, own row) | within 10 nA | +83.2 nA | tt, 40 uA, sample 4 | transistors, extracted dac | CI a9d7004 |
| Comparator noise estimate (comparator_noise, own row) | at most 10 nA | 17.6 nA | fast, 40 uA | schematic | CI a9d7004 |

Every row of the specification is met, the stretch DNL included. The rows marked own row are the project's. Of
those, the supply current against the plan's 208 uA target, the comparator threshold under mismatch and the
comparator noise estimate are missed, and stand as open items (see Known limits). The converter's DNL and INL meet
the specification in every mismatch sample, with each sample's own leg currents and thresholds in the model.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the input-referred noise is an
estimate from .noise. The comparator_noise bench takes the noise that each memory holds on its gate in the learning
state, the noise of the compare phase, and the noise that each track-and-hold memory holds in track, and refers
them all to the input difference. The estimate reads 14.1 to 14.5 nA rms with 10 uA nodes and 27.1 to 28.9 nA rms
with 40 uA nodes, about 0.19 LSB, over the four corners (CI 55432d1). The comparator's own part reads 6.7 to 7.2
nA and 16.1 to 17.6 nA, over its own budget of 10 nA at 40 uA.

## Model

model/inscad_model.sv is the real-number model for your chip's simulations. It has the IP's ports with INP, INN and
IREF as real currents in amperes, and it runs the same SAR logic (rtl/inscad_sar.sv) unchanged. Each analog block
is replaced by its equation:

| Block | Equation |
|---|---|
| track-and-hold | I_h = I_in(t_s) + e_inj(I_in(t_s)) - r_droop(I_in(t_s)) (t - t_s), with t_s the fall of TRACK |
| ladder leg k | I_k = w_k IREF on its node while its enable is high, one set of weights for each side |
| comparator | at every rising CLK, CMP = (I_ACCP - I_ACCN > threshold(I_cm)), with I_cm = (I_ACCP + I_ACCN) / 2 |
| clock generator | CLK_SAR is CLK delayed by 20 ns |

The model reads its parameters from the file given by `+params=FILE`: the 14 leg weights, the threshold at 10 and
40 uA node currents, and each track-and-hold's error and droop at inputs of 10, 20 and 30 uA. The model benches
write that file from block simulations at the corner and sample that they run, so a parameter file always belongs
to one named run. With tests/cases/model_ideal.txt the model gives the ideal transfer function exactly.

## Curves

The curves below are from CI 55432d1, before the bias went to its 70 uA budget and gained its start-up
drive, and were not redrawn. The tables above give the figures of CI a9d7004.

The DNL and INL of the model at the sample of the mismatch set with the worst DNL, sample 16 at tt of CI 55432d1
(`make plots PLOT_RUN=... PLOT_SAMPLE=tt_sample_16 PLOT_CORNER=fast`). The largest steps fall at the major
transitions, where the legs' own mismatch adds up:

![DNL and INL against code](linearity.png)

The output spectrum of the model at the corner with the lowest SFDR, fast of CI 55432d1, for a -0.1 dBFS sine of
983 cycles in 4096 conversions (119.995 kHz at 500 kS/s). SFDR is 67.2 dB and SNDR 49.6 dB (7.94 bits):

![Output spectrum](spectrum.png)

The code against the input difference at tt: the model's staircase from the agreement bench's parameters, and the
six transistor conversions of the same bench as points, from CI 55432d1. The model and the transistors agree on
every code at tt:

![Transfer function](transfer.png)

The drawn dac, 983.9 um by 104.4 um, as `make picture` draws it from layout/dac.tcl: the two ladders interleaved
unit by unit with a dummy unit at each end, the reference sinks interdigitated, each steering cell at its leg
with its terminal cascode units under its switches and drivers, the shielded accumulator tracks above them, and a
guard ring:

![dac layout](dac_layout.png)

## Changes from the charge-to-digital converter

Inscad carries the architecture of "A 9-b Charge-to-Digital Converter for Integrated Image Sensors" (Sections II
and III) from charge into current. Each block of that converter is replaced as follows.

| Charge-domain block | In Inscad | Reason |
|---|---|---|
| charge packet in a CCD well | current held by a switched-current memory | CMOS offers no CCD. A held current adds at a node without loss. |
| pipeline of conversion blocks | one pair of accumulator nodes used for ten cycles | A charge packet can be passed along a pipeline but a current cannot, so the conversion is serial. |
| charge splitter | MOS R-2R ladder of identical nfet_01v8 units | The ladder divides a current in binary ratios set by device matching. In the kit's models the division holds over corners only with the units in strong inversion and the leg terminals held at one voltage, which set the unit and the steering. |
| conditional transfer gate | two-way steering switch above a static terminal cascode | A current always needs a path, so every leg goes either to its node or to the dump. The static cascode holds the leg terminal, so the switch does not reach the division. |
| duplicate scaling channels | one ladder for each side | Each side adds only to its own node, which keeps the comparison symmetric. |
| cross-coupled differential charge replicators | a current memory on each node whose output is exchanged | Each memory learns its own node's current and then feeds the other node, so each node integrates the difference and the common mode cancels without a matched mirror. |
| preamplifier and comparison stage | inverter-feedback current comparator on each node and a regenerative latch | Each node stays near its trip point, where the gain is highest. |
| cascode charge generator | cascoded switched-current track-and-hold | The input is already a current, and the memory transistor that samples it also delivers it, so its own mismatch cancels. |

## Known limits

The figures are from CI a9d7004 unless another run is named.

- The supply current reads 212.5 uA at tt against the plan's target of 208 uA, with the bias at 68.6 uA of its
  70 uA budget. The specification's 300 uA is met.
- Under mismatch the comparator's threshold spreads from -35.5 to +38.7 nA with 10 uA nodes and from -74.5 to
  +83.2 nA with 40 uA nodes, against a budget of 10 nA. It acts as an offset of up to 0.5 LSB that grows with the
  node current, and the model carries each sample's own.
- The comparator's noise estimate is 17.6 nA rms with 40 uA nodes against its 10 nA budget.
- The comparator's memories learn a step to within 24 to 59 nA rather than 10 nA, and the model applies one
  static threshold, so conversions right after legs 1 and 2 can differ from the model's by a code near those
  transitions. cm_shift is read on the 127/128 transition, which hides an offset drift of up to 2 LSB.
- Each accumulator node carries 267 to 285 fF, above the plan's 200 fF, and the isolated p-wells of the
  comparator and track-and-holds carry no well junction in simulation.
- The plan's block budgets for memory learning, gate-switch injection and node excursion are still missed at block
  level, and the converter rows above are met with them.
- Leg 1 after a 1 us supply ramp is within 12.0 nA of its settled current at the first leg decision, against
  15.6 nA, and the bias and dac alone read up to 13.9 nA at fs_hot, so the start-up margin is smallest for fast
  ramps at fs_hot. Ramps between 10 and 100 us were not simulated.
- Power-down is not built. The converter draws its full supply current whenever it is powered.
