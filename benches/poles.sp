AROS poles bench: fp1 of the input stage against fz2 of the output stage
* ----------------------------------------------------------------------------
* poles.sp  input-stage pole and output-stage zero, running state
* ----------------------------------------------------------------------------
* fp1 is the closed-loop pole of V1 against the coil EMF, A1's bandwidth
* included. fz2 is the corner of the R3-C3 branch, read as the share of the
* feedback voltage that reaches the node between R3 and C3. The coil's
* resistor is held at 25 C through its own instance temperature, because the
* specification takes the match with the coil at 25 C at every corner.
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
alter @r.xcoil.r_coil[temp] = 25
op
let coil_ohm = @r.xcoil.r_coil[resistance]
print coil_ohm
ac dec 40 1k 5meg
let v1 = v(xdut.v1p) - v(xdut.v1n)
let branch = v(xdut.xpz.c3_p) - v(xdut.xpz.c3_n) - v(xdut.vxp) + v(xdut.vxn)
let across = v(out_n) - v(out_p) - v(xdut.vxp) + v(xdut.vxn)
wrdata poles_ac v1 branch across
.endc
.end
