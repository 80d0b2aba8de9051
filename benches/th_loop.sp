* Track-and-hold loop gain in track
.include ../circuits/th.sp
.include ../circuits/bias.sp

.param iin=10u

* supply and track mode
VDD VDD 0 {vdd}
VTRACK TRACK 0 {vdd}

* input pin from a 100 MOhm, 1 pF source
IIN 0 IN {iin}
RIN IN 0 100Meg
CIN IN 0 1p

* accumulator node stand-in, released in track
VOUT OUT 0 1.0

* reference pin and bias, which gives VCN
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p
XBIAS IREF VBN VGL VCS VCN 0 VDD 0 bias

XDUT IN OUT TRACK VCN VDD 0 th

* loop break, idle here and connected in the opened copy
* The memory current returns to the pin through the track input switch. In the opened copy the cascode
* drain (BRKD) is held at AC ground by CBRK, the switch side (BRKL) takes the test current, and LBRK
* carries the DC bias.
LBRK BRKD BRKL 1e6
CBRK BRKD BRKR 1
VRET BRKR 0 0
IINJ 0 BRKL DC 0 AC 0
RBRKD BRKD 0 1e12

.control
set num_threads=1

* check the closed loop's operating point
op
let pin_v = v(IN)
let gate_v = v(xdut.g)
echo "track pin voltage $&pin_v V, memory gate $&gate_v V"

* open the loop in a copy of this run, because the break lies inside the cell
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the files
shell sed -n -e "s/^\\.subckt th IN OUT TRACK VCN VDD VSS/& D DBRK/I" -e "s/^XMsin IN HOLDB D IN /XMsin IN HOLDB DBRK IN /I" -e "w th_loop_cells.spice" cells.spice
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.include cells\\.spice/.include th_loop_cells.spice/" -e "s/^XDUT IN OUT TRACK VCN VDD 0 th/XDUT IN OUT TRACK VCN VDD 0 BRKD BRKL th/I" -e "/^RBRKD /Id" -e "s/^IINJ 0 BRKL DC 0 AC 0/IINJ 0 BRKL DC 0 AC 1/I" -e "w th_loop_open.sp" run.sp
source th_loop_open.sp

* loop gain: current returned by the cascode over current injected
op
let open_pin_v = v(IN)
echo "opened loop pin voltage $&open_pin_v V"
ac dec 40 100 10G
let gain = -i(VRET)
let low_gain_db = 20*log10(mag(gain[0]))
echo "low-frequency loop gain $&low_gain_db dB"

* loop gain for the phase margin
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_re gain_im
.endc
.end
