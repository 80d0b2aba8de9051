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

RESULTS_TABLE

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
| bias | circuits/bias.sp | NMOS mirror fed by IREF, ladder gate reference from a replica unit, cascode and steering biases |
| th | circuits/th.sp | cascoded switched-current track-and-hold with its gate dummy, input steered to a replica load in hold |
| ladder | circuits/ladder.sp | MOS R-2R current divider of unit nfet_01v8 devices, each its own instance |
| steer | circuits/steer.sp | two switched low-threshold cascodes, make-before-break |
| dac | circuits/dac.sp | P and N ladders, their reference sinks, 14 steering cells and the terminations |
| comparator | circuits/comparator.sp | one self-cascoded current memory and one inverter-feedback stage on each node, output exchange, gain stages, regenerative latch and SR latch |
| clkgen | circuits/clkgen.sp | comparator phases and CLK_SAR, delayed by a current-starved inverter chain |
| top level | circuits/inscad.sp | the analog blocks wired together, with wire estimates |
| sar | rtl/inscad_sar.sv | SAR conversion control in SystemVerilog |

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

    make          # builds the logic and converts five inputs on transistors at the typical corner
    make test     # unit tests, the SAR logic testbench, and every sign-off configuration

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3, the sky130A
PDK under PDK_ROOT, and `signoff`, the project's sign-off tool. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list
of open items that CI prints.

## Verification

The transistor benches are plain ngspice decks in benches/, run by `signoff run signoff/inscad.toml` at the
typical, slow and fast corners of the locked limits. The SAR logic runs in Icarus inside ngspice through d_cosim,
bridged with 1 ns edges into the transistor drivers of the track-and-holds and steering cells. The supply bench
runs the logic as kit standard cells synthesized by Yosys from the same RTL. The input and reference pins are fed
from current sources with 100 MOhm and 1 pF in parallel, and CLK has 1 ns edges through 100 Ohm.

| Bench | What it does |
|---|---|
| convert | five conversions at the centres of codes 3, 65, 128, 190 and 252, common mode 20 uA |
| cmsweep | five conversions at zero difference, common mode 10 to 30 uA |
| comparator | decisions at -9.96 uA, +40 nA and -19.8 uA, then the mirror image, through the track-and-holds and the dac |
| supply | three conversions with both inputs at 30 uA, logic as standard cells |

The measurements that the project writes (codes, resolve time, phase margin) live in tools/ and have unit tests in
tests/. A planted circuit fault in tests/faults/ swaps the P and N steering enables at the dac, and signoff checks
that function_tt then fails.

DESIGN_NOTES
