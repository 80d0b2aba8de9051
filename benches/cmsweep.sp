* Converter at zero difference over common mode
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

* Zero difference at common modes of 10, 15, 20, 25 and 30 uA. Each new input is applied in the
* RESET cycle before the conversion that samples it.
VSTIMP stim_p 0 PWL(0 10
+ 4.27u 10 4.28u 15 6.27u 15 6.28u 20 8.27u 20 8.28u 25 10.27u 25 10.28u 30)
VSTIMN stim_n 0 PWL(0 10
+ 4.27u 10 4.28u 15 6.27u 15 6.28u 20 8.27u 20 8.28u 25 10.27u 25 10.28u 30)

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n)

.control
set num_threads=1
tran 2n 12.7u
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
