* Converter at six inputs for the model comparison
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

* Six inputs across full scale at common modes of 12.5 to 24 uA, each at least 0.3 LSB from a code
* edge. Each new input is applied in the RESET cycle before the conversion that samples it.
VSTIMP stim_p 0 PWL(0 10.45
+ 4.27u 10.45 4.28u 10.525 6.27u 10.525 6.28u 21.85 8.27u 21.85 8.28u 14.025
+ 10.27u 14.025 10.28u 28.775 12.27u 28.775 12.28u 29.5)
VSTIMN stim_n 0 PWL(0 29.15
+ 4.27u 29.15 4.28u 22.475 6.27u 22.475 6.28u 26.15 8.27u 26.15 8.28u 10.975
+ 10.27u 10.975 10.28u 18.225 12.27u 18.225 12.28u 11.3)

.save v(TRACK) v(DONE) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(stim_p) v(stim_n)

.control
set num_threads=1

* the inputs for the model, one conversion a line, in amperes
echo "10.45e-6 29.15e-6" > inputs.txt
echo "10.525e-6 22.475e-6" >> inputs.txt
echo "21.85e-6 26.15e-6" >> inputs.txt
echo "14.025e-6 10.975e-6" >> inputs.txt
echo "28.775e-6 18.225e-6" >> inputs.txt
echo "29.5e-6 11.3e-6" >> inputs.txt

tran 2n 14.7u
rusage trantime tranpoints

* write the codes
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(track) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(stim_p) v(stim_n)
.endc
.end
