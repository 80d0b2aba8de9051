* Comparator memory loop gain while it learns
.include ../circuits/bias.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp

.param iacc=10u
* Node current iacc: the held input alone up to 30 uA, and leg 1 on above that, as in the converter
.param held={iacc > 30u ? iacc - 10u : iacc}
.param leg={iacc > 30u ? 1 : 0}

* supply, phases held in the learning state
VDD VDD 0 {vdd}
VPS PH_SAMPLE 0 {vdd}
VPC PH_COMPARE 0 0
VST STROBE 0 0
XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
CCMP CMP 0 10f

* reference pin and bias
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p
Xbias IREF VBN VGL VCS VCN 0 VDD 0 bias

* dac, leg 1 of each ladder on in track as in the converter, and in hold only where iacc needs it
Xdac VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD 0 dac
VLEG1 LEG1 0 {vdd}
VLEGH LEGH 0 {leg * vdd}
RENP1 LEG1 EN_P1 100
RENP2 0 EN_P2 100
RENP3 0 EN_P3 100
RENP4 0 EN_P4 100
RENP5 0 EN_P5 100
RENP6 0 EN_P6 100
RENP7 0 EN_P7 100
RENN1 LEG1 EN_N1 100
RENN2 0 EN_N2 100
RENN3 0 EN_N3 100
RENN4 0 EN_N4 100
RENN5 0 EN_N5 100
RENN6 0 EN_N6 100
RENN7 0 EN_N7 100

* track-and-holds learn their share of iacc from their pins in track and sink it from the nodes in hold
IINP 0 INP {held}
RINP INP 0 100Meg
CINP INP 0 1p
IINN 0 INN {held}
RINN INN 0 100Meg
CINN INN 0 1p
VTRACK TRACK 0 {vdd}
XthP INP ACCP TRACK VCN VDD 0 th
XthN INN ACCN TRACK VCN VDD 0 th

* held memory gates
* Open in track. The control section then ties each gate to the level that it learned, through a
* resistor for the operating points and through an inductor, open at AC, in the opened copy.
VHOLDP HOLDP 0 0
RHOLDP HOLDP xthp.g 1e15
VHOLDN HOLDN 0 0
RHOLDN HOLDN xthn.g 1e15

* loop break at the gates of memory P, idle here and connected in the opened copy
LBRK GP GPG 1e12
CBRK GPG TEST 1
VTEST TEST 0 DC 0 AC 1
* replica of the memory's gate load, its drain following DP
XRPA XPMR GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRPB DPR GP XPMR VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
EDPR DPR 0 DP 0 1
RIDLEGP GP 0 1e12
RIDLEDP DP 0 1e12

.control
set num_threads=1

* track: both track-and-holds learn their share
op
let held_gate_p = v(xthp.g)
let held_gate_n = v(xthn.g)
echo "track: held gates $&held_gate_p V and $&held_gate_n V"

* hold with the learned gates, leg 1 as iacc needs, memories learning
alter VTRACK dc = 0
let leg_level = v(legh)
alter VLEG1 dc = $&leg_level
alter VHOLDP dc = $&held_gate_p
alter VHOLDN dc = $&held_gate_n
alter RHOLDP = 1e-3
alter RHOLDN = 1e-3
op
let node_v = v(accp)
let gate_v = v(xdut.gp)
let memory_ua = 1e6 * @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
echo "learning state: ACCP $&node_v V, memory gate $&gate_v V, memory P carries $&memory_ua uA"
let hold_gate_p = op1.held_gate_p
let hold_gate_n = op1.held_gate_n
let leg_v = v(leg1)

* take the top level's wire estimates for the nodes from the inscad subcircuit
shell sed -n -e "/^\\.subckt inscad /I,/^\\.ends/I s/^Cw_\\(acc[pn]\\) \\(acc[pn]\\) VSS /Cwire_\\1 \\2 0 /Iw memory_loop_wire.spice" run.sp

* open the loop in a copy of this run, because the break lies inside the cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt comparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS/& GPG GP DP/I" -e "s/^XMPA XPM GP /XMPA XPM GPG /I" -e "s/^XMPB DP GP XPM /XMPB DP GPG XPM /I" -e "w memory_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include memory_loop_cells.spice/" -e "s/^XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator/XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 GPG GP DP comparator/I" -e "/^RIDLE/Id" -e "s/^VTRACK TRACK 0 .*/VTRACK TRACK 0 0/I" -e "s/^VLEG1 LEG1 0 .*/VLEG1 LEG1 0 $&leg_v/I" -e "s/^VHOLDP HOLDP 0 0/VHOLDP HOLDP 0 $&hold_gate_p/I" -e "s/^VHOLDN HOLDN 0 0/VHOLDN HOLDN 0 $&hold_gate_n/I" -e "s/^RHOLD\\([PN]\\) \\(HOLD[PN]\\) \\(xth[pn]\\.g\\) .*/LHOLD\\1 \\2 \\3 1e12/I" -e "s/^CCMP CMP 0 10f/&\\n.include memory_loop_wire.spice/I" -e "w memory_loop_open.sp" run.sp
source memory_loop_open.sp

* opened loop keeps the closed loop's levels
op
let open_node_v = v(accp)
let open_gate_v = v(gpg)
echo "opened loop: ACCP $&open_node_v V, memory gate $&open_gate_v V"
let wire_p_ff = 1e15 * @cwire_accp[capacitance]
let wire_n_ff = 1e15 * @cwire_accn[capacitance]
echo "top-level wire estimate: $&wire_p_ff fF on ACCP, $&wire_n_ff fF on ACCN"

* loop gain with its inversion, from the memory gates back through the gate switch
ac dec 40 1k 10G
let gain = -v(gp) / v(gpg)
let low_gain_db = 20*log10(mag(gain[0]))
echo "low-frequency loop gain $&low_gain_db dB"
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_re gain_im
.endc
.end
