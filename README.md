# Inscad

Inscad is an 8-bit, 500 kS/s current-input analog-to-digital converter IP for SKY130 at 1.8 V. It digitizes the
difference of two input currents, each 10 to 30 uA, over a full scale of plus or minus 20 uA, for the load-current
sense stage of a power-management chip. It carries the complementary-addition successive approximation of a
charge-domain converter into CMOS current mode: after a sign decision, each step adds a binary-weighted current from
a MOS R-2R ladder to whichever accumulator node holds less, and nothing is ever subtracted.

    INP ─>[th P]──────────────┐              ┌──────────── comparator ────────────┐
                              ├── ACCP ──────┤ memory P ─┐   ┌─ memory N           │
          [ladder P]─[steer]──┘              │ stage P ──┼─X─┼── stage N ─> latch ─>├─ CMP ─>[sar]─> DOUT[7:0], DONE
    IREF ─>[bias]─> VBN VGL VCL VCN           │           (outputs exchanged      │         │
          [ladder N]─[steer]──┐              │            in the compare phase)   │         ├─> EN_P[7:1], EN_N[7:1]
                              ├── ACCN ──────┤                                    │         └─> TRACK
    INN ─>[th N]──────────────┘              └────────────────────────────────────┘
    CLK ─>[clkgen]─> comparator phases, CLK_SAR ─> sar

## Results

The table shows every row of the locked specification limits, and the project's own noise row, as the last whole
run measured them: the clean-clone CI run (`bash .ci/run`, which calls `make test`) of commit c30b9c8 on
2026-12-19. Earlier clean-clone runs of commits 6bd63ef and 2e1144d, with the same circuits and benches, gave the
same figures. Every transistor figure comes from the schematic netlists with junction areas and estimated wire
loads, at the typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -40 C) and fast (ff, 1.9 V, 85 C) corners. No layout is drawn yet, so no figure comes from an extracted netlist. Worst means the worst value over
the corners and conditions that the row covers.

| Row | Limit | Measured | Worst at | Status |
|---|---|---|---|---|
| function_tt | at most 1.5 LSB | 0 LSB | tt | met |
| code_error | at most 1.5 LSB | 1 LSB | slow (code 128 read as 129) | met on the schematic ladder; the extracted ladder is pending |
| cm_shift | at most 1 LSB | 0 LSB | every corner | met |
| comparator_resolve | at most 100 ns | 24.2 ns | fast, 10 uA, 85 C | met |
| supply_current | at most 300 uA | 174.4 uA | tt | met |
| th_stability | at least 45 deg | 64.3 deg | slow, 30 uA | met |
| comparator_noise (own row) | at most 10 nA | 18.4 nA | fast, 40 uA | pending: the held memory noise is over budget at 40 uA |
| dnl | at most 0.9 LSB | not built | | pending: the model |
| inl | at most 1.5 LSB | not built | | pending: the model |
| dnl_stretch | at most 0.5 LSB (stretch) | not built | | pending: the model |
| sfdr | at least 45 dB | not built | | pending: the model |
| model_agreement | at most 1 LSB | not built | | pending: the model |
| comparator_stability | at least 45 deg | not built | | pending: loop-gain bench |
| memory_stability | at least 45 deg | not built | | pending: loop-gain bench |
| startup | at most 1.5 LSB | 1 LSB | slow | met |
| logic_bench | 0 failures | not built | | pending: bench around the model |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_violations | 0 | not built | | pending: OpenROAD flow script |
| flow_setup_slack | at least 0 ns | not built | | pending: OpenROAD flow script |
| flow_hold_slack | at least 0 ns | not built | | pending: OpenROAD flow script |

The convert bench, at the centres of codes 3, 65, 128, 190 and 252, read exactly those codes at tt and fast, and
129 for 128 at slow. The cmsweep bench read 127 at every common mode from 10 to 30 uA at every corner. The
comparator_noise row reads 7.1 to 7.6 nA with 10 uA nodes and 17.0 to 18.4 nA with 40 uA nodes. The start-up
bench's first conversion after a 10 us supply ramp read 190, 189 and 190 at tt, slow and fast. Both planted faults
were caught: with the P and N steering enables swapped at the dac, function_tt failed, and with DONE left out of the
reset branch, logic_reset failed.

The whole of CI took 1478 s for `make test` on 8 cores. The convert bench, an 11.1 us transient of the whole
converter, took 311 s of transient analysis at tt in that run, where eight simulations shared the eight cores.
Run alone on the same machine when it was idle (`signoff sim signoff/inscad.toml convert --corner tt`,
2026-12-19), it took 214.6 s, which is about 193 s for 10 us, over the target of 3 minutes. That stands in
signoff/pending.

Only SIGNOFF PASS is signed off. That run ended in SIGNOFF OPEN, because the rows above marked pending stand in
signoff/pending, which lists every row, cell and fault that is not built or not met yet.

## Transfer function

With I_d = I(INP) - I(INN) and one LSB = 2 IREF / 256 = 156.25 nA at IREF = 20 uA, the output is offset binary:

    DOUT = 127 + ceil(I_d / LSB), clamped to 0 ... 255

A conversion takes 10 cycles of the 5 MHz clock (TRACK, SIGN, ADD1 to ADD7, RESET). DONE is high for one cycle after
every conversion. The code is ratiometric to IREF.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | current in | 10 to 30 uA into the pin, pin voltage 0.5 to 0.75 V |
| IREF | current in | 20 uA into the pin |
| CLK | in | 5 MHz, 50 % duty |
| RST_N | in | asynchronous assert, synchronous release |
| DOUT[7:0] | out | code of the last conversion |
| DONE | out | high for one cycle after every conversion |

## Blocks

Each analog block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device.

| Block | File | Contents |
|---|---|---|
| bias | circuits/bias.sp | NMOS mirror fed by IREF, ladder gate reference and replica ladder, cascode and steering biases |
| th | circuits/th.sp | cascoded switched-current track-and-hold with its gate dummy, input steered to a replica load in hold |
| ladder | circuits/ladder.sp | MOS R-2R current divider, every device one W=4 L=13 nfet_01v8 unit, two in series per leg |
| steer | circuits/steer.sp | two switched low-threshold cascodes of unit fingers, make-before-break |
| dac | circuits/dac.sp, layout/dac.tcl | P and N ladders, their reference sinks, 14 steering cells, the terminations and the dump diode, drawn in Magic |
| comparator | circuits/comparator.sp | a self-cascoded current memory and an inverter-feedback stage on each node, the output exchange, a differential stage read by a matched pfet stage, a regenerative latch and an SR latch |
| clkgen | circuits/clkgen.sp | comparator phases and CLK_SAR, delayed by a current-starved inverter chain |
| top level | circuits/inscad.sp | the analog blocks wired together, with wire estimates |
| sar | rtl/inscad_sar.sv | SAR conversion control in SystemVerilog |

The dac is the drawn core. layout/dac.tcl places the kit's Magic device generators: the P and N ladder units
interleaved unit by unit in a common-centroid row with a dummy unit at each end, the two reference sinks
interdigitated, each steering cell beside its leg in its own isolated p-well in deep n-well, shielded accumulator
tracks and a guard ring. `make layout` builds it into build/layout/dac.gds (829.6 by 99.8 um), and
doc/dac_layout.png is drawn from it by `make picture`.

![dac layout](doc/dac_layout.png)

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

    make          # builds the logic and converts five inputs on transistors at the typical corner
    make test     # unit tests, the SAR logic testbench, the drawn dac, and every sign-off configuration
    make crossed  # each block's shortest bench at the crossed corners, outside CI

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Magic, netgen,
KLayout, Python 3, the sky130A PDK under PDK_ROOT, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list
of open items that CI prints.

## Verification

The transistor benches are plain ngspice decks in benches/, run by `signoff run signoff/inscad.toml` at the
typical, slow and fast corners of the locked limits, with the dac simulated from its extracted layout. The SAR
logic runs in Icarus inside ngspice through d_cosim, bridged with 1 ns edges into the transistor drivers of the
track-and-holds and steering cells. The supply bench runs the logic as kit standard cells synthesized by Yosys from
the same RTL. The input and reference pins are fed from current sources with 100 MOhm and 1 pF in parallel, and
CLK has 1 ns edges through 100 Ohm.

| Bench | What it does |
|---|---|
| convert | five conversions at the centres of codes 3, 65, 128, 190 and 252, common mode 20 uA |
| cmsweep | five conversions at zero difference, common mode 10 to 30 uA |
| comparator | decisions at -9.96 uA, +40 nA and -19.8 uA, then the mirror image, through the track-and-holds and the dac; also how long the latch inputs hold after the strobe and how long the latch takes to decide |
| comparator_threshold | the decision threshold by bisection through the track-and-holds and the dac, referred to the node currents, at 10 and 40 uA nodes |
| comparator_loop | loop gain of an inverter-feedback stage with a follower conducting, opened at the inverter gate |
| memory_loop | loop gain of a comparator memory while it learns, opened at the memory gates |
| supply | one conversion with both inputs at 30 uA after one warm-up conversion, logic as standard cells |
| startup | a 10 us supply ramp, reset release, and the first conversion at the centre of code 190 |
| th_loop | loop gain of the track-and-hold in track, opened at the input switch, at 10 and 30 uA |
| dac_dnl | the 14 leg currents of the dac at DC, and the DNL and INL that they give with an ideal comparator |
| comparator_noise | .noise estimate of the held memory noise and the compare phase, and the converter's input-referred estimate with both track-and-holds |
| logic_reset | the SAR logic in Icarus, counting unknown output bits after reset |

The drawn dac has its own configuration, signoff/dac.toml: zero DRC errors in KLayout's deck and Magic's full
rules, an LVS match in netgen, a capacitance-only extraction, and dac_dnl at every corner on the extracted netlist.
Magic extracts every steering-cascode finger as its own device, 645 in all, which made the converter benches
several times slower. `make extract` therefore writes each group of parallel, equal fingers as one device with m
and mult (tools/merge_fingers.py, with tests), keeping every wiring capacitor, and signoff checks that netlist
against the schematic before it simulates it.

The measurements that the project writes (codes, resolve time, latch margins, phase margin, noise, dac linearity,
the finger merge and the layout picture) live in tools/ and have unit tests in tests/. Three planted faults in
tests/faults/ are applied by signoff to a copy of the project: one swaps the P and N steering enables at the dac and
must fail function_tt, one leaves DONE out of the SAR's reset and must fail logic_reset, and one draws the dump
pull-up gate of every steering cell on the wrong enable and must fail the dac's LVS. The design benches th_hold,
dac_legs, comparator_dev, clkgen_dev, review_followers and headroom are listed in signoff/inscad.toml for
`signoff sim`, but no row uses them, so `signoff run` does not run them. The headroom bench reads every stack
margin at the lowest node voltage of a conversion at a common mode of 30 uA, and runs with --schematic because it
reads device parameters.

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
  a full replica ladder. Every ladder device is one W=4 L=13 unit, two in series per leg, because the kit's models
  divide correctly over corners only with the leg terminals held 0.45 to 0.60 V above node A, where the deep legs
  are just saturated. The steering cascodes are fingers of one W=0.5 L=1 device, 64 for leg 1 down to 1 for leg 7,
  so every terminal sits at the same voltage, and the dump cascodes drain into a diode-connected pfet near the
  accumulator level, so a terminal does not move when its leg is steered.
- The comparator's differential stage is read by an lvt pfet stage matched to its mirror diode, whose sink copies a
  second matched pfet on the other output, so the read-out trips where the pair rests at balance at every corner.
  The compare phase ends on a second detector of the sample ramp, 1.3 to 2.5 ns after the strobe and about 2 ns
  before the sample phase, after the latch has decided.
- VCN is driven from about 12 kOhm into 3.6 pF, because both track-and-holds kick it at each mode change.

## Documents

The plan's design review and the review of the first-cut converter, with the case that each finding showed and the
bench that covers it, are in doc/design_review.rst. The crossed-corner runs are in doc/crossed_corners.rst. Every
design failure met while the blocks were built has a short note in doc/failures/ with its cause and fix. The
datasheet is not written yet and stands in signoff/pending.
