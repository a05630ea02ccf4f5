AROS model bench: open-loop gains of A1 and A2 in their own feedback
* ----------------------------------------------------------------------------
* model_gain.sp  A1 and A2 in a chain with the coil, no servo
* ----------------------------------------------------------------------------
* A1 drives A2 through R2 and both close their own feedback, so each
* amplifier works with the load that it has in the channel. Each open-loop
* gain is its output over its input, both read across its summing nodes,
* from the coil EMF, at the corner's temperature and, unless drift = 0, at
* -40, 25 and 125 C.
* Ideal 1 F capacitors carry V1 to R2: without the servo, a mismatch run
* would take A1's offset into A2 at a gain of 70 and clip it.

.param vdd=1.8 drift=1
.csparam drift={drift}
.include ../spice/coil.spice

v_vdd    vdd        0 {vdd}
v_ground vss        0 0
v_ref    vref_bench 0 0.70
r_ref    vref_bench vref 1k
v_emf    emf        0 dc 0 ac 1
xbias    ib_in ib_out vdd vdd vss bias

* A1 with the coil, A2 from A1, loaded as in the channel
xa1      sum_p sum_n v1p v1n vref ib_in vdd vss input_stage
xcoil    sum_p sum_n emf coil
c_link_p v1p a2_inp 1
c_link_n v1n a2_inn 1
xa2      a2_inp a2_inn vxp vxn out_p out_n vref ib_out vdd vss output_stage
xpz      sum_p sum_n v1p v1n vxp vxn out_p out_n vss pole_zero
c_load_p out_p vss 10p
c_load_n out_n vss 10p
r_load   out_p out_n 100k

.control
set wr_singlescale
set temps = ( 0 -40 25 125 )
let index = 0
foreach tag corner cold room hot
  let index = index + 1
  if index > 1
    if drift = 0
      break
    end
    option temp = $temps[$&index]
  end
  op
  ac dec 20 1 100meg
  let a1_in = v(sum_p) - v(sum_n)
  let a1_out = v(v1p) - v(v1n)
  let a2_in = v(vxp) - v(vxn)
  let a2_out = v(out_p) - v(out_n)
  wrdata model_gain_$tag a1_in a1_out a2_in a2_out
end
.endc
.end
