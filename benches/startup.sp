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

* supply ramped from 0 in 10 us, reset released half a cycle later
VDD VDD 0 PWL(0 0 10u {vdd})
.param reset_release=10.45u

* The logic's bridges drive full logic levels from the start, because the cosimulated SAR has no supply.
* Code 190 at its centre, common mode 20 uA
VSTIMP stim_p 0 24.8828
VSTIMN stim_n 0 15.1172

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n)

.control
set num_threads=1
tran 2n 12.9u

* Code of the first conversion
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
