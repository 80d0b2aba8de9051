* Converter at five code centres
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

* Codes 3, 65, 128, 190 and 252 at their centres, common mode 20 uA. Each new input is applied in
* the RESET cycle before the conversion that samples it.
VSTIMP stim_p 0 PWL(0 10.2734
+ 2.67u 10.2734 2.68u 15.1172 4.67u 15.1172 4.68u 20.0391
+ 6.67u 20.0391 6.68u 24.8828 8.67u 24.8828 8.68u 29.7266)
VSTIMN stim_n 0 PWL(0 29.7266
+ 2.67u 29.7266 2.68u 24.8828 4.67u 24.8828 4.68u 19.9609
+ 6.67u 19.9609 6.68u 15.1172 8.67u 15.1172 8.68u 10.2734)

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n)
.save v(xdut.accp) v(xdut.accn) v(xdut.xdac.ap) @m.xdut.xdac.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xthp.x) v(xdut.xthp.d) v(xdut.xthp.e)
+ @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xthp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xthp.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.tp1)
+ @m.xdut.xdac.xlp.xml1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp1.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.tp2)
+ @m.xdut.xdac.xlp.xml2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp2.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n2) v(xdut.xdac.tp3)
+ @m.xdut.xdac.xlp.xml3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp3.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n3) v(xdut.xdac.tp4)
+ @m.xdut.xdac.xlp.xml4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp4.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n4) v(xdut.xdac.tp5)
+ @m.xdut.xdac.xlp.xml5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp5.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n5) v(xdut.xdac.tp6)
+ @m.xdut.xdac.xlp.xml6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp6.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n6) v(xdut.xdac.tp7)
+ @m.xdut.xdac.xlp.xml7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdac.xsp7.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xdac.xlp.n7)

.control
set num_threads=1
tran 2n 11.1u
rusage trantime tranpoints

* Stack operating point, read at the slow corner for the headroom: ACCP holds legs 1 to 6 late in the
* sample phase of ADD7 in the first conversion (code 3). Each margin is the drain-source voltage less the
* saturation voltage.
meas tran node_p find v(xdut.accp) at=2.49u
meas tran node_n find v(xdut.accn) at=2.49u
meas tran sink_d find v(xdut.xdac.ap) at=2.49u
meas tran sink_sat find @m.xdut.xdac.xmsp.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran th_x find v(xdut.xthp.x) at=2.49u
meas tran th_d find v(xdut.xthp.d) at=2.49u
meas tran th_e find v(xdut.xthp.e) at=2.49u
meas tran th_mem_sat find @m.xdut.xthp.xmmem.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
meas tran th_cas_sat find @m.xdut.xthp.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran th_cas2_sat find @m.xdut.xthp.xmcas2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = 10
let cascode_margin = 10
meas tran t1 find v(xdut.xdac.tp1) at=2.49u
meas tran b1 find v(xdut.xdac.ap) at=2.49u
meas tran leg1_sat find @m.xdut.xdac.xlp.xml1.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas1_sat find @m.xdut.xdac.xsp1.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t1 - b1 - leg1_sat)
let cascode_margin = min(cascode_margin, node_p - t1 - cas1_sat)
meas tran t2 find v(xdut.xdac.tp2) at=2.49u
meas tran b2 find v(xdut.xdac.xlp.n2) at=2.49u
meas tran leg2_sat find @m.xdut.xdac.xlp.xml2.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas2_sat find @m.xdut.xdac.xsp2.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t2 - b2 - leg2_sat)
let cascode_margin = min(cascode_margin, node_p - t2 - cas2_sat)
meas tran t3 find v(xdut.xdac.tp3) at=2.49u
meas tran b3 find v(xdut.xdac.xlp.n3) at=2.49u
meas tran leg3_sat find @m.xdut.xdac.xlp.xml3.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas3_sat find @m.xdut.xdac.xsp3.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t3 - b3 - leg3_sat)
let cascode_margin = min(cascode_margin, node_p - t3 - cas3_sat)
meas tran t4 find v(xdut.xdac.tp4) at=2.49u
meas tran b4 find v(xdut.xdac.xlp.n4) at=2.49u
meas tran leg4_sat find @m.xdut.xdac.xlp.xml4.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas4_sat find @m.xdut.xdac.xsp4.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t4 - b4 - leg4_sat)
let cascode_margin = min(cascode_margin, node_p - t4 - cas4_sat)
meas tran t5 find v(xdut.xdac.tp5) at=2.49u
meas tran b5 find v(xdut.xdac.xlp.n5) at=2.49u
meas tran leg5_sat find @m.xdut.xdac.xlp.xml5.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas5_sat find @m.xdut.xdac.xsp5.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t5 - b5 - leg5_sat)
let cascode_margin = min(cascode_margin, node_p - t5 - cas5_sat)
meas tran t6 find v(xdut.xdac.tp6) at=2.49u
meas tran b6 find v(xdut.xdac.xlp.n6) at=2.49u
meas tran leg6_sat find @m.xdut.xdac.xlp.xml6.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas6_sat find @m.xdut.xdac.xsp6.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t6 - b6 - leg6_sat)
let cascode_margin = min(cascode_margin, node_p - t6 - cas6_sat)
meas tran t7 find v(xdut.xdac.tp7) at=2.49u
meas tran b7 find v(xdut.xdac.xlp.n7) at=2.49u
meas tran leg7_sat find @m.xdut.xdac.xlp.xml7.msky130_fd_pr__nfet_01v8[vdsat] at=2.49u
meas tran cas7_sat find @m.xdut.xdac.xsp7.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=2.49u
let leg_margin = min(leg_margin, t7 - b7 - leg7_sat)
let sink_margin = sink_d - sink_sat
let th_memory_margin = th_x - th_mem_sat
let th_cascode_margin = min(th_d - th_x - th_cas_sat, th_e - th_d - th_cas2_sat)
echo "stack_node_p_v = $&node_p"
echo "stack_node_n_v = $&node_n"
echo "stack_sink_drain_v = $&sink_d"
echo "stack_sink_margin_v = $&sink_margin"
echo "stack_leg_margin_v = $&leg_margin"
echo "stack_steer_cascode_margin_v = $&cascode_margin"
echo "stack_th_memory_margin_v = $&th_memory_margin"
echo "stack_th_cascode_margin_v = $&th_cascode_margin"

* Codes for the error
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
