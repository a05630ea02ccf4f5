AROS drift bench: 5 to 50 kHz gain of the transistor channel over temperature
* ----------------------------------------------------------------------------
* drift.sp  EMF to differential output at -40, 25 and 125 C
* ----------------------------------------------------------------------------
* The corner's process, supply and passives stay, and only the temperature
* moves, the coil's resistor with it. Chop and servo_off are held at 0 by
* bench sources, the running state that the logic gives at an operating point.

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
* The kit's res_xhigh_po body overflows in a first direct Newton step after a
* large temperature change, so each operating point starts by gmin stepping
option noopiter
set temps = ( -40 25 125 )
let index = 0
foreach tag cold room hot
  let index = index + 1
  option temp = $temps[$&index]
  op
  let out_op_$tag = v(out_p) - v(out_n)
  let r2x_p_$tag = v(xdut.xout.r2j_p)
  let r2x_n_$tag = v(xdut.xout.r2j_n)
  print out_op_$tag r2x_p_$tag r2x_n_$tag
  ac dec 20 2k 100k
  let out = v(out_p) - v(out_n)
  wrdata drift_$tag out
end
.endc
.end
