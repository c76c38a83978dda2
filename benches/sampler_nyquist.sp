* bootstrap switch sampling a near-Nyquist full-scale sine onto the SIG-DAC load

* SUPPLY
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5

* CLOCK, P0 timing: 7.33 ns track in 33.33 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 7.23n 33.3333n)
rclk clk_src clk 50

* INPUT, 509/1024 of 30 MHz, 0.6 +/- 0.57 V
* The phase puts the 32 samples after the first within 17 degrees of a zero crossing, where
* the slope and so any signal-dependent sampling instant show most.
vin in_src 0 sin(0.6 0.57 14.912109375meg 0 0 147.05)
rin in_src vin 50

* SWITCH AND SIG-DAC LOAD
xdut vin vout clk vdd 0 bootstrap_switch
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50

.tran 10p 1103n 0 50p
.save v(in_src) v(vout) v(clk)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sampler_nyquist.txt v(in_src) v(vout) v(clk)
.endc
.end
