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
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DONE START VDD 0 inscad_sar_cells

* bias supply, through VBIAS once the copy below wires the bias's VDD pin to VDD_BIAS
VBIAS VDD VDD_BIAS 0

.save i(VDD) i(VBIAS) v(DONE)

.control
set num_threads=1

* feed the bias from VBIAS in a copy of this run, because its supply pin is wired inside the top level
* ngspice keeps double quotes, halves backslashes and takes any redirection itself, so sed writes the file
shell sed -n -e "/^\\.control/,/^\\.endc/d" -e "s/^\\.subckt inscad .*/& VDD_BIAS/I" -e "s/^Xbias \\(.*\\) VDD VSS bias$/Xbias \\1 VDD_BIAS VSS bias/I" -e "s/^\\(Xdut .*\\) inscad$/\\1 VDD_BIAS inscad/I" -e "w supply_bias.sp" run.sp
source supply_bias.sp
tran 2n 6.5u

* Average over the second conversion, which starts with its TRACK cycle at 4420 ns, so that the bias and
* the comparator memories have run through one whole conversion first
meas tran idd_average avg i(VDD) from=4420n to=6420n
let idd_ua = -idd_average * 1e6
echo "idd_ua = $&idd_ua"

* bias share over the same window
* VBIAS carries nothing if the copy missed the bias's pin, so the figure is left out below 1 uA.
meas tran bias_average avg i(VBIAS) from=4420n to=6420n
let bias_ua = bias_average * 1e6
if bias_ua > 1
  echo "bias_ua = $&bias_ua"
else
  echo "supply: VBIAS carries $&bias_ua uA, so the bias is not fed through it"
end
.endc
.end
