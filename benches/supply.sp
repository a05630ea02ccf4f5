AROS supply bench: supply current with the chopper clocked
* ----------------------------------------------------------------------------
* supply.sp  mean supply current over ten chopper periods
* ----------------------------------------------------------------------------
.param vdd=1.8 offset_v=0
.include fixture.inc
.include chop_clock.inc

v_vdd   vdd      0 {vdd}
v_emf   emf      0 0

* Bench clock and controls
v_clk   clk_src  0 pulse(0 {vdd} 0 2n 2n 310.5n 625n)
r_clk   clk_src  clk 50
v_rst   rst_src  0 pwl(0 0 2u 0 2.002u {vdd})
r_rst   rst_src  rst_n 50
v_hold1 hold1    0 0
v_hold0 hold0    0 0
v_soffi servo_off_in 0 0

* The clock's edges set a time point every 313 ns
.save i(v_vdd) v(chop)
.tran 20n 150u 0 100n
.meas tran idd_a avg i(v_vdd) from=50u to=150u
.meas tran idd_ma param='-idd_a * 1e3'
.meas tran chop_mean avg v(chop) from=50u to=150u
.end
