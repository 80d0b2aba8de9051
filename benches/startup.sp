* First conversion after power-up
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

* supply ramped from 0, reset released 0.45 us after it reaches its final value
.param ramp=10u
.param reset_release={ramp + 0.45u}
.csparam release={ramp + 0.45u}
.csparam high={vdd / 2}
VDD VDD 0 PWL(0 0 {ramp} {vdd})

* Code 193 at its centre, common mode 20 uA. Its first leg decision sits 1.5 LSB above the 191/192
* transition that leg 1 decides, where a leg 1 still settling reads a code or two low.
VSTIMP stim_p 0 25.1172
VSTIMN stim_n 0 14.8828

* Leg 1 probe: a second drawn dac on the converter's own bias lines, through ideal copies that load
* nothing, with leg 1 of its P ladder steered to a held node. A reference dac on a bias and reference
* source of its own, settled at DC, gives leg 1's final current, so their difference is leg 1's error at
* any time.
EPVBN PVBN 0 xdut.vbn 0 1
EPVGL PVGL 0 xdut.vgl 0 1
EPVCS PVCS 0 xdut.vcs 0 1
VPACCP PACCP 0 1.1
VPACCN PACCN 0 1.1
XPROBE PVBN PVGL PVCS PACCP PACCN VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac
VREFDD REFDD 0 {vdd}
XREFSRC REFIREF REFDD iref_source
XREFBIAS REFIREF RVBN RVGL RVCS RVCN 0 REFDD 0 bias
CREFVCN RVCN 0 1p
VRACCP RACCP 0 1.1
VRACCN RACCN 0 1.1
XREFDAC RVBN RVGL RVCS RACCP RACCN REFDD 0 0 0 0 0 0 0 0 0 0 0 0 0 REFDD 0 dac

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n) v(VDD) v(IREF) v(INP) v(INN) i(VPACCP) i(VRACCP)

.control
set num_threads=1
let stop = release + 4.1e-6
tran 2n $&stop

* time from reset release to the first DONE
meas tran done_at when v(DONE)=$&high rise=1
let first_done = (done_at - release) * 1e6
echo "first_done_us = $&first_done"

* Leg 1 error in the first ADD1, averaged over its compare phase, from CLK falling to the strobe, where
* the nodes integrate the difference. With CLK_SAR 10 to 30 ns after CLK, 290 to 370 ns after TRACK falls
* lies inside that phase. The clock generator and the track-and-holds kick VBN and VCN at the same
* points of every cycle, so the value at one instant carries a ripple that a settled conversion has too.
meas tran track_fall when v(TRACK)=$&high fall=1
let phase_start = track_fall + 290e-9
let phase_end = track_fall + 370e-9
meas tran leg_now avg i(VPACCP) from=$&phase_start to=$&phase_end
meas tran leg_final avg i(VRACCP) from=$&phase_start to=$&phase_end
let leg_final_ua = -leg_final * 1e6
echo "leg1_final_ua = $&leg_final_ua"
let leg_error = (leg_final - leg_now) * 1e9
echo "leg1_error_na = $&leg_error"
meas tran leg_strobe find i(VPACCP) at=$&phase_end
meas tran final_strobe find i(VRACCP) at=$&phase_end
let leg_error = (final_strobe - leg_strobe) * 1e9
echo "leg1_error_at_strobe_na = $&leg_error"

* highest pin voltages above VDD
let above = v(IREF) - v(VDD)
meas tran iref_above max above
let above_mv = iref_above * 1000
echo "iref_above_vdd_mv = $&above_mv"
let above = v(INP) - v(VDD)
meas tran inp_above max above
let above_mv = inp_above * 1000
echo "inp_above_vdd_mv = $&above_mv"
let above = v(INN) - v(VDD)
meas tran inn_above max above
let above_mv = inn_above * 1000
echo "inn_above_vdd_mv = $&above_mv"
meas tran iref_max max v(IREF)
echo "iref_pin_max_v = $&iref_max"

* code of the first conversion
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
