AROS stage offset bench: input-referred offsets of A1 and A2
* ----------------------------------------------------------------------------
* stage_offset.sp  A1 and A2 offsets in their own feedback, servo absent
* ----------------------------------------------------------------------------
* A1 sees the bench coil across its summing nodes and A2 sees vref on both
* R2 inputs. Each output offset is divided by the stage's noise gain, which
* is one plus the gain from a source in series with the stage's input
* resistor.

.param vdd=1.8
.include ../spice/coil.spice

v_vdd    vdd        0 {vdd}
v_ground vss        0 0
v_ref    vref_bench 0 0.70
r_ref    vref_bench vref 1k
v_emf    emf        0 0
xbias    ib_in ib_out vdd vdd vss bias

* A1 with the coil
xa1      sum_p sum_n v1p v1n vref ib_in vdd vss input_stage
v_a1     sum_p coil_a 0
xcoil    coil_a sum_n emf coil

* A2 from vref, loaded as in the channel
xa2      a2_inp a2_inn vxp vxn out_p out_n vref ib_out vdd vss output_stage
xpz      sum_p sum_n v1p v1n vxp vxn out_p out_n vss pole_zero
v_a2     a2_inp vref 0
r_a2     a2_inn vref 1m
c_load_p out_p vss 10p
c_load_n out_n vss 10p
r_load   out_p out_n 100k

.control
op
let a1_out = v(v1p) - v(v1n)
let a2_out = v(out_p) - v(out_n)
tf v(v1p, v1n) v_a1
let a1_gain = transfer_function
tf v(out_p, out_n) v_a2
let a2_gain = transfer_function
let a1_offset_mv = 1e3 * op1.a1_out / (1 + abs(tf1.a1_gain))
let a2_offset_mv = 1e3 * op1.a2_out / (1 + abs(a2_gain))
let a1_gain_dc = abs(tf1.a1_gain)
let a2_gain_dc = abs(a2_gain)
print a1_gain_dc a2_gain_dc a1_offset_mv a2_offset_mv
.endc
.end
