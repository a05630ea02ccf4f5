AROS stage gain bench: A2's closed-loop gain against its resistor ratio
* ----------------------------------------------------------------------------
* stage_gain.sp  output-stage gain well below fx, servo running
* ----------------------------------------------------------------------------
* At the summing node (V1 - Vx)/R2 = (Vx - Vfb)/Zf, where Vfb is the output
* that the feedback network returns from, out_n for sump. The ideal gain
* -Zf/R2 is then -(Vx - Vfb)/(V1 - Vx) and needs no resistor value.

.param vdd=1.8 offset_v=0
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 dc 0 ac 1
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

.control
set wr_singlescale
op
ac lin 1 200 200
let v1 = v(xdut.v1p) - v(xdut.v1n)
let vx = v(xdut.vxp) - v(xdut.vxn)
let vfb = v(out_n) - v(out_p)
wrdata stage_gain_ac v1 vx vfb
.endc
.end
