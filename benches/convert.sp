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
+ 4.27u 10.2734 4.28u 15.1172 6.27u 15.1172 6.28u 20.0391
+ 8.27u 20.0391 8.28u 24.8828 10.27u 24.8828 10.28u 29.7266)
VSTIMN stim_n 0 PWL(0 29.7266
+ 4.27u 29.7266 4.28u 24.8828 6.27u 24.8828 6.28u 19.9609
+ 8.27u 19.9609 8.28u 15.1172 10.27u 15.1172 10.28u 10.2734)

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n) v(xdut.accp) v(xdut.accn)

.control
set num_threads=1
tran 2n 12.7u
rusage trantime tranpoints

* read the accumulator level at the end of every sample phase from 4.4 to 12.4 us, which the dac_dnl
* deck takes from a learning comparator
let level_low = 10
let level_high = 0
let cycle = 22
while cycle < 63
  let sampled = cycle * 200e-9 + 95e-9
  meas tran level_p find v(xdut.accp) at=$&sampled
  meas tran level_n find v(xdut.accn) at=$&sampled
  let level_low = min(level_low, min(level_p, level_n))
  let level_high = max(level_high, max(level_p, level_n))
  let cycle = cycle + 1
end
echo "acc_sample_low_v = $&level_low"
echo "acc_sample_high_v = $&level_high"

* write the codes for the error
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
