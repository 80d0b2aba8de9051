* Comparator decision threshold by bisection
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp
.include pins.sp

* supply; the reset pin that pins.sp drives is not used here
VDD VDD 0 {vdd}
.param reset_release=450n

.param icm=10u
* Node current icm: the held input alone at 10 uA, or 30 uA held plus leg 1 at 40 uA
.param held={min(icm, 30u) * 1e6}
.param leg={icm > 30u ? 1 : 0}

* Held inputs in microamps, set by the search below between decisions
* The 5 ns filter gives the pin currents a real edge.
VDIFFP diff_p 0 0
VDIFFN diff_n 0 0
BSTIMP stim_src_p 0 V = {held} + v(diff_p)
BSTIMN stim_src_n 0 V = {held} + v(diff_n)
RSTIMP stim_src_p stim_p 1k
CSTIMP stim_p 0 5p
RSTIMN stim_src_n stim_n 1k
CSTIMN stim_n 0 5p

* Logic stand-in: a track cycle before every decision cycle, 1 ns edges through 100 Ohm.
* Leg 1 on both nodes keeps the memories conducting in the track cycles, and stays on at 40 uA.
VTRACK TRACK_SOURCE 0 PULSE({vdd} 0 220n 1n 1n 199n 400n)
RTRACK TRACK_SOURCE TRACK 100
VLEG1 LEG1_SOURCE 0 PULSE({vdd} {leg * vdd} 220n 1n 1n 199n 400n)
RENP1 LEG1_SOURCE EN_P1 100
RENN1 LEG1_SOURCE EN_N1 100
RENP2 0 EN_P2 100
RENP3 0 EN_P3 100
RENP4 0 EN_P4 100
RENP5 0 EN_P5 100
RENP6 0 EN_P6 100
RENP7 0 EN_P7 100
RENN2 0 EN_N2 100
RENN3 0 EN_N3 100
RENN4 0 EN_N4 100
RENN5 0 EN_N5 100
RENN6 0 EN_N6 100
RENN7 0 EN_N7 100

.save v(VDD) v(CMP) v(stim_p) v(stim_n)
+ @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcomparator.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcomparator.xmnb.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

* Bisection of I(INP) - I(INN) over -256 to +256 nA, nine decisions to a 1 nA bracket.
* The wide pin range is needed at 40 uA, where the nodes see about 0.75 of the pin difference and
* the track-and-hold and leg 1 mismatch shifts them by up to about 60 nA.
* The threshold is referred to the comparator's nodes, as the difference of the currents that the
* held track-and-holds sink from them, so the track-and-hold imbalance stays out of it. The dac is
* simulated from its extraction, whose devices carry no schematic names, so the difference of the two
* leg 1 currents at 40 uA stays in: without mismatch the two legs agree within 0.1 nA (dac_dnl). The
* pin difference at the flip is printed beside it.
* A decision ends at the strobe 400 ns + 400 ns * k and is read 15 ns later.
let low = -256
let high = 256
let low_node = 0
let high_node = 0
let steps = 9
let step = 0
let max_step = 1n
let difference = 0
let failed = 0
let last_stop = 415n + 400n * (steps - 1)
stop when time = 415n
tran 0.2n $&last_stop 0 $&max_step

dowhile step < steps
  let points = length(time)
  let decided = v(cmp)[points - 1]
  let stopped_ns = time[points - 1] * 1e9
  let vhalf = v(vdd)[0] / 2
  if abs(decided - vhalf) lt 0.4 * vhalf
    echo "comparator_threshold: CMP at $&decided V is not a logic level at $&stopped_ns ns"
    let failed = 1
  end
  let sink_p = @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
  let sink_n = @m.xdut.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
  let node_difference = (sink_p[points - 1] - sink_n[points - 1]) * 1e9
  if decided gt vhalf
    let high = difference
    let high_node = node_difference
  else
    let low = difference
    let low_node = node_difference
  end
  echo "decision $&step at $&difference nA on the pins, $&node_difference nA on the nodes, gives $&decided V"
  let step = step + 1
  if step lt steps
    let difference = (low + high) / 2
    let half_p = difference / 2000
    let half_n = -difference / 2000
    alter VDIFFP dc = $&half_p
    alter VDIFFN dc = $&half_n
    let next_stop = 415n + 400n * step
    stop when time = $&next_stop
    resume
  end
end

* A bracket that still touches the range end holds no threshold
if low le -256
  echo "comparator_threshold: no decision of 0 above -256 nA"
  let failed = 1
end
if high ge 256
  echo "comparator_threshold: no decision of 1 below +256 nA"
  let failed = 1
end
* memory part of the last decision's threshold, from the held currents 30 ns into its compare phase
let held_at = 330n + 400n * (steps - 1)
meas tran held_p find @m.xdut.xcomparator.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] at=$&held_at
meas tran held_n find @m.xdut.xcomparator.xmnb.msky130_fd_pr__pfet_01v8_lvt[id] at=$&held_at
let memory_offset = ((held_n - sink_n[points - 1]) - (held_p - sink_p[points - 1])) * 1e9 / 2
echo "memory_offset_na = $&memory_offset"

if failed eq 0
  let pin_threshold = (low + high) / 2
  let threshold = (low_node + high_node) / 2
  echo "pin_threshold_na = $&pin_threshold"
  echo "threshold_na = $&threshold"
end
.endc
.end
