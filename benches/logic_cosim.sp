* SAR logic in Icarus
* Bridged with explicit edges. The deck includes pins.sp too.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/inscad_sar.vvp"]
Ain [CLK_SAR RST_N CMP] [d_clk d_rst_n d_cmp] to_logic
Asar [d_clk d_rst_n d_cmp]
+ [d_track d_en_p7 d_en_p6 d_en_p5 d_en_p4 d_en_p3 d_en_p2 d_en_p1
+  d_en_n7 d_en_n6 d_en_n5 d_en_n4 d_en_n3 d_en_n2 d_en_n1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_start] sar_logic
Aout [d_track d_en_p7 d_en_p6 d_en_p5 d_en_p4 d_en_p3 d_en_p2 d_en_p1
+  d_en_n7 d_en_n6 d_en_n5 d_en_n4 d_en_n3 d_en_n2 d_en_n1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_start]
+ [TRACK EN_P7 EN_P6 EN_P5 EN_P4 EN_P3 EN_P2 EN_P1
+  EN_N7 EN_N6 EN_N5 EN_N4 EN_N3 EN_N2 EN_N1
+  DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE START] to_analog
