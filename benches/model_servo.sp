AROS model bench: chopped servo amplifier gain and input conductance
* ----------------------------------------------------------------------------
* model_servo.sp  servo amplifier's averaged DC gain, chopped at 100 kHz
* ----------------------------------------------------------------------------
* The servo amplifier runs in unity feedback as in servo_offset, with a DC
* source in series with each input that steps from +vd to -vd. Between the
* two settled windows Vint moves by about 2 vd, its input by 2 vd over the
* gain, and the current into its inputs by that input over the resistance
* that the switched gate capacitance of the input pair presents.

.param vdd=1.8 vd=0.4 settle=12.5u periods=3

* supplies, and the bias cell with its other two sinks on vdd
vdd       vdd     0       {vdd}
vrefsrc   vrefs   0       0.70
rref      vrefs   vref    1k
xbias     vdd     vdd     ib      vdd     0       bias

* clock and control, 50 % duty at the half-supply crossings
vchop     chops   0       pulse(0 {vdd} 2.5u 100p 100p 4.9999u 10u)
rchop     chops   chop    100
voff      offs    0       0
roff      offs    servo_off 100

* device under test
xdut ina inb intp intn chop servo_off vref ib vdd 0 servo_core

* unity feedback through the stepped sources, which are the ammeters
vtesta    intp    ina     pwl(0 {vd/2} {settle + periods * 10u + 2.5u} {vd/2} {settle + periods * 10u + 3.5u} {-vd/2})
vtestb    intn    inb     pwl(0 {-vd/2} {settle + periods * 10u + 2.5u} {-vd/2} {settle + periods * 10u + 3.5u} {vd/2})

* injection load
rfbp      intp    vref    309k
rfbn      intn    vref    309k

* differential probes
einput    input   0       ina     inb     1
eoutput   output  0       intp    intn    1

* The tolerances are those of servo_offset, for the same reasons. Each
* window averages whole chopper periods and opens and closes on a chopper
* edge, where ngspice always places a time point. The period averages
* settle within the first period after the operating point and after the
* step, and agree from period to period within 0.1 nV.
* The probes have unity gain and the currents are read from the sources:
* behavioural probes that scale a current by 1e12 kept Newton from
* converging at ff_hot.
.options gmin=1e-15 abstol=1e-15 chgtol=1e-18 reltol=1e-4
.save v(input) v(output) i(vtesta) i(vtestb)

.tran 10n {settle + (2 * periods + 2) * 10u} 0 100n

.meas tran input_high     avg v(input)    from={settle} to={settle + periods * 10u}
.meas tran output_high    avg v(output)   from={settle} to={settle + periods * 10u}
.meas tran current_a_high avg i(vtesta)   from={settle} to={settle + periods * 10u}
.meas tran current_b_high avg i(vtestb)   from={settle} to={settle + periods * 10u}
.meas tran input_low      avg v(input)    from={settle + (periods + 2) * 10u} to={settle + (2 * periods + 2) * 10u}
.meas tran output_low     avg v(output)   from={settle + (periods + 2) * 10u} to={settle + (2 * periods + 2) * 10u}
.meas tran current_a_low  avg i(vtesta)   from={settle + (periods + 2) * 10u} to={settle + (2 * periods + 2) * 10u}
.meas tran current_b_low  avg i(vtestb)   from={settle + (periods + 2) * 10u} to={settle + (2 * periods + 2) * 10u}

.end
