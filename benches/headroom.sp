AROS headroom bench: operating point of the whole channel
* ----------------------------------------------------------------------------
* headroom.sp  vds and vdsat of the amplifiers' tails and mirrors
* ----------------------------------------------------------------------------
* The whole channel rather than each stage, so that every device sits at the
* common modes, the servo swing and the bias that the channel gives it. The
* servo holds the 10 mV test offset and the choppers are held crossed. The
* command bench adds one print of vds and vdsat for each listed device.

.param vdd=1.8 offset_v=10m
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 0
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

.control
op
let out_op = v(out_p) - v(out_n)
print out_op
.endc
.end
