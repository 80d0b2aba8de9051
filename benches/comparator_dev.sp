* Comparator block bench
.include ../circuits/clkgen.sp
.include ../circuits/comparator.sp
.param icm=10u

* supplies, the comparator on its own source for its current
VDD VDD 0 {vdd}
VDDM VDDM 0 {vdd}

* 5 MHz clock, 1 ns edges through 100 Ohm, rising at 10 ns + k*200 ns
VCLK CLKS 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
RCLK CLKS CLK 100

* reference sink gate for the clock generator: a diode nfet fed by 20 uA
IVBN VDD VBN 20u
XMVBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

XCG CLK PH_SAMPLE PH_COMPARE STROBE CLK_SAR VBN VDD 0 clkgen
XCMP ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDDM 0 comparator

* CMP goes to the logic bridge, CLK_SAR to the logic, wire estimates only
CCMP CMP 0 10f
CSAR CLK_SAR 0 20f

* node sinks: ideal current sources with 60 fF, an estimate of the track-and-hold cascode drain,
* seven steering cascodes and the node wire. The currents step 25 ns into each cycle, after
* CLK_SAR. The lower node carries icm and the other icm plus |d|, with d per cycle
*   0: 0  1: 0  2: -10u  3: +40n  4: +10u  5: -40n  6: +10n  7: -10n  8: +5n  9: -5n
*   10: +20u  11: -20u  12: 0
IP ACCP 0 PWL(0 {icm} 635n {icm+0n} 637n {icm+40n} 835n {icm+40n} 837n {icm+10000n} 
+ 1035n {icm+10000n} 1037n {icm+0n} 1235n {icm+0n} 1237n {icm+10n} 1435n {icm+10n} 1437n {icm+0n} 
+ 1635n {icm+0n} 1637n {icm+5n} 1835n {icm+5n} 1837n {icm+0n} 2035n {icm+0n} 2037n {icm+20000n} 
+ 2235n {icm+20000n} 2237n {icm+0n})
IN ACCN 0 PWL(0 {icm} 435n {icm+0n} 437n {icm+10000n} 635n {icm+10000n} 637n {icm+0n} 
+ 1035n {icm+0n} 1037n {icm+40n} 1235n {icm+40n} 1237n {icm+0n} 1435n {icm+0n} 1437n {icm+10n} 
+ 1635n {icm+10n} 1637n {icm+0n} 1835n {icm+0n} 1837n {icm+5n} 2035n {icm+5n} 2037n {icm+0n} 
+ 2235n {icm+0n} 2237n {icm+20000n} 2435n {icm+20000n} 2437n {icm+0n})
CP ACCP 0 60f
CN ACCN 0 60f

* windows whose strobed bit is checked, the expected bit, and the windows that are timed
VCHECKED checked 0 PWL(0 0 410n {0*vdd} 411n {1*vdd} 2410n {1*vdd} 2411n {0*vdd})
VEXPECT expect 0 PWL(0 0 610n {0*vdd} 611n {1*vdd} 1010n {1*vdd} 1011n {0*vdd} 1210n {0*vdd} 1211n {1*vdd} 1410n {1*vdd} 1411n {0*vdd} 1610n {0*vdd} 1611n {1*vdd} 1810n {1*vdd} 1811n {0*vdd} 2010n {0*vdd} 2011n {1*vdd} 2210n {1*vdd} 2211n {0*vdd})
VTIMED timed 0 PWL(0 0 610n {0*vdd} 611n {1*vdd} 810n {1*vdd} 811n {0*vdd} 1010n {0*vdd} 1011n {1*vdd} 1210n {1*vdd} 1211n {0*vdd})

.control
set num_threads=1
save v(VDD) v(PH_COMPARE) v(CMP) v(ACCP) v(ACCN) v(xcmp.gap) v(xcmp.gan) v(xcmp.yp) v(checked) v(expect) v(timed)
+ i(VDDM) @ip[current] @in[current]
+ @m.xcmp.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcmp.xmnb.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50p 2630n

* memory currents at the end of the sample phase and 30 ns into the compare phase
let imp = @m.xcmp.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
let imn = @m.xcmp.xmnb.msky130_fd_pr__pfet_01v8_lvt[id]
let isp = @ip[current]
let isn = @in[current]

* learning error 74 ns after a 10 uA step on ACCN (cycle 3) and on ACCP (cycle 5)
meas tran learn_n3 find imn at=709n
meas tran sink_n3 find isn at=709n
meas tran learn_p5 find imp at=1109n
meas tran sink_p5 find isp at=1109n
let settle_a = abs(learn_n3 - sink_n3)*1e9
let settle_b = abs(learn_p5 - sink_p5)*1e9
let settle_na = settle_a gt settle_b ? settle_a : settle_b
echo "learn_error_na = $&settle_na"

* injection: held current against the learned current, cycle 1 with no difference
meas tran end_p find imp at=309n
meas tran end_n find imn at=309n
meas tran held_p find imp at=340n
meas tran held_n find imn at=340n
meas tran sink_p find isp at=309n
meas tran sink_n find isn at=309n
let inj_p = (held_p - end_p)*1e9
let inj_n = (held_n - end_n)*1e9
echo "injection_p_na = $&inj_p"
echo "injection_n_na = $&inj_n"
let injection_na = abs(inj_p) gt abs(inj_n) ? abs(inj_p) : abs(inj_n)
echo "injection_na = $&injection_na"

* memory part of the offset: decision flips at I(ACCP) - I(ACCN) = (eN - eP)/2
let err_p = (held_p - sink_p)*1e9
let err_n = (held_n - sink_n)*1e9
let offset_memories_na = (err_n - err_p)/2
echo "offset_memories_na = $&offset_memories_na"

* decided bits, strobed at the start of the next cycle
let vh = v(VDD)[0]/2
meas tran b2 find v(CMP) at=615n
meas tran b3 find v(CMP) at=815n
meas tran b4 find v(CMP) at=1015n
meas tran b5 find v(CMP) at=1215n
meas tran b6 find v(CMP) at=1415n
meas tran b7 find v(CMP) at=1615n
meas tran b8 find v(CMP) at=1815n
meas tran b9 find v(CMP) at=2015n
meas tran b10 find v(CMP) at=2215n
meas tran b11 find v(CMP) at=2415n
meas tran b12 find v(CMP) at=2615n
let wrong_large = (b2 gt vh) + (b4 lt vh) + (b10 lt vh) + (b11 gt vh)
let wrong_40n = (b3 lt vh) + (b5 gt vh)
let wrong_10n = (b6 lt vh) + (b7 gt vh)
let wrong_5n = (b8 lt vh) + (b9 gt vh)
echo "wrong_bits_large = $&wrong_large"
echo "wrong_bits_40n = $&wrong_40n"
echo "wrong_bits_10n = $&wrong_10n"
echo "wrong_bits_5n = $&wrong_5n"

* node level at the end of learning, no difference
meas tran node_v find v(ACCP) at=309n
echo "node_v = $&node_v"

* node excursion during the +20 uA and -20 uA windows
meas tran pa find v(ACCP) at=2110n
meas tran pmin min v(ACCP) from=2112n to=2209n
meas tran na find v(ACCN) at=2110n
meas tran nmax max v(ACCN) from=2112n to=2209n
let excursion_mv = (pa - pmin) gt (nmax - na) ? (pa - pmin)*1e3 : (nmax - na)*1e3
echo "node_excursion_20u_mv = $&excursion_mv"

* supply of the stages and latch: comparator supply less the two memory currents, over cycle 1
meas tran iddm avg i(VDDM) from=210n to=410n
meas tran imem_p avg imp from=210n to=410n
meas tran imem_n avg imn from=210n to=410n
let stage_ua = (-iddm - imem_p - imem_n)*1e6
echo "stage_supply_ua = $&stage_ua"

* latch inputs for the resolve time
linearize
let compare = v(PH_COMPARE)
let latch_p = v(xcmp.gap)
let latch_n = v(xcmp.gan)
set wr_singlescale
set wr_vecnames
wrdata resolve.txt compare latch_p latch_n v(cmp) v(checked) v(expect) v(timed)
.endc
.end
