AROS stability bench: seven loop gains by Tian's method
* ----------------------------------------------------------------------------
* stability.sp  loop gains of every feedback loop, choppers held
* ----------------------------------------------------------------------------
* Each loop is broken across a series element with a bench source (voltage
* injection) and fed at the same node by a bench current source (current
* injection). The amplifiers are broken at their output links (ao side
* drives, port side loads); the servo loop at the metal links between Vint
* and Rfb. Sources with zero AC amplitude short the element they straddle,
* so all probes stay in place and each run drives one pair. Every loop is
* taken at the 0 mV operating point and again with the 10 mV test offset,
* which the servo holds; the files carry the offset in millivolts.
*
* The stage loops are swept from 100 Hz. Below the servo's band a break at
* A1's output also opens the servo's path through R1, which is positive and
* holds the integrator's pole in the right half plane, so that return ratio
* reads 180 degrees at 1 mHz in a stable channel. The servo loops are swept
* from 1 uHz, below the integrator's own pole (near 1 mHz at ss_cold).

.param vdd=1.8 offset_v=0
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 0
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

* Input stage links
v_in_p  xdut.v1p         xdut.xin.ao_p   dc 0 ac 0
v_in_n  xdut.v1n         xdut.xin.ao_n   dc 0 ac 0
i_in_p  0 xdut.xin.ao_p  dc 0 ac 0
i_in_n  0 xdut.xin.ao_n  dc 0 ac 0

* Output stage links
v_out_p out_p            xdut.xout.ao_p  dc 0 ac 0
v_out_n out_n            xdut.xout.ao_n  dc 0 ac 0
i_out_p 0 xdut.xout.ao_p dc 0 ac 0
i_out_n 0 xdut.xout.ao_n dc 0 ac 0

* Servo amplifier links
v_amp_p xdut.xservo.intp         xdut.xservo.xcore.ao_p dc 0 ac 0
v_amp_n xdut.xservo.intn         xdut.xservo.xcore.ao_n dc 0 ac 0
i_amp_p 0 xdut.xservo.xcore.ao_p dc 0 ac 0
i_amp_n 0 xdut.xservo.xcore.ao_n dc 0 ac 0

* Servo loop across the links from Vint to Rfb
v_srv_p xdut.xservo.injp         xdut.xservo.intp dc 0 ac 0
v_srv_n xdut.xservo.injn         xdut.xservo.intn dc 0 ac 0
i_srv_p 0 xdut.xservo.intp       dc 0 ac 0
i_srv_n 0 xdut.xservo.intn       dc 0 ac 0

.control
set wr_singlescale

foreach millivolts 0 10
  let offset_volts = $millivolts / 1000
  alter v_offset dc = $&offset_volts
  op

  * Input stage, differential and common mode
  alter v_in_p acmag = 0.5
  alter v_in_n acmag = 0.5
  alter v_in_n acphase = 180
  ac dec 20 100 1g
  wrdata stab_in_dm_v_$millivolts v(xdut.xin.ao_p) v(xdut.xin.ao_n) v(xdut.v1p) v(xdut.v1n)
  alter v_in_n acphase = 0
  ac dec 20 100 1g
  wrdata stab_in_cm_v_$millivolts v(xdut.xin.ao_p) v(xdut.xin.ao_n) v(xdut.v1p) v(xdut.v1n)
  alter v_in_p acmag = 0
  alter v_in_n acmag = 0
  alter i_in_p acmag = 1
  alter i_in_n acmag = 1
  alter i_in_n acphase = 180
  ac dec 20 100 1g
  wrdata stab_in_dm_i_$millivolts i(v_in_p) i(v_in_n)
  alter i_in_n acphase = 0
  ac dec 20 100 1g
  wrdata stab_in_cm_i_$millivolts i(v_in_p) i(v_in_n)
  alter i_in_p acmag = 0
  alter i_in_n acmag = 0

  * Output stage, differential and common mode
  alter v_out_p acmag = 0.5
  alter v_out_n acmag = 0.5
  alter v_out_n acphase = 180
  ac dec 20 100 1g
  wrdata stab_out_dm_v_$millivolts v(xdut.xout.ao_p) v(xdut.xout.ao_n) v(out_p) v(out_n)
  alter v_out_n acphase = 0
  ac dec 20 100 1g
  wrdata stab_out_cm_v_$millivolts v(xdut.xout.ao_p) v(xdut.xout.ao_n) v(out_p) v(out_n)
  alter v_out_p acmag = 0
  alter v_out_n acmag = 0
  alter i_out_p acmag = 1
  alter i_out_n acmag = 1
  alter i_out_n acphase = 180
  ac dec 20 100 1g
  wrdata stab_out_dm_i_$millivolts i(v_out_p) i(v_out_n)
  alter i_out_n acphase = 0
  ac dec 20 100 1g
  wrdata stab_out_cm_i_$millivolts i(v_out_p) i(v_out_n)
  alter i_out_p acmag = 0
  alter i_out_n acmag = 0

  * Servo amplifier in its integrator, differential and common mode
  alter v_amp_p acmag = 0.5
  alter v_amp_n acmag = 0.5
  alter v_amp_n acphase = 180
  ac dec 20 1u 1g
  wrdata stab_amp_dm_v_$millivolts v(xdut.xservo.xcore.ao_p) v(xdut.xservo.xcore.ao_n) v(xdut.xservo.intp) v(xdut.xservo.intn)
  alter v_amp_n acphase = 0
  ac dec 20 1u 1g
  wrdata stab_amp_cm_v_$millivolts v(xdut.xservo.xcore.ao_p) v(xdut.xservo.xcore.ao_n) v(xdut.xservo.intp) v(xdut.xservo.intn)
  alter v_amp_p acmag = 0
  alter v_amp_n acmag = 0
  alter i_amp_p acmag = 1
  alter i_amp_n acmag = 1
  alter i_amp_n acphase = 180
  ac dec 20 1u 1g
  wrdata stab_amp_dm_i_$millivolts i(v_amp_p) i(v_amp_n)
  alter i_amp_n acphase = 0
  ac dec 20 1u 1g
  wrdata stab_amp_cm_i_$millivolts i(v_amp_p) i(v_amp_n)
  alter i_amp_p acmag = 0
  alter i_amp_n acmag = 0

  * Servo loop, differential
  alter v_srv_p acmag = 0.5
  alter v_srv_n acmag = 0.5
  alter v_srv_n acphase = 180
  ac dec 20 1u 1g
  wrdata stab_srv_dm_v_$millivolts v(xdut.xservo.intp) v(xdut.xservo.intn) v(xdut.xservo.injp) v(xdut.xservo.injn)
  alter v_srv_p acmag = 0
  alter v_srv_n acmag = 0
  alter i_srv_p acmag = 1
  alter i_srv_n acmag = 1
  alter i_srv_n acphase = 180
  ac dec 20 1u 1g
  wrdata stab_srv_dm_i_$millivolts i(v_srv_p) i(v_srv_n)
  alter v_srv_n acphase = 0
  alter i_srv_p acmag = 0
  alter i_srv_n acmag = 0
  alter i_srv_n acphase = 0
end
.endc
.end
