AROS bandwidth bench: coil-path current bandwidth
* ----------------------------------------------------------------------------
* bandwidth.sp  EMF to differential output from 1 kHz to 100 MHz
* ----------------------------------------------------------------------------
* The channel integrates above fx, so |H(f)| f is flat in band, and the
* post script finds where it falls 3 dB below its value at 20 kHz. The
* servo holds the 10 mV test offset and the choppers are held crossed.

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
print out_op
ac dec 50 1k 100meg
set wr_singlescale
let response = v(out_p) - v(out_n)
wrdata bandwidth_ac response
.endc
.end
