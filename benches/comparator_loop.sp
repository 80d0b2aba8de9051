* Comparator inverter-feedback loop gain with a follower conducting
.include ../circuits/bias.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp

.param idiff=10u
.param icm=10u

* supply, phases held in the learning state for the first operating point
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

* dac, leg 1 of each ladder on in track as in the converter, and every leg in the dump in hold, so
* there it loads the nodes without taking current from them
Xdac VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD 0 dac
VLEG1 LEG1 0 {vdd}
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

* track-and-holds learn icm from their pins in track and sink it from the nodes in hold
IINP 0 INP {icm}
RINP INP 0 100Meg
CINP INP 0 1p
IINN 0 INN {icm}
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

* difference current: ACCP takes idiff more than ACCN when idiff is positive, so its source follower
* conducts, and its sink follower when idiff is negative
ISP ACCP 0 {max(idiff, 0)}
ISN ACCN 0 {max(-idiff, 0)}

* probe for the node capacitance, idle during the loop gain
IPROBE 0 ACCP DC 0 AC 0

* held levels of the compare phase, idle here and connected in the opened copy
* The memory gates and both sides of each coupling capacitor float in a static compare state. Each
* inductor gives its node the level that the learning state leaves on it, and is open at AC.
VGP GPS 0 0
LGP GPS GP 1e12
VGN GNS 0 0
LGN GNS GN 1e12
VSIP IPS ACCP 0
LIP IPS IP 1e12
VSFP FPS YP 0
LFP FPS FP 1e12
VSIN INS ACCN 0
LIN INS IN 1e12
VSFN FNS YN 0
LFN FNS FN 1e12
RIDLEYP YP 0 1e12
RIDLEYN YN 0 1e12

* loop break at the gate of the inverter on ACCP
LBRK IP IPG 1e12
CBRK IPG TEST 1
VTEST TEST 0 DC 0 AC 1
* replica of the inverter's gate load, its drains following YP
XRIPP YPR IP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRIPN YPR IP 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
EYPR YPR 0 YP 0 1

.control
set num_threads=1

* track: both track-and-holds learn icm
op
let held_gate_p = v(xthp.g)
let held_gate_n = v(xthn.g)
echo "track: held gates $&held_gate_p V and $&held_gate_n V"

* hold with the learned gates, comparator in its learning state
alter VTRACK dc = 0
alter VLEG1 dc = 0
alter VHOLDP dc = $&held_gate_p
alter VHOLDN dc = $&held_gate_n
alter RHOLDP = 1e-3
alter RHOLDN = 1e-3
op
let held_p_ua = 1e6 * @m.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
let held_n_ua = 1e6 * @m.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
echo "hold: track-and-holds sink $&held_p_ua uA from ACCP and $&held_n_ua uA from ACCN"
let node_p = v(accp)
let node_n = v(accn)
let trip_p = v(xdut.yp)
let trip_n = v(xdut.yn)
let gate_p = v(xdut.gp)
let gate_n = v(xdut.gn)
let shift_ip = trip_p - node_p
let shift_fp = node_p - trip_p
let shift_in = trip_n - node_n
let shift_fn = node_n - trip_n
echo "learning state: ACCP $&node_p V, trip point $&trip_p V, memory gate $&gate_p V"
let hold_gate_p = op1.held_gate_p
let hold_gate_n = op1.held_gate_n

* take the top level's wire estimates for the nodes from the inscad subcircuit
shell sed -n -e "/^\\.subckt inscad /I,/^\\.ends/I s/^Cw_\\(acc[pn]\\) \\(acc[pn]\\) VSS /Cwire_\\1 \\2 0 /Iw comparator_loop_wire.spice" run.sp

* open the loop in a copy of this run, because the break lies inside the cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt comparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS/& IPG IP YP FP GP IN YN FN GN/I" -e "s/^XMIPP YP IP /XMIPP YP IPG /I" -e "s/^XMIPN YP IP /XMIPN YP IPG /I" -e "w comparator_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include comparator_loop_cells.spice/" -e "s/^XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator/XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 IPG IP YP FP GP IN YN FN GN comparator/I" -e "/^RIDLE/Id" -e "s/^VPS PH_SAMPLE 0 .*/VPS PH_SAMPLE 0 0/I" -e "s/^VPC PH_COMPARE 0 0/VPC PH_COMPARE 0 {vdd}/I" -e "s/^VGP GPS 0 0/VGP GPS 0 $&gate_p/I" -e "s/^VGN GNS 0 0/VGN GNS 0 $&gate_n/I" -e "s/^VSIP IPS ACCP 0/VSIP IPS ACCP $&shift_ip/I" -e "s/^VSFP FPS YP 0/VSFP FPS YP $&shift_fp/I" -e "s/^VSIN INS ACCN 0/VSIN INS ACCN $&shift_in/I" -e "s/^VSFN FNS YN 0/VSFN FNS YN $&shift_fn/I" -e "s/^VTRACK TRACK 0 .*/VTRACK TRACK 0 0/I" -e "s/^VLEG1 LEG1 0 .*/VLEG1 LEG1 0 0/I" -e "s/^VHOLDP HOLDP 0 0/VHOLDP HOLDP 0 $&hold_gate_p/I" -e "s/^VHOLDN HOLDN 0 0/VHOLDN HOLDN 0 $&hold_gate_n/I" -e "s/^RHOLD\\([PN]\\) \\(HOLD[PN]\\) \\(xth[pn]\\.g\\) .*/LHOLD\\1 \\2 \\3 1e12/I" -e "s/^CCMP CMP 0 10f/&\\n.include comparator_loop_wire.spice/I" -e "w comparator_loop_open.sp" run.sp
source comparator_loop_open.sp

* compare state with the follower carrying idiff
op
let open_node_p = v(accp)
let follower_vgs = v(fp) - v(accp)
let node_move_mv = 1000 * (open_node_p - op2.node_p)
echo "compare state: ACCP $&open_node_p V, moved $&node_move_mv mV, follower gate to source $&follower_vgs V"
let wire_p_ff = 1e15 * @cwire_accp[capacitance]
let wire_n_ff = 1e15 * @cwire_accn[capacitance]
echo "top-level wire estimate: $&wire_p_ff fF on ACCP, $&wire_n_ff fF on ACCN"

* loop gain with its inversion, from the inverter gate back to the coupling capacitor
* Start at 100 kHz, because the reset switch on FP leaks when the follower gate nears VDD and puts a
* zero near 10 kHz into the loop, far below the 100 ns compare phase that the loop serves.
ac dec 40 100k 10G
let gain = -v(ip) / v(ipg)
let low_gain_db = 20*log10(mag(gain[0]))
echo "low-frequency loop gain $&low_gain_db dB"
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_re gain_im

* node capacitance of ACCP with the loop open, from its admittance at 100 MHz
* Read near the loop's crossing. Below about 10 MHz the follower's gate still follows the node, and
* the susceptance there is not a capacitance.
alter @VTEST[acmag] = 0
alter @IPROBE[acmag] = 1
ac lin 1 100meg 100meg
let node_cap_ff = 1e15 * imag(1 / v(accp)) / (2 * pi * frequency)
echo "node_capacitance_ff = $&node_cap_ff"
.endc
.end
