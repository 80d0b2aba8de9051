* Track-and-hold error and droop for the model
.include ../circuits/th.sp
.include ../circuits/bias.sp

* accumulator level that the comparator holds, as in the dac leg bench
.param vacc={0.856+3*(vdd-1.7)}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18

* supply
VDD VDD 0 {vdd}

* Converter timing for TRACK, high for 200 ns of every 2 us conversion, with 1 ns edges. The first
* conversion tracks from the operating point.
VTRACK TRACK 0 PULSE({vdd} 0 220n 1n 1n 1799n 2000n)

* Input pins from 100 MOhm, 1 pF sources. Each pin takes 10, 20 and 30 uA, in opposite order on the two
* sides, and each step falls 1 us into a hold.
IINP 0 PINP PWL(0 10u 1.2u 10u 1.21u 20u 3.2u 20u 3.21u 30u)
RINP PINP 0 100Meg
CINP PINP 0 1p
VMEASP PINP INP 0
IINN 0 PINN PWL(0 30u 1.2u 30u 1.21u 20u 3.2u 20u 3.21u 10u)
RINN PINN 0 100Meg
CINN PINN 0 1p
VMEASN PINN INN 0

* accumulator node stand-ins, sources at the node level through which the held currents are read
VACCP ACCP 0 {vacc}
VACCN ACCN 0 {vacc}

* reference pin and the bias block, which drives VCN into both track-and-holds
IIREF 0 IREF 20u
RIREF IREF 0 100Meg
CIREF IREF 0 1p
Xbias IREF VBN VGL VCS VCN 0 VDD 0 bias
Cw_vcn VCN 0 5f

XthP INP ACCP TRACK VCN VDD 0 th
XthN INN ACCN TRACK VCN VDD 0 th

.save i(VMEASP) i(VMEASN) i(VACCP) i(VACCN)

.control
set num_threads=1
* A 10 ns step limit in the holds: the errors move by under 1 nA against a 1 ns limit, in two thirds of the time.
tran 1n 6u 0 10n

* For each conversion the input is read just before TRACK falls at 220 ns, and the held current at
* the first strobe (400 ns) and at the last one (2000 ns). The error is referred to the sampling
* instant, so that the model's held current I_in + error - droop * (t - t_s) meets both readings.
echo "side input_a error_a droop_a_per_s" > hold.txt
foreach conversion 0 1 2
  let start = $conversion * 2u
  let sampled = start + 219n
  let first = start + 400n
  let last = start + 2000n - 1n
  meas tran input_p find i(VMEASP) at=$&sampled
  meas tran first_p find i(VACCP) at=$&first
  meas tran last_p find i(VACCP) at=$&last
  meas tran input_n find i(VMEASN) at=$&sampled
  meas tran first_n find i(VACCN) at=$&first
  meas tran last_n find i(VACCN) at=$&last
  * the node sources carry the held currents out of their positive ends
  let droop_p = (last_p - first_p) / (last - first)
  let error_p = -first_p - input_p + droop_p * (first - sampled - 1n)
  let droop_n = (last_n - first_n) / (last - first)
  let error_n = -first_n - input_n + droop_n * (first - sampled - 1n)
  echo "p $&input_p $&error_p $&droop_p" >> hold.txt
  echo "n $&input_n $&error_n $&droop_n" >> hold.txt
end
shell cat hold.txt
.endc
.end
