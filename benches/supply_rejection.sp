AROS supply rejection bench: input-referred, servo holding the test offset
* ----------------------------------------------------------------------------
* supply_rejection.sp  EMF and supply gains to the output, choppers held
* ----------------------------------------------------------------------------
* The servo runs and holds the 10 mV test offset. In each held chopper phase
* the channel is driven once from the EMF and once from vdd, and the
* input-referred rejection is the ratio of the two gains to the
* differential output at the same frequency. The figures are taken at 1, 10
* and 100 kHz, and a sweep from 10 Hz to 1 MHz in each phase is written to
* rejection_crossed and rejection_straight (frequency, EMF gain, vdd gain).

.param vdd=1.8 offset_v=10m
.include fixture.inc

v_vdd   vdd       0 dc {vdd} ac 0
v_emf   emf       0 dc 0 ac 0
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

.control
* Crossed phase
op
let out_crossed = v(out_p) - v(out_n)
let vd = v(vdd)
set supply = "$&vd"
print out_crossed
alter v_emf acmag = 1
ac dec 1 1k 100k
let gain = mag(v(out_p) - v(out_n))
let freq = real(frequency)
print freq[0] freq[1] freq[2]
let emf_crossed_1k = gain[0]
let emf_crossed_10k = gain[1]
let emf_crossed_100k = gain[2]
print emf_crossed_1k emf_crossed_10k emf_crossed_100k
alter v_emf acmag = 0
alter v_vdd acmag = 1
ac dec 1 1k 100k
let gain = mag(v(out_p) - v(out_n))
let vdd_crossed_1k = gain[0]
let vdd_crossed_10k = gain[1]
let vdd_crossed_100k = gain[2]
print vdd_crossed_1k vdd_crossed_10k vdd_crossed_100k
alter v_vdd acmag = 0

* Straight phase
alter v_chop dc = $supply
op
let out_straight = v(out_p) - v(out_n)
print out_straight
alter v_emf acmag = 1
ac dec 1 1k 100k
let gain = mag(v(out_p) - v(out_n))
let emf_straight_1k = gain[0]
let emf_straight_10k = gain[1]
let emf_straight_100k = gain[2]
print emf_straight_1k emf_straight_10k emf_straight_100k
alter v_emf acmag = 0
alter v_vdd acmag = 1
ac dec 1 1k 100k
let gain = mag(v(out_p) - v(out_n))
let vdd_straight_1k = gain[0]
let vdd_straight_10k = gain[1]
let vdd_straight_100k = gain[2]
print vdd_straight_1k vdd_straight_10k vdd_straight_100k
alter v_vdd acmag = 0

* Sweeps for the datasheet, after every printed figure so that none moves
set wr_singlescale
alter v_emf acmag = 1
ac dec 20 10 1meg
let emf_gain = mag(v(out_p) - v(out_n))
set emf_plot = $curplot
alter v_emf acmag = 0
alter v_vdd acmag = 1
ac dec 20 10 1meg
let vdd_gain = mag(v(out_p) - v(out_n))
wrdata rejection_straight {$emf_plot}.emf_gain vdd_gain
alter v_vdd acmag = 0

alter v_chop dc = 0
alter v_emf acmag = 1
ac dec 20 10 1meg
let emf_gain = mag(v(out_p) - v(out_n))
set emf_plot = $curplot
alter v_emf acmag = 0
alter v_vdd acmag = 1
ac dec 20 10 1meg
let vdd_gain = mag(v(out_p) - v(out_n))
wrdata rejection_crossed {$emf_plot}.emf_gain vdd_gain
.endc
.end
