* Bias start-up with the drawn dac
.include ../circuits/bias.sp
.include ../circuits/ladder.sp
.include ../circuits/steer.sp
.include ../circuits/dac.sp

* supply ramped from 0, reset released 0.45 us after it reaches its final value, and START timed as the
* logic times it: it falls at CLK_SAR edge start_edge after reset release and the first leg decision
* ends at the thirteenth, with the edges 20 ns after the CLK edges
.param ramp=10u
.param start_edge=7
.csparam release={ramp + 0.45u}
.csparam high={vdd / 2}
.csparam first_edge={(floor((ramp + 0.45u) / 200n) + 1) * 200n + 20n}
.param start_off={(floor((ramp + 0.45u) / 200n) + 1) * 200n + 20n + (start_edge - 1) * 200n}
.csparam start_off={(floor((ramp + 0.45u) / 200n) + 1) * 200n + 20n + (start_edge - 1) * 200n}
.csparam decision={(floor((ramp + 0.45u) / 200n) + 1) * 200n + 20n + 2.4u - 10n}
VDD VDD 0 PWL(0 0 {ramp} {vdd})
VSTART START 0 PWL(0 {vdd} {start_off} {vdd} {start_off + 1n} 0)

* reference pin
.include pins_iref.sp
XIREF IREF VDD iref_source

* converter's bias and dac, with leg 1 of the P ladder steered to a node held where the comparator
* holds it, and every other leg dumped
BACCP ACCP 0 V = min(1.1, v(VDD) * 0.6)
BACCN ACCN 0 V = min(1.1, v(VDD) * 0.6)
XBIAS IREF VBN VGL VCS VCN START VDD 0 bias
CVCN VCN 0 1p
XDAC VBN VGL VCS ACCP ACCN VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac

* reference bias and dac, settled at DC
VREFDD REFDD 0 {vdd}
XREFSRC REFIREF REFDD iref_source
XREFBIAS REFIREF RVBN RVGL RVCS RVCN 0 REFDD 0 bias
CREFVCN RVCN 0 1p
VRACCP RACCP 0 1.1
VRACCN RACCN 0 1.1
XREFDAC RVBN RVGL RVCS RACCP RACCN REFDD 0 0 0 0 0 0 0 0 0 0 0 0 0 REFDD 0 dac

.save i(BACCP) i(VRACCP) v(VGL) v(VCS) v(xbias.vcsr) v(VCN) v(IREF) v(VDD) v(RVGL) v(RVCS) v(xrefbias.vcsr)

.control
set num_threads=1
let stop = decision + 0.1e-6
tran 5n $&stop

* leg 1 against the reference at START falling and at the first leg decision
meas tran leg_off find i(BACCP) at=$&start_off
meas tran ref_off find i(VRACCP) at=$&start_off
let error = (ref_off - leg_off) * 1e9
echo "leg1_start_off_na = $&error"
meas tran leg_now find i(BACCP) at=$&decision
meas tran ref_now find i(VRACCP) at=$&decision
let error = (ref_now - leg_now) * 1e9
echo "leg1_error_na = $&error"

* bias lines against the reference at the first leg decision
meas tran vgl_now find v(VGL) at=$&decision
meas tran vgl_ref find v(RVGL) at=$&decision
let offset = (vgl_now - vgl_ref) * 1000
echo "vgl_offset_mv = $&offset"
meas tran vcs_now find v(VCS) at=$&decision
meas tran vcs_ref find v(RVCS) at=$&decision
let offset = (vcs_now - vcs_ref) * 1000
echo "vcs_offset_mv = $&offset"
meas tran vcsr_now find v(xbias.vcsr) at=$&decision
meas tran vcsr_ref find v(xrefbias.vcsr) at=$&decision
let offset = (vcsr_now - vcsr_ref) * 1000
echo "vcsr_offset_mv = $&offset"

* highest reference pin voltage above VDD
let above = v(IREF) - v(VDD)
meas tran iref_above max above
let above_mv = iref_above * 1000
echo "iref_above_vdd_mv = $&above_mv"
.endc
.end
