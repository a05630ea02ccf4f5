AROS model bench: Verilog-A channel, 2 kHz square rail current
* ----------------------------------------------------------------------------
* model_step.sp  model output for a square rail current with 1 us edges
* ----------------------------------------------------------------------------
* The coil sees the rail through a mutual inductance of 5 nH, so a 2 A step
* with a 1 us edge gives a 10 mV EMF pulse, and the rail current is the EMF
* integrated over 5 nH. The command bench gives every model parameter and
* the coil's temperature, as in model_ac.sp.

.include ../spice/coil.spice
.temp {celsius}

v_ground vss        0 0
v_ref    vref_bench 0 0.70
r_ref    vref_bench vref 1k

* rising and falling edges of the rail current, 2 kHz
v_rise   emf        fall pulse(0  10m 10u  10n 10n 0.99u 500u)
v_fall   fall       0    pulse(0 -10m 260u 10n 10n 0.99u 500u)
xcoil    coil_p coil_n emf coil

n_model  coil_p coil_n out_p out_n vref channel
.model channel aros_channel
+ r1p={r1p} r1n={r1n} c1p={c1p} c1n={c1n} r2p={r2p} r2n={r2n}
+ r3p={r3p} r3n={r3n} c3p={c3p} c3n={c3n} r4p={r4p} r4n={r4n}
+ rs_ap={rs_ap} rs_an={rs_an} rs_bn={rs_bn} rs_bp={rs_bp} rfb_p={rfb_p} rfb_n={rfb_n}
+ cint_p={cint_p} cint_n={cint_n}
+ a1_gain={a1_gain} a1_unity={a1_unity} a1_offset={a1_offset}
+ a2_gain={a2_gain} a2_unity={a2_unity} a2_offset={a2_offset}
+ servo_gain={servo_gain} servo_input_g={servo_input_g} servo_residual={servo_residual}
+ ina_current={ina_current} inb_current={inb_current}

c_load_p out_p vss 10p
c_load_n out_n vss 10p
r_load   out_p out_n 100k

.control
set wr_singlescale
tran 0.5u 3m 0 0.5u
let out = v(out_p) - v(out_n)
let rail = integ(v(emf)) / 5n
linearize out rail
wrdata model_step rail out
.endc
.end
