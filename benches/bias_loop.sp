* Bias loop gain at the IREF pin
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp

* supply
VDD VDD 0 {vdd}

* reference pin fed with 20 uA from a 100 MOhm, 1 pF source
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p

* input pins fed with 20 uA each in the same way
IINP 0 INP 20u
RINP INP 0 100Meg
CINP INP 0 1p
IINN 0 INN 20u
RINN INN 0 100Meg
CINN INN 0 1p

* clock held high through 100 Ohm, so the comparator memories learn
VCLK CLK_SOURCE 0 {vdd}
RCLK CLK_SOURCE CLK 100

* logic outputs of the TRACK cycle, with leg 1 of each ladder on its node and the other legs on the dump
VTRACK TRACK 0 {vdd}
VEN_P1 EN_P1 0 {vdd}
VEN_P2 EN_P2 0 0
VEN_P3 EN_P3 0 0
VEN_P4 EN_P4 0 0
VEN_P5 EN_P5 0 0
VEN_P6 EN_P6 0 0
VEN_P7 EN_P7 0 0
VEN_N1 EN_N1 0 {vdd}
VEN_N2 EN_N2 0 0
VEN_N3 EN_N3 0 0
VEN_N4 EN_N4 0 0
VEN_N5 EN_N5 0 0
VEN_N6 EN_N6 0 0
VEN_N7 EN_N7 0 0

* bias start-up drive off, as after the wake count
VSTART START 0 0

* analog top level
Xdut INP INN IREF CLK TRACK EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 CMP CLK_SAR START VDD 0 inscad

* loop break, idle here and connected in the opened copy
* The opened copy moves the gates of the reference diode XMD and of XMN1 from VBN to GATES, because
* every path from VBN back to the pin runs through one of the two. The transmission gate and the dac
* and clock generator sinks stay on VBN, and so does the start-up amplifier's tail, whose switch is
* off while START is low. VGATES reads the current that the opened gates draw.
LBRK VBN VBNG 1e12
CBRK VBNG TEST 1
VTEST TEST 0 DC 0 AC 1
VGATES VBNG GATES 0

* replicas of the opened gate loads on VBN, their drains following D0 and PG
XRMD DREPLICA VBN 0 0 sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
EDR DREPLICA 0 D0 0 1
XRMN1 PREPLICA VBN 0 0 sky130_fd_pr__nfet_01v8 W=4.35 L=20 ad=1.26 as=1.26 pd=9.28 ps=9.28
EPR PREPLICA 0 PG 0 1

* check copies of the same two devices, driven like the opened gates
* The opened gates must draw what these draw, which shows that the break carries both of them.
VCHECK VBNG CHECK 0
XCMD DCHECK CHECK 0 0 sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
EDC DCHECK 0 D0 0 1
XCMN1 PCHECK CHECK 0 0 sky130_fd_pr__nfet_01v8 W=4.35 L=20 ad=1.26 as=1.26 pd=9.28 ps=9.28
EPC PCHECK 0 PG 0 1

* DC paths for the break nets, removed in the opened copy
RIDLEVBN VBN 0 1e12
RIDLEGATES GATES 0 1e12
RIDLED0 D0 0 1e12
RIDLEPG PG 0 1e12

.control
set num_threads=1

* learning state of the closed loop
op
let iref_v = v(iref)
let vbn_v = v(xdut.vbn)
let d0_v = v(xdut.xbias.d0)
let tr_v = v(xdut.xbias.tr)
let vcs_v = v(xdut.vcs)
let vgl_v = v(xdut.vgl)
echo "learning state: IREF $&iref_v V, VBN $&vbn_v V, D0 $&d0_v V, TR $&tr_v V, VCS $&vcs_v V, VGL $&vgl_v V"

* open the loop in a copy of this run, because the break lies inside the bias cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt bias .*/& GATES D0 PG/I" -e "s/^XMD D0 VBN VSS VSS /XMD D0 GATES VSS VSS /I" -e "s/^XMN1 PG VBN VSS VSS /XMN1 PG GATES VSS VSS /I" -e "w bias_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include bias_loop_cells.spice/" -e "s/^\\.subckt inscad .*/& VBN GATES D0 PG/I" -e "s/^Xbias \\(.*\\) bias$/Xbias \\1 GATES D0 PG bias/I" -e "s/^\\(Xdut .*\\) inscad$/\\1 VBN GATES D0 PG inscad/I" -e "/^RIDLE/Id" -e "w bias_loop_open.sp" run.sp
source bias_loop_open.sp

* opened loop at the same operating point
op
let open_vbn_v = v(vbn)
let vbn_move_mv = 1000 * (open_vbn_v - op1.vbn_v)
echo "opened loop: VBN $&open_vbn_v V, moved $&vbn_move_mv mV"

ac dec 40 1 10G

* check that the break carries both gates
let load_ratio = mag(i(vgates) / i(vcheck))
let load_low = vecmin(load_ratio)
let load_high = vecmax(load_ratio)
echo "opened gates' current over the check copies': $&load_low to $&load_high"

* loop gain with its inversion, from the opened gates back to VBN
let gain = -v(vbn) / v(vbng)
let low_gain_db = db(gain[0])
let low_phase = 180 / pi * ph(gain[0])
echo "low-frequency loop gain $&low_gain_db dB at $&low_phase deg"

* write the loop gain only for a break that carries both gates
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
if load_low > 0.98
  if load_high < 1.02
    wrdata loop.txt gain_re gain_im
  end
end
.endc
.end
