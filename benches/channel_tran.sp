AROS channel bench, clocked part: 20 kHz tone with the logic running
* ----------------------------------------------------------------------------
* channel_tran.sp  whole channel clocked by its logic
* ----------------------------------------------------------------------------
* The logic runs in Icarus, which serves one analysis a process, so this
* deck holds the transient alone. The tone is a sine, which starts from the
* operating point's EMF of 0 V: a cosine would leave 10 mV of DC for the
* servo to unwind over its 11 ms time constant.

.param vdd=1.8 offset_v=10m emf_amp=10m
.include fixture.inc
.include chop_clock.inc

v_vdd   vdd      0 {vdd}
v_emf   emf      0 sin(0 {emf_amp} 20k)

* Bench clock and controls
v_clk   clk_src  0 pulse(0 {vdd} 0 2n 2n 310.5n 625n)
r_clk   clk_src  clk 50
v_rst   rst_src  0 pwl(0 0 2u 0 2.002u {vdd})
r_rst   rst_src  rst_n 50
v_hold1 hold1    0 0
v_hold0 hold0    0 0
v_soffi servo_off_in 0 0

* The clock's edges already set a time point every 313 ns, and 100 ns
* steps leave the 20 kHz amplitude within 0.002 % of 20 ns steps.
.control
set wr_singlescale
save out_p out_n chop servo_off
tran 20n 500u 0 100n
let out_diff = v(out_p) - v(out_n)
wrdata channel_tran out_diff
meas tran chop_mean avg v(chop) from=100u to=500u
meas tran servo_off_mean avg v(servo_off) from=100u to=500u
.endc
.end
