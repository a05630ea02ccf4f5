AROS model bench: Verilog-A channel with the bench coil
* ----------------------------------------------------------------------------
* model_ac.sp  model response from the coil EMF, averaged servo
* ----------------------------------------------------------------------------
* The command bench gives every model parameter and the coil's temperature
* (celsius) as parameters; the deck has no defaults, so that a parameter
* left out fails the run. The model itself holds no temperature: its
* parameters were measured at that temperature.

.include ../spice/coil.spice
.temp {celsius}

v_emf    emf        0 dc 0 ac 1
.include model_dut.inc

.control
set wr_singlescale
op
let output_offset_mv = (v(out_p) - v(out_n)) * 1e3
print output_offset_mv
ac dec 40 10u 100k
let out = v(out_p) - v(out_n)
wrdata model_ac out
.endc
.end
