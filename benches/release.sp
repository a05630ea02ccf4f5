AROS release bench: servo_off released with the test offset applied
* ----------------------------------------------------------------------------
* release.sp  output settling after servo_off falls
* ----------------------------------------------------------------------------
* The choppers are held in the crossed phase by a bench source, so that the
* run can take the servo's time constants in long steps. The channel starts
* parked with the 10 mV test offset applied and is released at 1 ms.

.param vdd=1.8 offset_v=10m release=1m
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 0
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)

.control
set wr_singlescale
tran 10u 250m 0 20u
let out_diff = v(out_p) - v(out_n)
wrdata release_out out_diff
.endc
.end
