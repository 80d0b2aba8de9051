* Track-and-hold hold error
.include ../circuits/th.sp
.include ../circuits/bias.sp

.param iin=10u vnode=1.0
* A 10 uA node rests near 1.6 V only at the fast corner (1.9 V supply), so elsewhere that case repeats 1.2 V.
.param vout={vnode > 1.5 ? (vdd > 1.85 ? 1.6 : 1.2) : vnode}
.param iprev={iin < 15u ? 30u : 10u}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18

* supplies
VDD VDD 0 {vdd}

* converter timing for TRACK, high 180 ns then low 1.8 us, with 1 ns edges
VTRACK TRACK 0 PULSE({vdd} 0 180n 1n 1n 1799n 1980n)

* input pin from a 100 MOhm, 1 pF source; the current steps in the first hold
IIN 0 PIN PWL(0 {iprev} 1000n {iprev} 1001n {iin})
RIN PIN 0 100Meg
CIN PIN 0 1p
VIMEAS PIN IN 0

* accumulator node stand-in, a source at the node voltage through which I(OUT) is read
VOUT OUT 0 {vout}

* reference pin and the bias block, which drives VCN into both track-and-holds
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p
XBIAS IREF VBN VGL VCS VCN 0 VDD 0 bias
Cw_vcn VCN 0 5f

XDUT IN OUT TRACK VCN VDD 0 th

* second track-and-hold on the same VCN, its input stepping the other way
IOTHER 0 PINO PWL(0 {iin} 1000n {iin} 1001n {iprev})
ROTHER PINO 0 100Meg
COTHER PINO 0 1p
VOTHER OUTO 0 {vout}
XOTHER PINO OUTO TRACK VCN VDD 0 th

.control
set num_threads=1
let worst_error = 0
let worst_droop = 0
let worst_settle = 0
let pin_min = 10
let pin_max = 0
let idd_max = 0
let worst_kick = 0
let worst_shift = 0

* sweep the input current and the node voltage
foreach ii 10u 20u 30u
  foreach vo 0.8 1.0 1.2 1.6
    alterparam iin=$ii
    alterparam vnode=$vo
    reset
    save i(VIMEAS) i(VOUT) i(VDD) v(PIN) v(VCN) v(xdut.d) v(OUT)
    tran 0.5n 5940n
    * second conversion, the first after the input step
    * The held current is read from 100 ns after TRACK falls, when the comparator has sampled it,
    * to the end of the hold.
    meas tran iin2 find i(VIMEAS) at=2159n
    meas tran iout_start2 find i(VOUT) at=2260n
    meas tran iout_end2 find i(VOUT) at=3959n
    * third conversion, input steady for two cycles
    meas tran iin3 find i(VIMEAS) at=4139n
    meas tran iout_start3 find i(VOUT) at=4240n
    meas tran iout_end3 find i(VOUT) at=5939n
    meas tran pin_track find v(PIN) at=4139n
    meas tran pin_hold find v(PIN) at=5939n
    meas tran pin_lo min v(PIN) from=1980n to=5940n
    meas tran pin_hi max v(PIN) from=1980n to=5940n
    meas tran idd avg i(VDD) from=3960n to=5940n
    meas tran vcn_val find v(VCN) at=4139n
    meas tran vcn_hold find v(VCN) at=4240n
    meas tran vcn_end find v(VCN) at=5939n
    meas tran d_track find v(xdut.d) at=4139n
    meas tran d_hold find v(xdut.d) at=5939n
    meas tran node_v find v(OUT) at=5939n
    let err2 = (-iout_end2 - iin2)*1e9
    let err3 = (-iout_end3 - iin3)*1e9
    let droop2 = (-iout_end2 + iout_start2)*1e9
    let droop3 = (-iout_end3 + iout_start3)*1e9
    let settle = (-iout_end2 + iout_end3)*1e9
    let idd_ua = -idd*1e6
    let vcn_kick = (vcn_hold - vcn_end)*1e3
    let d_shift = d_hold - d_track
    echo "case iin=$ii vout=$&node_v: error2 $&err2 error3 $&err3 droop2 $&droop2 droop3 $&droop3 settle $&settle nA, pin track $&pin_track hold $&pin_hold min $&pin_lo max $&pin_hi V, vcn $&vcn_val V, vcn at sampling less its end $&vcn_kick mV, D from track to hold $&d_shift V, idd $&idd_ua uA"
    if abs(err2) > abs(worst_error)
      let worst_error = err2
    end
    if abs(err3) > abs(worst_error)
      let worst_error = err3
    end
    if abs(droop2) > abs(worst_droop)
      let worst_droop = droop2
    end
    if abs(droop3) > abs(worst_droop)
      let worst_droop = droop3
    end
    if abs(settle) > abs(worst_settle)
      let worst_settle = settle
    end
    if pin_lo < pin_min
      let pin_min = pin_lo
    end
    if pin_hi > pin_max
      let pin_max = pin_hi
    end
    if abs(vcn_kick) > abs(worst_kick)
      let worst_kick = vcn_kick
    end
    if abs(d_shift) > abs(worst_shift)
      let worst_shift = d_shift
    end
    if idd_ua > idd_max
      let idd_max = idd_ua
    end
    destroy all
  end
end

* report the worst of every case
echo "held_error_na = $&worst_error"
echo "droop_na = $&worst_droop"
echo "settling_na = $&worst_settle"
echo "pin_min_v = $&pin_min"
echo "pin_max_v = $&pin_max"
echo "idd_ua = $&idd_max"
echo "vcn_kick_mv = $&worst_kick"
echo "d_shift_v = $&worst_shift"
.endc
.end
