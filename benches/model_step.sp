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

* rising and falling edges of the rail current, 2 kHz
v_rise   emf        fall pulse(0  10m 10u  10n 10n 0.99u 500u)
v_fall   fall       0    pulse(0 -10m 260u 10n 10n 0.99u 500u)
.include model_dut.inc

.control
set wr_singlescale
tran 0.5u 3m 0 0.5u
let out = v(out_p) - v(out_n)
let rail = integ(v(emf)) / 5n
linearize out rail
wrdata model_step rail out
.endc
.end
