* DAC leg currents at DC
.include ../circuits/bias.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp

* node current at which the comparator sets the accumulator level: a leg 1 decision at mid-scale with
* 20 uA of common mode
.param icm=30u

* tight tolerances, because each leg is read as the difference of two node currents and leg 7 is 156 nA
* More DC iterations, because the bias loop takes many Newton steps from the initial guess: in the 124 runs
* of the four corners with 30 samples each, the first op took 36 to 436 iterations, and fast sample 15 took
* 527, which failed under 500 and needed gmin stepping. The limit leaves twice the largest count.
.option reltol=1e-6 abstol=1e-15 itl1=1000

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

* steering enables, every leg to the dump
VEN_P1 EDRV_P1 0 0
RSRC_P1 EDRV_P1 EN_P1 100
VEN_P2 EDRV_P2 0 0
RSRC_P2 EDRV_P2 EN_P2 100
VEN_P3 EDRV_P3 0 0
RSRC_P3 EDRV_P3 EN_P3 100
VEN_P4 EDRV_P4 0 0
RSRC_P4 EDRV_P4 EN_P4 100
VEN_P5 EDRV_P5 0 0
RSRC_P5 EDRV_P5 EN_P5 100
VEN_P6 EDRV_P6 0 0
RSRC_P6 EDRV_P6 EN_P6 100
VEN_P7 EDRV_P7 0 0
RSRC_P7 EDRV_P7 EN_P7 100
VEN_N1 EDRV_N1 0 0
RSRC_N1 EDRV_N1 EN_N1 100
VEN_N2 EDRV_N2 0 0
RSRC_N2 EDRV_N2 EN_N2 100
VEN_N3 EDRV_N3 0 0
RSRC_N3 EDRV_N3 EN_N3 100
VEN_N4 EDRV_N4 0 0
RSRC_N4 EDRV_N4 EN_N4 100
VEN_N5 EDRV_N5 0 0
RSRC_N5 EDRV_N5 EN_N5 100
VEN_N6 EDRV_N6 0 0
RSRC_N6 EDRV_N6 EN_N6 100
VEN_N7 EDRV_N7 0 0
RSRC_N7 EDRV_N7 EN_N7 100

* blocks
X1 IREF VBN VGL VCS VCN 0 VDD 0 bias
X2 VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD 0 dac
* VCN load, the track-and-hold cascode gates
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

* measure node leakage with every leg dumped
op
let high = v(VDD)
set high = $&high
let base_p = -i(VACCP)
let base_n = -i(VACCN)
set base_p = $&base_p
set base_n = $&base_n
let va = v(x2.AP)
echo "a_p_v = $&va"
let va = v(x2.AN)
echo "a_n_v = $&va"
let vv = v(VGL)
echo "vgl_v = $&vv"
let vv = v(VCS)
echo "vcs_v = $&vv"
let vv = v(VBN)
echo "vbn_v = $&vv"
let m = (v(x1.D0) - v(x2.AP)) * 1000
echo "replica_a_offset_mv = $&m"

* Steer one leg of each ladder to its node at a time. An op that fails leaves the last plot current,
* so a leg whose enables are not high in it is spoiled, which voids the run.
* steer leg 1 of both ladders to their nodes
alter VEN_P1 dc = $high
alter VEN_N1 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p1 = $&current
let current = -i(VACCN) - $base_n
set leg_n1 = $&current
if v(EN_P1) * v(EN_N1) < 0.5 * $high * $high
  set leg_p1 = no_operating_point
end
let vt = v(x2.TP1)
echo "t1_p_v = $&vt"
alter VEN_P1 dc = 0
alter VEN_N1 dc = 0

* steer leg 2 of both ladders to their nodes
alter VEN_P2 dc = $high
alter VEN_N2 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p2 = $&current
let current = -i(VACCN) - $base_n
set leg_n2 = $&current
if v(EN_P2) * v(EN_N2) < 0.5 * $high * $high
  set leg_p2 = no_operating_point
end
let vt = v(x2.TP2)
echo "t2_p_v = $&vt"
alter VEN_P2 dc = 0
alter VEN_N2 dc = 0

* steer leg 3 of both ladders to their nodes
alter VEN_P3 dc = $high
alter VEN_N3 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p3 = $&current
let current = -i(VACCN) - $base_n
set leg_n3 = $&current
if v(EN_P3) * v(EN_N3) < 0.5 * $high * $high
  set leg_p3 = no_operating_point
end
let vt = v(x2.TP3)
echo "t3_p_v = $&vt"
alter VEN_P3 dc = 0
alter VEN_N3 dc = 0

* steer leg 4 of both ladders to their nodes
alter VEN_P4 dc = $high
alter VEN_N4 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p4 = $&current
let current = -i(VACCN) - $base_n
set leg_n4 = $&current
if v(EN_P4) * v(EN_N4) < 0.5 * $high * $high
  set leg_p4 = no_operating_point
end
let vt = v(x2.TP4)
echo "t4_p_v = $&vt"
alter VEN_P4 dc = 0
alter VEN_N4 dc = 0

* steer leg 5 of both ladders to their nodes
alter VEN_P5 dc = $high
alter VEN_N5 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p5 = $&current
let current = -i(VACCN) - $base_n
set leg_n5 = $&current
if v(EN_P5) * v(EN_N5) < 0.5 * $high * $high
  set leg_p5 = no_operating_point
end
let vt = v(x2.TP5)
echo "t5_p_v = $&vt"
alter VEN_P5 dc = 0
alter VEN_N5 dc = 0

* steer leg 6 of both ladders to their nodes
alter VEN_P6 dc = $high
alter VEN_N6 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p6 = $&current
let current = -i(VACCN) - $base_n
set leg_n6 = $&current
if v(EN_P6) * v(EN_N6) < 0.5 * $high * $high
  set leg_p6 = no_operating_point
end
let vt = v(x2.TP6)
echo "t6_p_v = $&vt"
alter VEN_P6 dc = 0
alter VEN_N6 dc = 0

* steer leg 7 of both ladders to their nodes
alter VEN_P7 dc = $high
alter VEN_N7 dc = $high
op
let current = -i(VACCP) - $base_p
set leg_p7 = $&current
let current = -i(VACCN) - $base_n
set leg_n7 = $&current
if v(EN_P7) * v(EN_N7) < 0.5 * $high * $high
  set leg_p7 = no_operating_point
end
let vt = v(x2.TP7)
echo "t7_p_v = $&vt"
alter VEN_P7 dc = 0
alter VEN_N7 dc = 0

* collect the legs
let leg = vector(7) + 1
let leg_p = 0 * leg
let leg_n = 0 * leg
let leg_p[0] = $leg_p1
let leg_n[0] = $leg_n1
let leg_p[1] = $leg_p2
let leg_n[1] = $leg_n2
let leg_p[2] = $leg_p3
let leg_n[2] = $leg_n3
let leg_p[3] = $leg_p4
let leg_n[3] = $leg_n4
let leg_p[4] = $leg_p5
let leg_n[4] = $leg_n5
let leg_p[5] = $leg_p6
let leg_n[5] = $leg_n6
let leg_p[6] = $leg_p7
let leg_n[6] = $leg_n7

* report the legs in nA
let na = leg_p[0] * 1e9
echo "leg1_p_na = $&na"
let na = leg_n[0] * 1e9
echo "leg1_n_na = $&na"
let na = leg_p[1] * 1e9
echo "leg2_p_na = $&na"
let na = leg_n[1] * 1e9
echo "leg2_n_na = $&na"
let na = leg_p[2] * 1e9
echo "leg3_p_na = $&na"
let na = leg_n[2] * 1e9
echo "leg3_n_na = $&na"
let na = leg_p[3] * 1e9
echo "leg4_p_na = $&na"
let na = leg_n[3] * 1e9
echo "leg4_n_na = $&na"
let na = leg_p[4] * 1e9
echo "leg5_p_na = $&na"
let na = leg_n[4] * 1e9
echo "leg5_n_na = $&na"
let na = leg_p[5] * 1e9
echo "leg6_p_na = $&na"
let na = leg_n[5] * 1e9
echo "leg6_n_na = $&na"
let na = leg_p[6] * 1e9
echo "leg7_p_na = $&na"
let na = leg_n[6] * 1e9
echo "leg7_n_na = $&na"
let fs = mean(leg_p) * 7e9
echo "fs_p_na = $&fs"
let fs = mean(leg_n) * 7e9
echo "fs_n_na = $&fs"
let msb = leg_p[0] * 1e9 - 10000
echo "msb_err_p_na = $&msb"
let msb = leg_n[0] * 1e9 - 10000
echo "msb_err_n_na = $&msb"

* write the legs for the linearity script and the model
setscale leg_p leg
setscale leg_n leg
set wr_singlescale
set wr_vecnames
wrdata legs.txt leg_p leg_n
.endc
.end
