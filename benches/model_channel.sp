AROS model bench: transistor channel response for the model's comparison
* ----------------------------------------------------------------------------
* model_channel.sp  running-state AC response from the coil EMF
* ----------------------------------------------------------------------------
* As in channel_ac, bench sources hold chop and servo_off at 0, the running
* state that the logic gives at an operating point. No test offset.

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
let out_op = v(out_p) - v(out_n)
print out_op
ac dec 40 100 100k
let out = v(out_p) - v(out_n)
wrdata model_channel out
.endc
.end
