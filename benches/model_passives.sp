AROS model bench: resistors and capacitors of the channel at three temperatures
* ----------------------------------------------------------------------------
* model_passives.sp  R and C of the stages and the servo network
* ----------------------------------------------------------------------------
* Every port of the stages and of the servo network is held by a source, so
* that each resistor is read from the current that its source alone feeds.
* The amplifiers' outputs are held too and their current is never read. C1,
* C3 and Cint are read at 100 kHz from a node that only the capacitor ties
* to the measuring source, C3 at the node between R3 and C3. The servo runs
* (servo_off = 0), because parking it shorts its inputs to Vint. The first
* pass is at the corner's own temperature, then -40, 25 and 125 C unless
* drift = 0.

.param vdd=1.8 drift=1
.csparam drift={drift}
.include ../spice/servo.spice

v_vdd    vdd        0 {vdd}
v_ground vss        0 0
v_ref    vref_bench 0 0.70
r_ref    vref_bench vref 1k
xbias    ib_in ib_out ib_servo vdd vss bias

* Input stage, summing nodes 50 mV above its outputs
xa1      a1_inp a1_inn a1_outp a1_outn vref ib_in vdd vss input_stage
v_a1_inp a1_inp 0 dc 0.70
v_a1_inn a1_inn 0 dc 0.70
v_a1_op  a1_outp 0 dc 0.65 ac 1
v_a1_on  a1_outn 0 dc 0.65 ac 1

* Output stage
xa2      a2_inp a2_inn a2_sump a2_sumn a2_outp a2_outn vref ib_out vdd vss output_stage
v_a2_inp a2_inp 0 dc 0.65
v_a2_inn a2_inn 0 dc 0.65
v_a2_sp  a2_sump 0 dc 0.70
v_a2_sn  a2_sumn 0 dc 0.70
v_a2_op  a2_outp 0 dc 0.75
v_a2_on  a2_outn 0 dc 0.75

* R1, C1, R3 and C3 between the stages' ports, the node between R3 and C3 held
xpz      a1_inp a1_inn a1_outp a1_outn a2_sump a2_sumn a2_outp a2_outn vss pole_zero
v_a2_cp  xpz.c3_p 0 dc 0.70 ac 1
v_a2_cn  xpz.c3_n 0 dc 0.70 ac 1

* Servo network, integrator nodes held
xservo   s_v1p s_v1n s_vxp s_vxn s_sump s_sumn chop servo_off vref ib_servo vdd vss servo
v_chop   chop 0 0
v_soff   servo_off 0 0
v_s_v1p  s_v1p 0 dc 0.75
v_s_v1n  s_v1n 0 dc 0.75
v_s_vxp  s_vxp 0 dc 0.65
v_s_vxn  s_vxn 0 dc 0.65
v_s_ina  xservo.ina  0 dc 0.70
v_s_inb  xservo.inb  0 dc 0.70
v_s_intp xservo.intp 0 dc 0.75 ac 1
v_s_intn xservo.intn 0 dc 0.75 ac 1
v_s_sump s_sump 0 dc 0.70
v_s_sumn s_sumn 0 dc 0.70

.control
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
  let r1p_$tag = (v(a1_outn) - v(a1_inp)) / i(v_a1_inp)
  let r1n_$tag = (v(a1_outp) - v(a1_inn)) / i(v_a1_inn)
  let r2p_$tag = (v(a2_inp) - v(a2_sump)) / -i(v_a2_inp)
  let r2n_$tag = (v(a2_inn) - v(a2_sumn)) / -i(v_a2_inn)
  let r3p_$tag = (v(a2_outn) - v(xpz.c3_p)) / i(v_a2_cp)
  let r3n_$tag = (v(a2_outp) - v(xpz.c3_n)) / i(v_a2_cn)
  let r4p_$tag = (v(a2_outn) - v(a2_sump)) / (i(v_a2_sp) + i(v_a2_inp))
  let r4n_$tag = (v(a2_outp) - v(a2_sumn)) / (i(v_a2_sn) + i(v_a2_inn))
  let rs_ap_$tag = (v(s_v1p) - v(xservo.ina)) / -i(v_s_v1p)
  let rs_an_$tag = (v(s_vxn) - v(xservo.ina)) / -i(v_s_vxn)
  let rs_bn_$tag = (v(s_v1n) - v(xservo.inb)) / -i(v_s_v1n)
  let rs_bp_$tag = (v(s_vxp) - v(xservo.inb)) / -i(v_s_vxp)
  let rfb_p_$tag = (v(xservo.intp) - v(s_sump)) / i(v_s_sump)
  let rfb_n_$tag = (v(xservo.intn) - v(s_sumn)) / i(v_s_sumn)
  print r1p_$tag r1n_$tag r2p_$tag r2n_$tag r3p_$tag r3n_$tag r4p_$tag r4n_$tag
  print rs_ap_$tag rs_an_$tag rs_bn_$tag rs_bp_$tag rfb_p_$tag rfb_n_$tag
  ac lin 1 100k 100k
  let omega = 2 * pi * 100e3
  let c1p_$tag = imag(i(v_a1_inp)) / omega
  let c1n_$tag = imag(i(v_a1_inn)) / omega
  let c3p_$tag = imag(i(v_a2_sp)) / omega
  let c3n_$tag = imag(i(v_a2_sn)) / omega
  let cint_p_$tag = imag(i(v_s_ina)) / omega
  let cint_n_$tag = imag(i(v_s_inb)) / omega
  print c1p_$tag c1n_$tag c3p_$tag c3n_$tag cint_p_$tag cint_n_$tag
end
.endc
.end
