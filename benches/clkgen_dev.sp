* Clock generator timing
.include ../circuits/clkgen.sp
.include ../circuits/comparator.sp

* supplies, the clock generator on its own source for its current
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}

* 5 MHz clock, 1 ns edges through 100 Ohm
VCLK CLKS 0 PULSE(0 {vdd} 20n 1n 1n 99n 200n)
RCLK CLKS CLK 100

* stand-in for the reference sink gate: diode nfet fed by 20 uA, W=L=20 because
* the kit has no model bin for W=55 L=55 (same W/L, so the same VBN)
IVBN VDD VBN 20u
XMVBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

XCG CLK PH_SAMPLE PH_COMPARE STROBE CLK_SAR VBN VDDC 0 clkgen
* the comparator loads the phases, its nodes held by 20 uA stand-ins with 30 fF
XCMP ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD 0 comparator
IP ACCP 0 20u
CP ACCP 0 30f
IN ACCN 0 20u
CN ACCN 0 30f
* CLK_SAR goes to the logic bridge, wire estimate only
CSAR CLK_SAR 0 20f

.control
set num_threads=1
save v(VDD) v(CLK) v(PH_SAMPLE) v(PH_COMPARE) v(STROBE) v(CLK_SAR) i(VDDC)
tran 20p 620n
let vh = v(VDD)[0]/2
meas tran t_clkr WHEN v(CLK)=$&vh RISE=3
meas tran t_clkf WHEN v(CLK)=$&vh FALL=3
meas tran t_str WHEN v(STROBE)=$&vh RISE=3
meas tran t_sr WHEN v(PH_SAMPLE)=$&vh RISE=3
meas tran t_sf WHEN v(PH_SAMPLE)=$&vh FALL=3
meas tran t_cr WHEN v(PH_COMPARE)=$&vh RISE=3
meas tran t_cf WHEN v(PH_COMPARE)=$&vh FALL=3
meas tran t_sar WHEN v(CLK_SAR)=$&vh RISE=3
meas tran t_sarf WHEN v(CLK_SAR)=$&vh FALL=3
meas tran iavg AVG i(VDDC) FROM=420n TO=620n
let strobe_delay_ns = (t_str - t_clkr)*1e9
let sample_start_ns = (t_sr - t_clkr)*1e9
let sample_end_ns = (t_sf - t_clkf)*1e9
let nonoverlap_ns = (t_cr - t_sf)*1e9
let compare_end_ns = (t_cf - t_clkr)*1e9
let clk_sar_delay_ns = (t_sar - t_clkr)*1e9
let clk_sar_fall_ns = (t_sarf - t_clkf)*1e9
let idd_ua = -iavg*1e6
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "sample_start_ns = $&sample_start_ns"
echo "sample_end_ns = $&sample_end_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "compare_end_ns = $&compare_end_ns"
echo "clk_sar_delay_ns = $&clk_sar_delay_ns"
echo "clk_sar_fall_ns = $&clk_sar_fall_ns"
echo "clkgen_idd_ua = $&idd_ua"
.endc
.end
