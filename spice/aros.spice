* ----------------------------------------------------------------------------
* aros.spice  AROS coil channel top level
* ----------------------------------------------------------------------------
.include servo.spice

.subckt aros vdd vss vref coil_p coil_n out_p out_n chop servo_off
xbias ib_in ib_out ib_servo vdd vss bias
xin coil_p coil_n v1p v1n vref ib_in vdd vss input_stage
xout v1p v1n vxp vxn out_p out_n vref ib_out vdd vss output_stage
xservo v1p v1n vxp vxn coil_p coil_n chop servo_off vref ib_servo vdd vss servo
xpz coil_p coil_n v1p v1n vxp vxn out_p out_n vss pole_zero

* Estimated wire loads on the leaves' ports
c_wire_coil_p coil_p vss 50f
c_wire_coil_n coil_n vss 50f
c_wire_v1p    v1p    vss 80f
c_wire_v1n    v1n    vss 80f
c_wire_vxp    vxp    vss 50f
c_wire_vxn    vxn    vss 50f
c_wire_out_p  out_p  vss 50f
c_wire_out_n  out_n  vss 50f
c_wire_ib_in  ib_in  vss 30f
c_wire_ib_out ib_out vss 30f
c_wire_ib_srv ib_servo vss 30f
c_wire_vref   vref   vss 100f
.ends aros
