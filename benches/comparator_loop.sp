* Comparator inverter-feedback loop gain with a follower conducting
.include ../circuits/comparator.sp

.param idiff=10u
.param icm=10u

* supply, phases held in the learning state for the first operating point
VDD VDD 0 {vdd}
VPS PH_SAMPLE 0 {vdd}
VPC PH_COMPARE 0 0
VST STROBE 0 0
XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
CCMP CMP 0 10f

* node sinks as in the comparator block bench, 60 fF for the track-and-hold, the steering cascodes
* and the wire. ACCP takes idiff more than ACCN when idiff is positive, so its source follower
* conducts, and its sink follower when idiff is negative.
ISP ACCP 0 {icm + max(idiff, 0)}
ISN ACCN 0 {icm + max(-idiff, 0)}
CSP ACCP 0 60f
CSN ACCN 0 60f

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

* learning state: trip points and held gate levels
op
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

* open the loop in a copy of this run, because the break lies inside the cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt comparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS/& IPG IP YP FP GP IN YN FN GN/I" -e "s/^XMIPP YP IP /XMIPP YP IPG /I" -e "s/^XMIPN YP IP /XMIPN YP IPG /I" -e "w comparator_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include comparator_loop_cells.spice/" -e "s/^XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator/XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 IPG IP YP FP GP IN YN FN GN comparator/I" -e "/^RIDLE/Id" -e "s/^VPS PH_SAMPLE 0 .*/VPS PH_SAMPLE 0 0/I" -e "s/^VPC PH_COMPARE 0 0/VPC PH_COMPARE 0 {vdd}/I" -e "s/^VGP GPS 0 0/VGP GPS 0 $&gate_p/I" -e "s/^VGN GNS 0 0/VGN GNS 0 $&gate_n/I" -e "s/^VSIP IPS ACCP 0/VSIP IPS ACCP $&shift_ip/I" -e "s/^VSFP FPS YP 0/VSFP FPS YP $&shift_fp/I" -e "s/^VSIN INS ACCN 0/VSIN INS ACCN $&shift_in/I" -e "s/^VSFN FNS YN 0/VSFN FNS YN $&shift_fn/I" -e "w comparator_loop_open.sp" run.sp
source comparator_loop_open.sp

* compare state with the follower carrying idiff
op
let open_node_p = v(accp)
let follower_vgs = v(fp) - v(accp)
let node_move_mv = 1000 * (open_node_p - op1.node_p)
echo "compare state: ACCP $&open_node_p V, moved $&node_move_mv mV, follower gate to source $&follower_vgs V"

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
.endc
.end
