* Comparator decision threshold, one bisection a hold
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp

* supply
VDD VDD 0 {vdd}

* Twice the default relative tolerance and a 4 ns step limit: the thresholds move by under 0.01 nA at tt
* against 1e-3 and 1 ns, in a run that takes less than half the time.
.option reltol=2e-3

* reference pin, as on the chip
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p

* Input pins from 100 MOhm, 1 pF sources: 10 uA on both in the first conversion, 30 uA in the second
IINP 0 INP PWL(0 10u 1u 10u 1.01u 30u)
RINP INP 0 100Meg
CINP INP 0 1p
IINN 0 INN PWL(0 10u 1u 10u 1.01u 30u)
RINN INN 0 100Meg
CINN INN 0 1p

* clock with 1 ns edges through 100 Ohm
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK CLK_SOURCE CLK 100

* Logic stand-in: a track cycle and nine decisions in hold, twice. Leg 1 of both ladders is on in the
* track cycles, as in the converter, and dumped in the holds. The edges follow CLK_SAR, about 20 ns after
* the clock.
VTRACK TRACK_SOURCE 0 PWL(0 {vdd} 220n {vdd} 221n 0 2020n 0 2021n {vdd} 2220n {vdd} 2221n 0)
RTRACK TRACK_SOURCE TRACK 100
VLEG1 LEG1_SOURCE 0 PWL(0 {vdd} 220n {vdd} 221n 0 2020n 0 2021n {vdd} 2220n {vdd} 2221n 0)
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

* Test current between the nodes, in nA, changed by the search at CLK_SAR of each cycle, from 100 MOhm
* sources with a 5 ns edge. From the second track cycle on, the same sources add 10 uA to each node, which
* makes the 40 uA nodes without a leg, whose mismatch the bench could not read.
VTEST test_source 0 0
RTEST test_source test 1k
CTEST test 0 5p
VCOMMON common_source 0 PWL(0 0 2020n 0 2021n 10)
RCOMMON common_source common 1k
CCOMMON common 0 5p
GTESTP ACCP 0 cur='1u * v(common) + 0.5n * v(test)'
GTESTN ACCN 0 cur='1u * v(common) - 0.5n * v(test)'
RTESTP ACCP 0 100Meg
RTESTN ACCN 0 100Meg

* blocks, with the wire estimates of the top level
Xbias IREF VBN VGL VCS VCN 0 VDD 0 bias
Xclkgen CLK PH_SAMPLE PH_COMPARE STROBE CLK_SAR VBN VDD 0 clkgen
XthP INP ACCP TRACK VCN VDD 0 th
XthN INN ACCN TRACK VCN VDD 0 th
Xdac VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD 0 dac
Xcomparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
Cw_accp ACCP 0 15f
Cw_accn ACCN 0 15f
Cw_vbn VBN 0 10f
Cw_vgl VGL 0 10f
Cw_vcs VCS 0 10f
Cw_vcn VCN 0 5f
Cw_sample PH_SAMPLE 0 5f
Cw_compare PH_COMPARE 0 5f
Cw_strobe STROBE 0 5f

.save v(VDD) v(CMP) v(test)
+ @m.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[id] @m.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1

* Bisection of the test current over -256 to +256 nA, nine decisions to a 1 nA bracket, once with
* 10 uA nodes and once with 40 uA nodes. Decision k of hold h is strobed at 400 ns + 2 us * h + 200 ns * k
* and read 15 ns later. The threshold is referred to the nodes, as the difference of the held
* track-and-hold currents plus the test current.
let steps = 9
let failed = 0
let holds = 2
let hold = 0
let max_step = 4n
let last_stop = 415n + 2000n * (holds - 1) + 200n * (steps - 1)
stop when time = 415n
tran 0.2n $&last_stop 0 $&max_step
let vhalf = v(vdd)[0] / 2

dowhile hold < holds
  let low = -256
  let high = 256
  let low_node = 0
  let high_node = 0
  let difference = 0
  let step = 0
  dowhile step < steps
    let points = length(time)
    let decided = v(cmp)[points - 1]
    let stopped_ns = time[points - 1] * 1e9
    if abs(decided - vhalf) lt 0.4 * vhalf
      echo "comparator_threshold: CMP at $&decided V is not a logic level at $&stopped_ns ns"
      let failed = 1
    end
    let sink_p = @m.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
    let sink_n = @m.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[id]
    let node_difference = (sink_p[points - 1] - sink_n[points - 1]) * 1e9 + v(test)[points - 1]
    if decided gt vhalf
      let high = difference
      let high_node = node_difference
    else
      let low = difference
      let low_node = node_difference
    end
    echo "hold $&hold decision $&step at $&difference nA test current, $&node_difference nA on the nodes, gives $&decided V"
    let step = step + 1
    if step lt steps
      let difference = (low + high) / 2
    else
      let difference = 0
    end
    alter VTEST dc = $&difference
    let next_stop = 415n + 2000n * hold + 200n * step
    if step eq steps
      let next_stop = 415n + 2000n * (hold + 1)
    end
    if next_stop le last_stop
      stop when time = $&next_stop
      resume
    end
  end

  * A bracket that still touches the range end holds no threshold, so none is printed
  if low le -256
    echo "comparator_threshold: no decision of 0 above -256 nA in hold $&hold"
    let failed = 1
  end
  if high ge 256
    echo "comparator_threshold: no decision of 1 below +256 nA in hold $&hold"
    let failed = 1
  end
  if failed eq 0
    let threshold = (low_node + high_node) / 2
    echo "threshold_na = $&threshold"
  end
  let hold = hold + 1
end

if failed ne 0
  echo "comparator_threshold: search failed"
  quit 1
end
.endc
.end
