servo_offset: chopped servo amplifier in unity feedback
* ----------------------------------------------------------------------------
* servo_offset.sp  residual offset and input current, chopped
* ----------------------------------------------------------------------------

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

* unity feedback through ammeters
vsensea   intp    ina     0
vsenseb   intn    inb     0

* injection load
rfbp      intp    vref    309k
rfbn      intn    vref    309k

* probes in uV and pA
bresidual residual 0      v = (v(intp) - v(intn)) * 1e6
bcurrenta currenta 0      v = i(vsensea) * 1e12
bcurrentb currentb 0      v = i(vsenseb) * 1e12

* The default gmin of 1 pS across every junction would read as a leak of
* about 0.4 pA per input switch, so it is lowered. The charge tolerances
* keep the averaged switch current from drifting with the time step. With
* the default reltol the averaged currents moved by up to 1 pA against a run
* at reltol 1e-5 and 20 ns steps; at 1e-4 they agree within 0.05 pA.
.options gmin=1e-15 abstol=1e-15 chgtol=1e-18 reltol=1e-4

* One period of settling, then 20 whole periods averaged. Each window opens
* and closes on a chopper edge, where ngspice always places a time point.
* A boundary in mid-phase falls between time points and cuts a piece of the
* chopped offset off the average, which moved it by up to 0.4 uV and 0.15 pA.
* The period averages have settled within the first period.
.param settle=12.5u periods=20
.save v(residual) v(currenta) v(currentb)

.tran 10n {settle + periods * 10u} 0 100n
.meas tran residual_uv    avg v(residual) from={settle} to={settle + periods * 10u}
.meas tran ina_current_pa avg v(currenta) from={settle} to={settle + periods * 10u}
.meas tran inb_current_pa avg v(currentb) from={settle} to={settle + periods * 10u}

.end
