* Supply current over one conversion
.include ../circuits/bias.sp
.include ../circuits/clkgen.sp
.include ../circuits/th.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/comparator.sp
.include ../circuits/dac.sp
.include ../circuits/inscad.sp
.include pins.sp
.include ../build/synth/inscad_sar_cells.sp

* supply, and reset released in the third cycle
VDD VDD 0 {vdd}
.param reset_release=450n

* both inputs at 30 uA
VSTIMP stim_p 0 30
VSTIMN stim_n 0 30

* SAR logic as kit standard cells, synthesized from the same RTL
Xsar CLK_SAR RST_N CMP TRACK EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DONE VDD 0 inscad_sar_cells

.save i(VDD) v(DONE)

.control
set num_threads=1
tran 2n 4.9u

* Average over the second conversion, which starts with its TRACK cycle at 2820 ns, so that the bias and
* the comparator memories have run through one whole conversion first
meas tran idd_average avg i(VDD) from=2820n to=4820n
let idd_ua = -idd_average * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
