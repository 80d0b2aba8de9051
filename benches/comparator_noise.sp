* Comparator noise estimate
.include ../circuits/comparator.sp
.include ../circuits/th.sp
.include ../circuits/bias.sp
.param icm=40u
* the track-and-hold input that gives the node current, at most the 30 uA full input
.param iin={min(icm, 30u)}

VDD VDD 0 {vdd}
* phases held static: learning state first, the control block switches to the compare state
VPS PH_SAMPLE 0 {vdd}
VPC PH_COMPARE 0 0
VST STROBE 0 0
XCMP ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
CCMP CMP 0 10f

* stand-ins for the track-and-hold and dac sinks: noiseless current sources with 30 fF
IP ACCP 0 {icm} ac 1
IN ACCN 0 {icm}
CP ACCP 0 30f
CN ACCN 0 30f
* differential test current, +1 A ac is +1 A on I(ACCP) - I(ACCN)
ID ACCP ACCN 0

* one track-and-hold in track, fed like its pin, with the bias block for VCN
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p
XBIAS IREF VBN VGL VCS VCN 0 VDD 0 bias
ITH 0 THIN {iin} ac 0
RTH THIN 0 100Meg
CTH THIN 0 1p
VTRACK TRACK 0 {vdd}
* accumulator stand-in for the output, which the track-and-hold leaves alone in track
VTHOUT THOUT 0 1.0
XTH THIN THOUT TRACK VCN VDD 0 th

.control
set num_threads=1
set sqrnoise
op
let vv = v(VDD)
let vnode = v(ACCP)
echo "learn_node_v = $&vnode"

* learning state: memory transconductance from the diode's low-frequency impedance
ac dec 10 1e3 1e10
let zg = mag(v(xcmp.gp))
let gm_mem = 1/zg[0]
let gm_us = gm_mem*1e6
echo "memory_gm_us = $&gm_us"

* noise sampled on the memory gate, from 100 kHz up (the slower part is removed by the
* correlated sampling of the same device in the next phase)
noise v(xcmp.gp) IP dec 20 1e5 1e10
setplot noise2
let gate_noise_v = sqrt(onoise_total)
let memory_gm_s = ac1.gm_mem
set wr_singlescale
set wr_vecnames
wrdata learn.txt gate_noise_v memory_gm_s

* hold state: gates held, inverters released, followers off and each memory still on its own
* node. A static compare state has no valid operating point (its held nodes float), and by
* symmetry the exchange does not change the difference noise or the node capacitance.
alter VPS dc = 0
op
let vhold = v(ACCP)
echo "hold_node_v = $&vhold"
alter IP ac = 0
alter ID ac = 1
ac dec 10 1e3 1e10

* compare phase noise, input referred to the difference; tools/noise.py weights it by the 100 ns
* integration and adds the held part
noise v(ACCN,ACCP) ID dec 20 1e5 1e10
setplot noise3
let input_noise = sqrt(inoise_spectrum)
wrdata compare.txt input_noise

* track-and-hold in track: its memory transconductance from the diode's low-frequency impedance, and the
* noise that the memory gate samples when TRACK falls, referred to the held current by tools/noise.py
setplot ac2
alter ID ac = 0
alter ITH ac = 1
ac dec 10 1e3 1e10
let zth = mag(v(xth.g))
let gm_th = 1/zth[0]
set gm_th = $&gm_th
noise v(xth.g) ITH dec 20 1e5 1e10
setplot noise6
let gate_noise_v = sqrt(onoise_total)
let memory_gm_s = $gm_th
wrdata track.txt gate_noise_v memory_gm_s
.endc
.end
