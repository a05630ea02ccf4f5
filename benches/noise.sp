AROS noise bench: small-signal noise estimate, choppers held
* ----------------------------------------------------------------------------
* noise.sp  output and input-referred noise from .noise
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so every figure here is an
* estimate from .noise with the choppers held in the crossed phase and the
* servo running. The chopped servo's folded noise and the switches' sampled
* noise are not in it. The input is the coil EMF, so the coil's own resistor
* noise is included.
*
* A one-point run at 20 kHz with a summary writes every noise generator's
* output density to noise_20k, from which the post script ranks the devices.

.param vdd=1.8 offset_v=0
.include fixture.inc

v_vdd   vdd       0 {vdd}
v_emf   emf       0 dc 0 ac 1
r_chop  chop_src  chop 50
v_chop  chop_src  0 0
r_soff  soff_src  servo_off 50
v_soff  soff_src  0 0

.control
op

* Spectrum
noise v(out_p, out_n) v_emf dec 20 10 1meg
setplot noise1
let freq = real(frequency)
* 20 points a decade from 10 Hz: 100 Hz, 1 kHz and 10 kHz are points 20, 40, 60
let f_100 = freq[20]
let f_1k  = freq[40]
let f_10k = freq[60]
print f_100 f_1k f_10k
let in_nv_100 = inoise_spectrum[20] * 1e9
let in_nv_1k  = inoise_spectrum[40] * 1e9
let in_nv_10k = inoise_spectrum[60] * 1e9
let out_uv_1k = onoise_spectrum[40] * 1e6
print in_nv_100 in_nv_1k in_nv_10k out_uv_1k
set wr_singlescale
wrdata noise_density onoise_spectrum inoise_spectrum

* Integrated output noise
noise v(out_p, out_n) v_emf dec 20 10 100k 1
setplot noise4
let out_rms_uv = onoise_total * 1e6
print out_rms_uv

* Contributors at 20 kHz
noise v(out_p, out_n) v_emf lin 1 20k 20k 1
setplot noise5
let in_nv_20k = inoise_spectrum * 1e9
print in_nv_20k
print all > noise_20k
.endc
.end
