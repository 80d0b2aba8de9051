* DAC leg currents and steering
.include ../circuits/bias.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp

* node current at which the comparator sets the accumulator level
.param icm=30u

* tight tolerances and gear integration, because the settling figure resolves 10 nA out of 20 uA and
* trapezoidal integration rings in the current of a voltage source driving a capacitive node
.option reltol=1e-5 abstol=1e-14 method=gear

* supply
VDD VDD 0 {vdd}

* reference pin, fed like the chip pin
IREF 0 IREF 20u
RREF IREF 0 100Meg
CREF IREF 0 1p

* accumulator nodes, held at the comparator's level once it is known
VACCP ACCP 0 1
VACCN ACCN 0 1

* comparator in its learning state on nodes of its own, which sets the level that the accumulator
* nodes take in the converter at this corner
VPS PH_SAMPLE 0 {vdd}
VPC PH_COMPARE 0 0
VST STROBE 0 0
XCMP HOLDP HOLDN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
CCMP CMP 0 10f
IHOLDP HOLDP 0 {icm}
IHOLDN HOLDN 0 {icm}
* In the learning state both followers of each node are disabled, so their drains FPP, FNP, FPN and FNN lie
* between two off devices, held by femtoamps of leakage at the slow corner. Without a DC path the first
* operating point failed gmin and source stepping in some of dac_dnl's mismatch samples (slow 18, 28 and 30)
* and was found only by ngspice's transient fallback. Each drain gets a 10 GOhm tie to the rail that its own
* enable switch would connect, a DC path that makes the operating point unique: at slow the tie holds the
* drain near that rail, at the warmer corners the follower's leakage still holds it near the node. A tie
* carries at most 0.19 nA through its follower into the learning node, which moved the level by 0.5 to 0.7
* uV at tt, fast and fs_hot and by nanovolts at slow. The names are those of circuits/comparator.sp, and the
* deck checks after the first op that each tie reaches a comparator node.
RTIE_FPP xcmp.FPP 0 1e10
RTIE_FNP xcmp.FNP VDD 1e10
RTIE_FPN xcmp.FPN 0 1e10
RTIE_FNN xcmp.FNN VDD 1e10

* steering enables, stand-ins for the logic bridge outputs: all legs on, all off at 50 ns, then one leg after the other
VEN_P1 EDRV_P1 0 PWL(0 {vdd} 50n {vdd} 51n 0 800n 0 801n {vdd})
RSRC_P1 EDRV_P1 EN_P1 100
VEN_P2 EDRV_P2 0 PWL(0 {vdd} 50n {vdd} 51n 0 1050n 0 1051n {vdd})
RSRC_P2 EDRV_P2 EN_P2 100
VEN_P3 EDRV_P3 0 PWL(0 {vdd} 50n {vdd} 51n 0 1300n 0 1301n {vdd})
RSRC_P3 EDRV_P3 EN_P3 100
VEN_P4 EDRV_P4 0 PWL(0 {vdd} 50n {vdd} 51n 0 1550n 0 1551n {vdd})
RSRC_P4 EDRV_P4 EN_P4 100
VEN_P5 EDRV_P5 0 PWL(0 {vdd} 50n {vdd} 51n 0 1800n 0 1801n {vdd})
RSRC_P5 EDRV_P5 EN_P5 100
VEN_P6 EDRV_P6 0 PWL(0 {vdd} 50n {vdd} 51n 0 2050n 0 2051n {vdd})
RSRC_P6 EDRV_P6 EN_P6 100
VEN_P7 EDRV_P7 0 PWL(0 {vdd} 50n {vdd} 51n 0 2300n 0 2301n {vdd})
RSRC_P7 EDRV_P7 EN_P7 100
VEN_N1 EDRV_N1 0 PWL(0 {vdd} 50n {vdd} 51n 0 800n 0 801n {vdd})
RSRC_N1 EDRV_N1 EN_N1 100
VEN_N2 EDRV_N2 0 PWL(0 {vdd} 50n {vdd} 51n 0 1050n 0 1051n {vdd})
RSRC_N2 EDRV_N2 EN_N2 100
VEN_N3 EDRV_N3 0 PWL(0 {vdd} 50n {vdd} 51n 0 1300n 0 1301n {vdd})
RSRC_N3 EDRV_N3 EN_N3 100
VEN_N4 EDRV_N4 0 PWL(0 {vdd} 50n {vdd} 51n 0 1550n 0 1551n {vdd})
RSRC_N4 EDRV_N4 EN_N4 100
VEN_N5 EDRV_N5 0 PWL(0 {vdd} 50n {vdd} 51n 0 1800n 0 1801n {vdd})
RSRC_N5 EDRV_N5 EN_N5 100
VEN_N6 EDRV_N6 0 PWL(0 {vdd} 50n {vdd} 51n 0 2050n 0 2051n {vdd})
RSRC_N6 EDRV_N6 EN_N6 100
VEN_N7 EDRV_N7 0 PWL(0 {vdd} 50n {vdd} 51n 0 2300n 0 2301n {vdd})
RSRC_N7 EDRV_N7 EN_N7 100

* blocks
X1 IREF VBN VGL VCS VCN 0 VDD 0 bias
X2 VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD 0 dac
* VCN load, the track-and-hold cascode gates, estimated at 50 fF
CVCN VCN 0 50f

.control
set num_threads=1

* take the accumulator level from the comparator
op
let level = v(HOLDP)
set level = $&level
* A tie on a name that the comparator lacks makes a node of its own, which sits exactly on its rail; a
* follower drain is lifted off the rail by its follower's leakage. Such a run is voided.
if v(xcmp.FPP) < 1u
  set level = tie_fpp_not_on_the_comparator
end
if v(xcmp.FPN) < 1u
  set level = tie_fpn_not_on_the_comparator
end
if v(VDD) - v(xcmp.FNP) < 1u
  set level = tie_fnp_not_on_the_comparator
end
if v(VDD) - v(xcmp.FNN) < 1u
  set level = tie_fnn_not_on_the_comparator
end
let check = $level
echo "acc_v = $level"
alter VACCP dc = $level
alter VACCN dc = $level

* report operating point with every leg on its node
op
let va = v(x2.AP)
let m = v(x2.AP) - @m.x2.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_a_p_v = $&va"
echo "op_a_p_margin_v = $&m"
let vt = v(x2.TP1)
let m = v(x2.TP1) - v(x2.AP) - @m.x2.xlp.xml1.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp1.X) - v(x2.TP1) - @m.x2.xsp1.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t1_p_v = $&vt"
echo "op_t1_p_margin_v = $&m"
echo "op_cas1_p_margin_v = $&mc"
let vt = v(x2.TP2)
let m = v(x2.TP2) - v(x2.xlp.N2) - @m.x2.xlp.xml2.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp2.X) - v(x2.TP2) - @m.x2.xsp2.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t2_p_v = $&vt"
echo "op_t2_p_margin_v = $&m"
echo "op_cas2_p_margin_v = $&mc"
let vt = v(x2.TP3)
let m = v(x2.TP3) - v(x2.xlp.N3) - @m.x2.xlp.xml3.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp3.X) - v(x2.TP3) - @m.x2.xsp3.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t3_p_v = $&vt"
echo "op_t3_p_margin_v = $&m"
echo "op_cas3_p_margin_v = $&mc"
let vt = v(x2.TP4)
let m = v(x2.TP4) - v(x2.xlp.N4) - @m.x2.xlp.xml4.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp4.X) - v(x2.TP4) - @m.x2.xsp4.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t4_p_v = $&vt"
echo "op_t4_p_margin_v = $&m"
echo "op_cas4_p_margin_v = $&mc"
let vt = v(x2.TP5)
let m = v(x2.TP5) - v(x2.xlp.N5) - @m.x2.xlp.xml5.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp5.X) - v(x2.TP5) - @m.x2.xsp5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t5_p_v = $&vt"
echo "op_t5_p_margin_v = $&m"
echo "op_cas5_p_margin_v = $&mc"
let vt = v(x2.TP6)
let m = v(x2.TP6) - v(x2.xlp.N6) - @m.x2.xlp.xml6.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp6.X) - v(x2.TP6) - @m.x2.xsp6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t6_p_v = $&vt"
echo "op_t6_p_margin_v = $&m"
echo "op_cas6_p_margin_v = $&mc"
let vt = v(x2.TP7)
let m = v(x2.TP7) - v(x2.xlp.N7) - @m.x2.xlp.xml7.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsp7.X) - v(x2.TP7) - @m.x2.xsp7.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t7_p_v = $&vt"
echo "op_t7_p_margin_v = $&m"
echo "op_cas7_p_margin_v = $&mc"
let va = v(x2.AN)
let m = v(x2.AN) - @m.x2.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_a_n_v = $&va"
echo "op_a_n_margin_v = $&m"
let vt = v(x2.TN1)
let m = v(x2.TN1) - v(x2.AN) - @m.x2.xln.xml1.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn1.X) - v(x2.TN1) - @m.x2.xsn1.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t1_n_v = $&vt"
echo "op_t1_n_margin_v = $&m"
echo "op_cas1_n_margin_v = $&mc"
let vt = v(x2.TN2)
let m = v(x2.TN2) - v(x2.xln.N2) - @m.x2.xln.xml2.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn2.X) - v(x2.TN2) - @m.x2.xsn2.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t2_n_v = $&vt"
echo "op_t2_n_margin_v = $&m"
echo "op_cas2_n_margin_v = $&mc"
let vt = v(x2.TN3)
let m = v(x2.TN3) - v(x2.xln.N3) - @m.x2.xln.xml3.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn3.X) - v(x2.TN3) - @m.x2.xsn3.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t3_n_v = $&vt"
echo "op_t3_n_margin_v = $&m"
echo "op_cas3_n_margin_v = $&mc"
let vt = v(x2.TN4)
let m = v(x2.TN4) - v(x2.xln.N4) - @m.x2.xln.xml4.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn4.X) - v(x2.TN4) - @m.x2.xsn4.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t4_n_v = $&vt"
echo "op_t4_n_margin_v = $&m"
echo "op_cas4_n_margin_v = $&mc"
let vt = v(x2.TN5)
let m = v(x2.TN5) - v(x2.xln.N5) - @m.x2.xln.xml5.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn5.X) - v(x2.TN5) - @m.x2.xsn5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t5_n_v = $&vt"
echo "op_t5_n_margin_v = $&m"
echo "op_cas5_n_margin_v = $&mc"
let vt = v(x2.TN6)
let m = v(x2.TN6) - v(x2.xln.N6) - @m.x2.xln.xml6.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn6.X) - v(x2.TN6) - @m.x2.xsn6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t6_n_v = $&vt"
echo "op_t6_n_margin_v = $&m"
echo "op_cas6_n_margin_v = $&mc"
let vt = v(x2.TN7)
let m = v(x2.TN7) - v(x2.xln.N7) - @m.x2.xln.xml7.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(x2.xsn7.X) - v(x2.TN7) - @m.x2.xsn7.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "op_t7_n_v = $&vt"
echo "op_t7_n_margin_v = $&m"
echo "op_cas7_n_margin_v = $&mc"
let ip = -i(VACCP) * 1e9
let in = -i(VACCN) * 1e9
echo "op_fs_p_na = $&ip"
echo "op_fs_n_na = $&in"
let vv = v(VBN)
echo "vbn_v = $&vv"
let vv = v(VGL)
echo "vgl_v = $&vv"
let vv = v(VCS)
echo "vcs_v = $&vv"
let vv = v(VCN)
echo "vcn_v = $&vv"
let vv = v(IREF)
echo "iref_pin_v = $&vv"
let isnk = @m.x2.xmsp.msky130_fd_pr__nfet_01v8[id] * 1e9
echo "sink_p_na = $&isnk"
let isnk = @m.x2.xmsn.msky130_fd_pr__nfet_01v8[id] * 1e9
echo "sink_n_na = $&isnk"

* step the legs on one at a time
save vaccp#branch vaccn#branch x2.TP1 x2.TN1 x2.TP7 x2.TN7 VCS VGL VDD
tran 0.1n 2550n
let ip = -i(VACCP)
let in = -i(VACCN)
meas tran p_base find ip at=780n
meas tran p_end1 find ip at=1030n
meas tran p_end2 find ip at=1280n
meas tran p_end3 find ip at=1530n
meas tran p_end4 find ip at=1780n
meas tran p_end5 find ip at=2030n
meas tran p_end6 find ip at=2280n
meas tran p_end7 find ip at=2530n
meas tran n_base find in at=780n
meas tran n_end1 find in at=1030n
meas tran n_end2 find in at=1280n
meas tran n_end3 find in at=1530n
meas tran n_end4 find in at=1780n
meas tran n_end5 find in at=2030n
meas tran n_end6 find in at=2280n
meas tran n_end7 find in at=2530n

* leg currents and full scale
let leg = (p_end1 - p_base) * 1e9
echo "leg1_p_na = $&leg"
let leg = (p_end2 - p_end1) * 1e9
echo "leg2_p_na = $&leg"
let leg = (p_end3 - p_end2) * 1e9
echo "leg3_p_na = $&leg"
let leg = (p_end4 - p_end3) * 1e9
echo "leg4_p_na = $&leg"
let leg = (p_end5 - p_end4) * 1e9
echo "leg5_p_na = $&leg"
let leg = (p_end6 - p_end5) * 1e9
echo "leg6_p_na = $&leg"
let leg = (p_end7 - p_end6) * 1e9
echo "leg7_p_na = $&leg"
let fs = (p_end7 - p_base) * 1e9
echo "fs_p_na = $&fs"
let fserr = fs - 20000 * 127 / 128
echo "fs_err_p_na = $&fserr"
let msberr = (p_end1 - p_base) * 1e9 - 10000
echo "msb_err_p_na = $&msberr"
let leg = (n_end1 - n_base) * 1e9
echo "leg1_n_na = $&leg"
let leg = (n_end2 - n_end1) * 1e9
echo "leg2_n_na = $&leg"
let leg = (n_end3 - n_end2) * 1e9
echo "leg3_n_na = $&leg"
let leg = (n_end4 - n_end3) * 1e9
echo "leg4_n_na = $&leg"
let leg = (n_end5 - n_end4) * 1e9
echo "leg5_n_na = $&leg"
let leg = (n_end6 - n_end5) * 1e9
echo "leg6_n_na = $&leg"
let leg = (n_end7 - n_end6) * 1e9
echo "leg7_n_na = $&leg"
let fs = (n_end7 - n_base) * 1e9
echo "fs_n_na = $&fs"
let fserr = fs - 20000 * 127 / 128
echo "fs_err_n_na = $&fserr"
let msberr = (n_end1 - n_base) * 1e9 - 10000
echo "msb_err_n_na = $&msberr"
let pn = (p_end7 - n_end7) * 1e9
echo "fs_p_minus_n_na = $&pn"

* settling after each step, the last time the node current is more than 10 nA from its final value
let err = abs(ip - p_end1)
meas tran p_tl1 when err=10n cross=last from=800n to=1030n
let ts = (p_tl1 - 800e-9) * 1e9
echo "settle1_p_ns = $&ts"
let err = abs(ip - p_end2)
meas tran p_tl2 when err=10n cross=last from=1050n to=1280n
let ts = (p_tl2 - 1050e-9) * 1e9
echo "settle2_p_ns = $&ts"
let err = abs(ip - p_end3)
meas tran p_tl3 when err=10n cross=last from=1300n to=1530n
let ts = (p_tl3 - 1300e-9) * 1e9
echo "settle3_p_ns = $&ts"
let err = abs(ip - p_end4)
meas tran p_tl4 when err=10n cross=last from=1550n to=1780n
let ts = (p_tl4 - 1550e-9) * 1e9
echo "settle4_p_ns = $&ts"
let err = abs(ip - p_end5)
meas tran p_tl5 when err=10n cross=last from=1800n to=2030n
let ts = (p_tl5 - 1800e-9) * 1e9
echo "settle5_p_ns = $&ts"
let err = abs(ip - p_end6)
meas tran p_tl6 when err=10n cross=last from=2050n to=2280n
let ts = (p_tl6 - 2050e-9) * 1e9
echo "settle6_p_ns = $&ts"
let err = abs(ip - p_end7)
meas tran p_tl7 when err=10n cross=last from=2300n to=2530n
let ts = (p_tl7 - 2300e-9) * 1e9
echo "settle7_p_ns = $&ts"
let err = abs(in - n_end1)
meas tran n_tl1 when err=10n cross=last from=800n to=1030n
let ts = (n_tl1 - 800e-9) * 1e9
echo "settle1_n_ns = $&ts"
let err = abs(in - n_end2)
meas tran n_tl2 when err=10n cross=last from=1050n to=1280n
let ts = (n_tl2 - 1050e-9) * 1e9
echo "settle2_n_ns = $&ts"
let err = abs(in - n_end3)
meas tran n_tl3 when err=10n cross=last from=1300n to=1530n
let ts = (n_tl3 - 1300e-9) * 1e9
echo "settle3_n_ns = $&ts"
let err = abs(in - n_end4)
meas tran n_tl4 when err=10n cross=last from=1550n to=1780n
let ts = (n_tl4 - 1550e-9) * 1e9
echo "settle4_n_ns = $&ts"
let err = abs(in - n_end5)
meas tran n_tl5 when err=10n cross=last from=1800n to=2030n
let ts = (n_tl5 - 1800e-9) * 1e9
echo "settle5_n_ns = $&ts"
let err = abs(in - n_end6)
meas tran n_tl6 when err=10n cross=last from=2050n to=2280n
let ts = (n_tl6 - 2050e-9) * 1e9
echo "settle6_n_ns = $&ts"
let err = abs(in - n_end7)
meas tran n_tl7 when err=10n cross=last from=2300n to=2530n
let ts = (n_tl7 - 2300e-9) * 1e9
echo "settle7_n_ns = $&ts"

* lowest leg 1 and leg 7 terminal voltages during their own switching
meas tran t1min_p min v(x2.TP1) from=800n to=900n
meas tran t1set_p find v(x2.TP1) at=1030n
let dip = (t1set_p - t1min_p) * 1000
echo "t1_p_dip_mv = $&dip"
meas tran t7min_p min v(x2.TP7) from=2300n to=2400n
meas tran t7set_p find v(x2.TP7) at=2530n
let dip = (t7set_p - t7min_p) * 1000
echo "t7_p_dip_mv = $&dip"
meas tran t1min_n min v(x2.TN1) from=800n to=900n
meas tran t1set_n find v(x2.TN1) at=1030n
let dip = (t1set_n - t1min_n) * 1000
echo "t1_n_dip_mv = $&dip"
meas tran t7min_n min v(x2.TN7) from=2300n to=2400n
meas tran t7set_n find v(x2.TN7) at=2530n
let dip = (t7set_n - t7min_n) * 1000
echo "t7_n_dip_mv = $&dip"
meas tran vcsmin min v(VCS) from=800n to=2500n
meas tran vcsmax max v(VCS) from=800n to=2500n
let vcsdip = (vcsmax - vcsmin) * 1000
echo "vcs_ripple_mv = $&vcsdip"
.endc
.end
