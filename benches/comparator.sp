* Comparator decisions through the track-and-holds and the dac
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp
.include pins.sp

* supply; the reset pin that pins.sp drives is not used here, because the logic is a stand-in
VDD VDD 0 {vdd}
.param reset_release=450n

* Hold the bias start-up drive off, because the run begins at the bias's operating point
VSTART START 0 0

.param icm=10u
* Node current icm: the held input alone at 10 uA, or 30 uA held plus leg 1 at 40 uA
.param held={min(icm, 30u) * 1e6}
.param leg={icm > 30u ? 1 : 0}

* Held inputs: +40 nA on P in the first conversion, on N in the second
VSTIMP stim_p 0 PWL(0 {held + 0.04} 1.05u {held + 0.04} 1.06u {held})
VSTIMN stim_n 0 PWL(0 {held} 1.05u {held} 1.06u {held + 0.04})

* Logic stand-in: TRACK and the enables as the SAR would drive them, 1 ns edges through 100 Ohm.
* Windows in cycles 2 to 4 and 6 to 8: -9.96 uA, +40 nA, -19.8 uA, then +9.96 uA, -40 nA, +19.8 uA.
VTRACK TRACK_SOURCE 0 PWL(0 {vdd} 420n {vdd} 421n 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
RTRACK TRACK_SOURCE TRACK 100
VENP1 ENP1_SOURCE 0 PWL(0 {vdd} 420n {vdd} 421n 0 620n 0 621n {leg * vdd} 820n {leg * vdd} 821n 0
+ 1020n 0 1021n {vdd} 1420n {vdd} 1421n {leg * vdd} 1620n {leg * vdd} 1621n {vdd})
RENP1 ENP1_SOURCE EN_P1 100
VENN1 ENN1_SOURCE 0 PWL(0 {vdd} 620n {vdd} 621n {leg * vdd} 820n {leg * vdd} 821n {vdd}
+ 1020n {vdd} 1220n {vdd} 1221n 0 1420n 0 1421n {leg * vdd} 1620n {leg * vdd} 1621n 0)
RENN1 ENN1_SOURCE EN_N1 100
VENPR ENPR_SOURCE 0 PWL(0 0 1620n 0 1621n {vdd})
RENP2 ENPR_SOURCE EN_P2 100
RENP3 ENPR_SOURCE EN_P3 100
RENP4 ENPR_SOURCE EN_P4 100
RENP5 ENPR_SOURCE EN_P5 100
RENP6 ENPR_SOURCE EN_P6 100
RENP7 ENPR_SOURCE EN_P7 100
VENNR ENNR_SOURCE 0 PWL(0 0 820n 0 821n {vdd} 1020n {vdd} 1021n 0)
RENN2 ENNR_SOURCE EN_N2 100
RENN3 ENNR_SOURCE EN_N3 100
RENN4 ENNR_SOURCE EN_N4 100
RENN5 ENNR_SOURCE EN_N5 100
RENN6 ENNR_SOURCE EN_N6 100
RENN7 ENNR_SOURCE EN_N7 100

* Expected decisions: which windows are judged, the bit, and which are timed
VCHECKED checked 0 PWL(0 0 400n 0 401n {vdd} 1000n {vdd} 1001n 0 1200n 0 1201n {vdd})
VEXPECT expect 0 PWL(0 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0
+ 1600n 0 1601n {vdd})
VTIMED timed 0 PWL(0 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0)

.save v(xdut.ph_compare) v(xdut.xcomparator.gap) v(xdut.xcomparator.gan) v(CMP) v(checked) v(expect)
+ v(timed) v(xdut.accp) v(xdut.accn) v(xdut.strobe) v(xdut.xcomparator.la) v(xdut.xcomparator.lb)

.control
set num_threads=1
* Points every 0.2 ns and a 1 ns step limit: the resolve times move by under 0.2 ns against a 0.2 ns
* limit, in about a seventh of the time.
tran 0.2n 1.83u 0 1n

* Node excursion from the trip point at -19.8 uA and +19.8 uA
meas tran accp_trip_minus find v(xdut.accp) at=903n
meas tran accp_low_minus min v(xdut.accp) from=903n to=998n
meas tran accp_high_minus max v(xdut.accp) from=903n to=998n
meas tran accn_trip_minus find v(xdut.accn) at=903n
meas tran accn_low_minus min v(xdut.accn) from=903n to=998n
meas tran accn_high_minus max v(xdut.accn) from=903n to=998n
meas tran accp_trip_plus find v(xdut.accp) at=1703n
meas tran accp_low_plus min v(xdut.accp) from=1703n to=1798n
meas tran accp_high_plus max v(xdut.accp) from=1703n to=1798n
meas tran accn_trip_plus find v(xdut.accn) at=1703n
meas tran accn_low_plus min v(xdut.accn) from=1703n to=1798n
meas tran accn_high_plus max v(xdut.accn) from=1703n to=1798n
let excursion_minus_mv = 1000 * max(max(accp_high_minus - accp_trip_minus, accp_trip_minus - accp_low_minus), max(accn_high_minus - accn_trip_minus, accn_trip_minus - accn_low_minus))
let excursion_plus_mv = 1000 * max(max(accp_high_plus - accp_trip_plus, accp_trip_plus - accp_low_plus), max(accn_high_plus - accn_trip_plus, accn_trip_plus - accn_low_plus))
echo "node_excursion_minus20_mv = $&excursion_minus_mv"
echo "node_excursion_plus20_mv = $&excursion_plus_mv"

* Latch inputs, latch outputs and phases for the resolve time and the latch margin
linearize
let compare = v(xdut.ph_compare)
let latch_p = v(xdut.xcomparator.gap)
let latch_n = v(xdut.xcomparator.gan)
let strobe = v(xdut.strobe)
let latch_a = v(xdut.xcomparator.la)
let latch_b = v(xdut.xcomparator.lb)
set wr_singlescale
set wr_vecnames
wrdata resolve.txt compare latch_p latch_n v(cmp) v(checked) v(expect) v(timed) strobe latch_a latch_b
.endc
.end
