* Comparator memory loop gain while it learns
.include ../circuits/comparator.sp

.param iacc=10u

* supply, phases held in the learning state
VDD VDD 0 {vdd}
VPS PH_SAMPLE 0 {vdd}
VPC PH_COMPARE 0 0
VST STROBE 0 0
XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
CCMP CMP 0 10f

* node sinks as in the comparator block bench, 60 fF for the track-and-hold, the steering cascodes
* and the wire
ISP ACCP 0 {iacc}
ISN ACCN 0 {iacc}
CSP ACCP 0 60f
CSN ACCN 0 60f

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

* closed loop
op
let node_v = v(accp)
let gate_v = v(xdut.gp)
echo "learning state: ACCP $&node_v V, memory gate $&gate_v V"

* open the loop in a copy of this run, because the break lies inside the cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt comparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS/& GPG GP DP/I" -e "s/^XMPA XPM GP /XMPA XPM GPG /I" -e "s/^XMPB DP GP XPM /XMPB DP GPG XPM /I" -e "w memory_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include memory_loop_cells.spice/" -e "s/^XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator/XDUT ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 GPG GP DP comparator/I" -e "/^RIDLE/Id" -e "w memory_loop_open.sp" run.sp
source memory_loop_open.sp

* opened loop keeps the closed loop's levels
op
let open_node_v = v(accp)
let open_gate_v = v(gpg)
echo "opened loop: ACCP $&open_node_v V, memory gate $&open_gate_v V"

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
