AROS offset bench: suppression of a 10 mV coil-path offset
* ----------------------------------------------------------------------------
* offset.sp  servo suppression of a coil-path DC offset
* ----------------------------------------------------------------------------
* A_open is the small-signal DC gain from the offset source to the output at
* the 0 mV operating point with the servo parked (servo_off = 1, Vint held at
* vref). dVout is the output shift from 0 to 10 mV with the servo running,
* with the choppers held in each phase. The parked servo outputs are also
* taken with the 10 mV applied, where the channel output clips.

.param vdd=1.8 offset_v=0
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 0
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 {vdd}

.control
* Servo parked
op
let out_open = v(out_p) - v(out_n)
let vd = v(vdd)
set supply = "$&vd"
print out_open vd
tf v(out_p, out_n) v_offset
let a_open = transfer_function
print a_open
alter v_offset dc = 10m
op
let park_p = v(xdut.xservo.intp) - v(vref)
let park_n = v(xdut.xservo.intn) - v(vref)
print park_p park_n
alter v_offset dc = 0

* Servo closed, crossed phase
alter v_soff dc = 0
op
let out_zero_crossed = v(out_p) - v(out_n)
print out_zero_crossed
alter v_offset dc = 10m
op
let out_ten_crossed = v(out_p) - v(out_n)
let int_p_crossed = v(xdut.xservo.intp) - v(vref)
let int_n_crossed = v(xdut.xservo.intn) - v(vref)
print out_ten_crossed int_p_crossed int_n_crossed

* Servo closed, straight phase
alter v_chop dc = $supply
alter v_offset dc = 0
op
let out_zero_straight = v(out_p) - v(out_n)
print out_zero_straight
alter v_offset dc = 10m
op
let out_ten_straight = v(out_p) - v(out_n)
let int_p_straight = v(xdut.xservo.intp) - v(vref)
let int_n_straight = v(xdut.xservo.intn) - v(vref)
print out_ten_straight int_p_straight int_n_straight
.endc
.end
