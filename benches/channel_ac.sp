AROS channel bench, small-signal part: operating point and 20 kHz gain
* ----------------------------------------------------------------------------
* channel_ac.sp  running-state operating point and AC gain
* ----------------------------------------------------------------------------
* The logic's outputs are 0 at the operating point, which is the running
* state (chop crossed, servo on), so bench sources hold chop and servo_off
* at 0 here. The 10 mV offset is applied. The response from 0.1 Hz to 10 MHz
* is written to channel_response (frequency, real and imaginary parts).

.param vdd=1.8 offset_v=10m
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 dc 0 ac 1
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

.control
op
let out_op = v(out_p) - v(out_n)
let int_op = (v(xdut.xservo.intp) - v(xdut.xservo.intn)) / 2
print out_op int_op
ac lin 1 20k 20k
let gain_ac = mag(v(out_p) - v(out_n))
print gain_ac

* Response for the datasheet, after the printed figures
set wr_singlescale
ac dec 20 0.1 10meg
let response = v(out_p) - v(out_n)
wrdata channel_response response
.endc
.end
