* ----------------------------------------------------------------------------
* model_dut.inc  Verilog-A channel with the bench coil, reference and load
* ----------------------------------------------------------------------------
* The deck that includes this drives the node emf and gives every model
* parameter.

v_ground vss        0 0
v_ref    vref_bench 0 0.70
r_ref    vref_bench vref 1k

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
