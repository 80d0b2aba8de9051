* Stack headroom at the lowest node voltage
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp
.include pins.sp
.include logic_cosim.sp

* supply, and reset released in the third cycle
VDD VDD 0 {vdd}
.param reset_release=450n

* Zero difference at a common mode of 30 uA, so each node reaches 40 uA in a compare phase
VSTIMP stim_p 0 30
VSTIMN stim_n 0 30

.save v(xdut.accp) v(xdut.accn) v(xdut.xdac.ap) v(xdut.xdac.an) @m.xdut.xdac.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xthp.x) v(xdut.xthp.d) v(xdut.xthp.e)
+ @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xthp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xthp.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ v(xdut.xdac.tp1) v(xdut.xdac.xsp1.x) @m.xdut.xdac.xsp1.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp2) v(xdut.xdac.xsp2.x) @m.xdut.xdac.xsp2.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp3) v(xdut.xdac.xsp3.x) @m.xdut.xdac.xsp3.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp4) v(xdut.xdac.xsp4.x) @m.xdut.xdac.xsp4.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp5) v(xdut.xdac.xsp5.x) @m.xdut.xdac.xsp5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp6) v(xdut.xdac.xsp6.x) @m.xdut.xdac.xsp6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tp7) v(xdut.xdac.xsp7.x) @m.xdut.xdac.xsp7.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xthn.x) v(xdut.xthn.d) v(xdut.xthn.e)
+ @m.xdut.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xthn.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xthn.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ v(xdut.xdac.tn1) v(xdut.xdac.xsn1.x) @m.xdut.xdac.xsn1.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn2) v(xdut.xdac.xsn2.x) @m.xdut.xdac.xsn2.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn3) v(xdut.xdac.xsn3.x) @m.xdut.xdac.xsn3.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn4) v(xdut.xdac.xsn4.x) @m.xdut.xdac.xsn4.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn5) v(xdut.xdac.xsn5.x) @m.xdut.xdac.xsn5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn6) v(xdut.xdac.xsn6.x) @m.xdut.xdac.xsn6.xmc.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xdac.tn7) v(xdut.xdac.xsn7.x) @m.xdut.xdac.xsn7.xmc.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
tran 2n 4.5u

* find the lowest node voltage of the conversion, and the time at which it falls
meas tran low_p min v(xdut.accp) from=2420n to=4420n
meas tran at_p min_at v(xdut.accp) from=2420n to=4420n
meas tran low_n min v(xdut.accn) from=2420n to=4420n
meas tran at_n min_at v(xdut.accn) from=2420n to=4420n
let t_low = at_p
let v_low = low_p
if low_n < low_p
  let t_low = at_n
  let v_low = low_n
end
let t_low_ns = t_low*1e9
echo "node_low_v = $&v_low"
echo "node_low_at_ns = $&t_low_ns"

* read every margin at that instant: drain-source voltage less the saturation voltage
let cascode_margin = 10
let memory_margin = 10
let th_cascode_margin = 10

* P side
meas tran node_p find v(xdut.accp) at=$&t_low
meas tran sink_d_p find v(xdut.xdac.ap) at=$&t_low
meas tran sink_sat_p find @m.xdut.xdac.xmsp.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
let sink_margin_p = sink_d_p - sink_sat_p
echo "node_p_v = $&node_p"
echo "sink_p_drain_v = $&sink_d_p"
echo "sink_p_margin_v = $&sink_margin_p"
meas tran term_p1 find v(xdut.xdac.tp1) at=$&t_low
meas tran cas_sat_p1 find @m.xdut.xdac.xsp1.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p1 find v(xdut.xdac.xsp1.x) at=$&t_low
let margin_p1 = drain_p1 - term_p1 - cas_sat_p1
echo "steer p1: terminal $&term_p1 V, cascode margin $&margin_p1 V"
let cascode_margin = min(cascode_margin, margin_p1)
meas tran term_p2 find v(xdut.xdac.tp2) at=$&t_low
meas tran cas_sat_p2 find @m.xdut.xdac.xsp2.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p2 find v(xdut.xdac.xsp2.x) at=$&t_low
let margin_p2 = drain_p2 - term_p2 - cas_sat_p2
echo "steer p2: terminal $&term_p2 V, cascode margin $&margin_p2 V"
let cascode_margin = min(cascode_margin, margin_p2)
meas tran term_p3 find v(xdut.xdac.tp3) at=$&t_low
meas tran cas_sat_p3 find @m.xdut.xdac.xsp3.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p3 find v(xdut.xdac.xsp3.x) at=$&t_low
let margin_p3 = drain_p3 - term_p3 - cas_sat_p3
echo "steer p3: terminal $&term_p3 V, cascode margin $&margin_p3 V"
let cascode_margin = min(cascode_margin, margin_p3)
meas tran term_p4 find v(xdut.xdac.tp4) at=$&t_low
meas tran cas_sat_p4 find @m.xdut.xdac.xsp4.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p4 find v(xdut.xdac.xsp4.x) at=$&t_low
let margin_p4 = drain_p4 - term_p4 - cas_sat_p4
echo "steer p4: terminal $&term_p4 V, cascode margin $&margin_p4 V"
let cascode_margin = min(cascode_margin, margin_p4)
meas tran term_p5 find v(xdut.xdac.tp5) at=$&t_low
meas tran cas_sat_p5 find @m.xdut.xdac.xsp5.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p5 find v(xdut.xdac.xsp5.x) at=$&t_low
let margin_p5 = drain_p5 - term_p5 - cas_sat_p5
echo "steer p5: terminal $&term_p5 V, cascode margin $&margin_p5 V"
let cascode_margin = min(cascode_margin, margin_p5)
meas tran term_p6 find v(xdut.xdac.tp6) at=$&t_low
meas tran cas_sat_p6 find @m.xdut.xdac.xsp6.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p6 find v(xdut.xdac.xsp6.x) at=$&t_low
let margin_p6 = drain_p6 - term_p6 - cas_sat_p6
echo "steer p6: terminal $&term_p6 V, cascode margin $&margin_p6 V"
let cascode_margin = min(cascode_margin, margin_p6)
meas tran term_p7 find v(xdut.xdac.tp7) at=$&t_low
meas tran cas_sat_p7 find @m.xdut.xdac.xsp7.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_p7 find v(xdut.xdac.xsp7.x) at=$&t_low
let margin_p7 = drain_p7 - term_p7 - cas_sat_p7
echo "steer p7: terminal $&term_p7 V, cascode margin $&margin_p7 V"
let cascode_margin = min(cascode_margin, margin_p7)
meas tran th_x_p find v(xdut.xthp.x) at=$&t_low
meas tran th_d_p find v(xdut.xthp.d) at=$&t_low
meas tran th_e_p find v(xdut.xthp.e) at=$&t_low
meas tran mem_sat_p find @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t_low
meas tran cas1_sat_p find @m.xdut.xthp.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran cas2_sat_p find @m.xdut.xthp.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t_low
let memory_margin = min(memory_margin, th_x_p - mem_sat_p)
let th_cascode_margin = min(th_cascode_margin, min(th_d_p - th_x_p - cas1_sat_p, th_e_p - th_d_p - cas2_sat_p))

* N side
meas tran node_n find v(xdut.accn) at=$&t_low
meas tran sink_d_n find v(xdut.xdac.an) at=$&t_low
meas tran sink_sat_n find @m.xdut.xdac.xmsn.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
let sink_margin_n = sink_d_n - sink_sat_n
echo "node_n_v = $&node_n"
echo "sink_n_drain_v = $&sink_d_n"
echo "sink_n_margin_v = $&sink_margin_n"
meas tran term_n1 find v(xdut.xdac.tn1) at=$&t_low
meas tran cas_sat_n1 find @m.xdut.xdac.xsn1.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n1 find v(xdut.xdac.xsn1.x) at=$&t_low
let margin_n1 = drain_n1 - term_n1 - cas_sat_n1
echo "steer n1: terminal $&term_n1 V, cascode margin $&margin_n1 V"
let cascode_margin = min(cascode_margin, margin_n1)
meas tran term_n2 find v(xdut.xdac.tn2) at=$&t_low
meas tran cas_sat_n2 find @m.xdut.xdac.xsn2.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n2 find v(xdut.xdac.xsn2.x) at=$&t_low
let margin_n2 = drain_n2 - term_n2 - cas_sat_n2
echo "steer n2: terminal $&term_n2 V, cascode margin $&margin_n2 V"
let cascode_margin = min(cascode_margin, margin_n2)
meas tran term_n3 find v(xdut.xdac.tn3) at=$&t_low
meas tran cas_sat_n3 find @m.xdut.xdac.xsn3.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n3 find v(xdut.xdac.xsn3.x) at=$&t_low
let margin_n3 = drain_n3 - term_n3 - cas_sat_n3
echo "steer n3: terminal $&term_n3 V, cascode margin $&margin_n3 V"
let cascode_margin = min(cascode_margin, margin_n3)
meas tran term_n4 find v(xdut.xdac.tn4) at=$&t_low
meas tran cas_sat_n4 find @m.xdut.xdac.xsn4.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n4 find v(xdut.xdac.xsn4.x) at=$&t_low
let margin_n4 = drain_n4 - term_n4 - cas_sat_n4
echo "steer n4: terminal $&term_n4 V, cascode margin $&margin_n4 V"
let cascode_margin = min(cascode_margin, margin_n4)
meas tran term_n5 find v(xdut.xdac.tn5) at=$&t_low
meas tran cas_sat_n5 find @m.xdut.xdac.xsn5.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n5 find v(xdut.xdac.xsn5.x) at=$&t_low
let margin_n5 = drain_n5 - term_n5 - cas_sat_n5
echo "steer n5: terminal $&term_n5 V, cascode margin $&margin_n5 V"
let cascode_margin = min(cascode_margin, margin_n5)
meas tran term_n6 find v(xdut.xdac.tn6) at=$&t_low
meas tran cas_sat_n6 find @m.xdut.xdac.xsn6.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n6 find v(xdut.xdac.xsn6.x) at=$&t_low
let margin_n6 = drain_n6 - term_n6 - cas_sat_n6
echo "steer n6: terminal $&term_n6 V, cascode margin $&margin_n6 V"
let cascode_margin = min(cascode_margin, margin_n6)
meas tran term_n7 find v(xdut.xdac.tn7) at=$&t_low
meas tran cas_sat_n7 find @m.xdut.xdac.xsn7.xmc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran drain_n7 find v(xdut.xdac.xsn7.x) at=$&t_low
let margin_n7 = drain_n7 - term_n7 - cas_sat_n7
echo "steer n7: terminal $&term_n7 V, cascode margin $&margin_n7 V"
let cascode_margin = min(cascode_margin, margin_n7)
meas tran th_x_n find v(xdut.xthn.x) at=$&t_low
meas tran th_d_n find v(xdut.xthn.d) at=$&t_low
meas tran th_e_n find v(xdut.xthn.e) at=$&t_low
meas tran mem_sat_n find @m.xdut.xthn.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t_low
meas tran cas1_sat_n find @m.xdut.xthn.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_low
meas tran cas2_sat_n find @m.xdut.xthn.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t_low
let memory_margin = min(memory_margin, th_x_n - mem_sat_n)
let th_cascode_margin = min(th_cascode_margin, min(th_d_n - th_x_n - cas1_sat_n, th_e_n - th_d_n - cas2_sat_n))

* report the worst of each kind
echo "steer_cascode_margin_v = $&cascode_margin"
echo "th_memory_margin_v = $&memory_margin"
echo "th_cascode_margin_v = $&th_cascode_margin"
.endc
.end
