.. ---------------------------------------------------------------------------
.. datasheet.rst  AROS coil channel datasheet
.. ---------------------------------------------------------------------------

============================================
AROS coil channel for hybrid current sensing
============================================

1. Description
==============

AROS is the coil channel of a hybrid magnetic current sensor, delivered as analog IP on SKY130 at 1.8 V. A pick-up coil next to a current rail gives an EMF proportional to dI/dt. The input stage holds the coil at a virtual ground and turns its current into a voltage, and the output stage integrates that voltage above the 2 kHz crossover fx, so that the differential output follows the rail current from fx upward. The host's Hall path covers the band below fx. R1 and R3 carry a metal 1 share and R2 a res_xhigh_po share, so that the gain from 5 to 50 kHz follows neither the coil's copper nor the temperature.

A chopped dual differential DC servo loop senses the DC voltage across R2, the resistor between the stages, and drives it to zero through Rfb into the input stage's summing nodes. Its chopped integrator acts as a DC-blocking capacitor far larger than any that fits on chip, so the coil path's high-pass corner sits near 13 Hz, two decades below fx, with nothing off chip, and an offset in series with the coil path is suppressed by more than 75 dB at every corner.

Every figure in this datasheet names its source: the Verilog-A model, the schematic, or the extracted layout. servo_core is simulated from its extracted layout in every transistor run, and the bias cell, the two stages and pole_zero from their schematics with junction areas and estimated wire loads, each metal meander as a five-section RC ladder with its estimated capacitance. Unless a table says otherwise, the figures come from the sign-off run of commit a8f960f, made on 2026-12-21 on a clean clone by `bash .ci/run` and called the sign-off run below. Its tables are kept in doc/results.

2. Block diagram
================

The single-ended equivalent is drawn below. Every path is fully differential, the servo senses both R2 crosswise through four Rs, and its injection through Rfb is crossed exactly once.

::

                 R1 || C1                      R4 || (R3 + C3)
               +---/\/\---+                   +-----/\/\-----+
      coil     |          |     R2            |              |
    e-L-Rc ----+--[ A1 ]--+-+--/\/\--+--------+--[ A2 ]------+---- out_p, out_n
               ^  input   V1|        |Vx        output
               |  stage     Rs       Rs         stage
               |            +--[ chop | servo amplifier | chop ]--+ Vint
               |                 Cint from Vint to the servo inputs|
               +--- Rfb (crossed once) <-----------------------------+
      clk 1.6 MHz --> [ chop_clock ] --> chop 100 kHz, servo_off
                      [ bias, constant gm ] --> 10 uA to each amplifier

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - input_stage (A1)
     - Fully differential two-stage Miller transimpedance stage with its own CMFB, a PMOS input pair near weak inversion and long NMOS loads for low noise. fp1 is the pole of V1 against the coil EMF, with the coil at 25 C. A1's loop gain against the coil's resistance places it near 134 kHz at tt (poles bench, extracted servo_core and schematic stages, clean-clone CI run of 3fc2f0e on 2026-12-21, whose circuit is that of a8f960f), below 1 / (2 pi R1 C1) with R1 = 40 kohm and C1 = 28.4 pF per side (in pole_zero).
   * - output_stage (A2)
     - Fully differential two-stage Miller stage with a folded-cascode first stage and its own CMFB. R2 = 40 kohm in (55 % res_xhigh_po), R4 = 2.76 Mohm in parallel with R3 + C3 back, so fx = 1 / (2 pi (R3 + R4) C3) and the zero fz2 cancels fp1. A 0.45 by 0.45 um junction to vss on each summing node and between R2's res_high_po units and R2x bounds both ends of R2x.
   * - pole_zero
     - R1, C1, R3 and C3 of both sides in one leaf. R1 and R3 are 86 % metal 1 (0.14 um meander) and 14 % res_high_po, and R3 is longer than R1 by one trim segment, which places fz2 on fp1. Read against the coil current alone, fz2 falls below 1 / (2 pi R1 C1) by more than the pole-zero rows allow. R2 is 55 % res_xhigh_po and 45 % res_high_po, so R1 / R2 rises with the coil's resistance.
   * - servo_core
     - Chopped folded-cascode servo amplifier with a Miller second stage, an input chopper and two current-domain output choppers, Cint = 73.4 pF MIM per side, and park switches across Cint.
   * - servo network
     - Four Rs of 20 Mohm sense both R2, two Rfb of 309 kohm inject into the summing nodes.
   * - bias
     - Constant-gm reference with start-up, three cascoded 10 uA sinks.
   * - chop_clock
     - Logic: clk / 16 chopper phase with exact duty, hold, and a two-flip-flop servo_off.

3. Pins
=======

The channel's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vref
     - input
     - common-mode reference, 0.70 V, driven through 1 kohm or less
   * - coil_p, coil_n
     - input
     - coil terminals, the input stage's summing nodes
   * - out_p, out_n
     - output
     - differential output, common mode at vref
   * - chop
     - input
     - chopper phase from chop_clock, 0 = crossed, 1 = straight
   * - servo_off
     - input
     - from chop_clock: 0 = servo runs, 1 = integrator parked at zero

The logic, chop_clock, has the pins below. Every output resets to 0.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 1.6 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - hold[1:0]
     - input
     - hold[1] = 1 freezes chop at hold[0]
   * - servo_off_in
     - input
     - servo disable request
   * - chop
     - output
     - registered clk / 16, 50 % duty
   * - servo_off
     - output
     - servo_off_in through two flip-flops

4. Operating conditions
=======================

The channel is specified over the conditions below. The three sign-off corners are tt (1.8 V, 25 C, typical resistors and capacitors), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 25
     - 125
     - C
   * - vref
     -
     - 0.70
     -
     - V
   * - clk
     -
     - 1.6
     -
     - MHz
   * - Coil resistance at 25 C (bench coil, rising 0.34 %/K)
     -
     - 20
     -
     - kohm
   * - Coil inductance (bench coil)
     -
     - 10
     -
     - uH
   * - Output load, each side to vss and across the outputs
     -
     - 10 pF, 100 kohm
     -
     -

5. Electrical characteristics
=============================

The table below gives each figure's least and greatest value over the three corners, and its value at tt. A mismatch figure is \|mean\| + 3 sigma over 30 fixed-seed samples at tt, and for the second pole-zero row at ss_cold. The limits are the specification's, and the rows marked "own" are the project's own. The kit's metal 1 resistor has no mismatch model, so the pole-zero mismatch runs see none from the metal share of R1 and R3.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 7 18

   * - Parameter
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Source
   * - Offset suppression, 10 mV in series with the coil path, worse chopper phase
     - at least 40; own row at least 70
     - 76.4
     - 81.3
     - 82.5
     - dB
     - extracted servo_core, schematic stages
   * - High-pass corner fHP of the coil path
     - at most 20; own row at most 17
     - 12.1
     - 13.4
     - 15.8
     - Hz
     - model
   * - Crossover fx, transistor channel
     - 
     - 1.63
     - 1.97
     - 2.39
     - kHz
     - extracted servo_core, schematic stages
   * - Model fx against the transistor channel
     - -3 to 3
     - -0.358
     - -0.070
     - -0.070
     - %
     - model and transistors
   * - Model gain against the transistor channel, 5 to 50 kHz, worst
     - 
     - -0.151
     - -0.118
     - -0.102
     - %
     - model and transistors
   * - Servo loop gain T(0), chopped
     - 
     - 72.7
     - 76.7
     - 77.6
     - dB
     - model, from a chopped run of the extracted servo_core
   * - Output offset, \|mean\| + 3 sigma
     - at most 20
     - 
     - 14.8
     - 
     - mV
     - model fed with the measured offsets
   * - Servo residual offset, \|mean\| + 3 sigma
     - -100 to 100
     - 
     - 36.0
     - 
     - uV
     - extracted servo_core
   * - DC current into each servo input, \|mean\| + 3 sigma
     - -3.5 to 3.5 (own), missed
     - 
     - 4.68
     - 
     - pA
     - extracted servo_core
   * - Pole-zero match fz2 against fp1 (V1 against the coil EMF), \|mean\| + 3 sigma
     - -2 to 2; own row at ss_cold -2 to 2
     - 
     - 0.47
     - 1.62 (ss_cold)
     - %
     - extracted servo_core, schematic stages
   * - Pole-zero match with no mismatch, coil at 25 C
     - -1.2 to 1.2 (own)
     - -1.05
     - -0.06
     - 1.01
     - %
     - extracted servo_core, schematic stages
   * - Function, clocked transient gain against AC gain at 20 kHz
     - -1 to 1
     - -0.036
     - -0.020
     - -0.013
     - %
     - extracted servo_core, schematic stages, logic in Icarus
   * - Output stage gain against R4/R2 at 200 Hz
     - -1 to 1 (own)
     - -0.204
     - -0.161
     - -0.161
     - %
     - extracted servo_core, schematic stages
   * - Current bandwidth of the coil path
     - at least 5 (own)
     - 7.06
     - 20.0
     - 27.2
     - MHz
     - extracted servo_core, schematic stages
   * - Input-referred noise at 20 kHz, .noise estimate
     - at most 45 at tt (own)
     - 34.1
     - 40.6
     - 51.6
     - nV/rtHz
     - extracted servo_core, schematic stages; ss_cold and ff_hot from the noise run of section 8
   * - Smallest vds - vdsat, tails and mirrors of the signal path
     - at least 100 (own)
     - 108.0
     - 181.9
     - 181.9
     - mV
     - extracted servo_core, schematic stages
   * - Phase margin, input stage differential
     - at least 55
     - 86.2
     - 91.0
     - 95.0
     - deg
     - extracted servo_core, schematic stages
   * - Phase margin, input stage common mode
     - at least 55
     - 68.1
     - 68.1
     - 75.3
     - deg
     - extracted servo_core, schematic stages
   * - Phase margin, output stage differential
     - at least 55
     - 66.9
     - 74.8
     - 80.3
     - deg
     - extracted servo_core, schematic stages
   * - Phase margin, output stage common mode
     - at least 55
     - 60.1
     - 65.3
     - 68.2
     - deg
     - extracted servo_core, schematic stages
   * - Phase margin, servo loop
     - at least 55
     - 90.0
     - 90.0
     - 90.0
     - deg
     - extracted servo_core, schematic stages
   * - Phase margin, servo amplifier in its integrator
     - at least 55
     - 69.5
     - 72.3
     - 72.3
     - deg
     - extracted servo_core
   * - Phase margin, servo amplifier common mode
     - at least 55
     - 62.6
     - 65.7
     - 65.9
     - deg
     - extracted servo_core
   * - Bias current 200 us after a supply ramp, lower of two ramps
     - 3 to 30
     - 6.88
     - 10.0
     - 14.8
     - uA
     - schematic bias, whole channel
   * - Supply current, choppers clocked
     - at most 1.8
     - 
     - 0.725
     - 
     - mA
     - extracted servo_core, schematic stages
   * - Supply rejection, input-referred, 1 to 100 kHz, worst
     - at least 80 (own)
     - 113.7
     - 115.0
     - 115.0
     - dB
     - extracted servo_core, schematic stages
   * - Gain drift 5 to 50 kHz over -40 to 125 C (stretch), combined models
     - at most 2, missed (tool)
     - 5.92
     - 6.64
     - 7.60
     - %
     - model, res_xhigh_po without its coefficient
   * - Gain change 5 to 50 kHz from 25 C, combined models
     - -2 to 2 (own), missed (tool)
     - -7.59
     - -6.64
     - -5.91
     - %
     - extracted servo_core, schematic stages, res_xhigh_po without its coefficient
   * - Gain change 5 to 50 kHz from 25 C, kit's own library
     - -2 to 2 (`make drift-kit`)
     - -1.20
     - -0.50
     - -0.50
     - %
     - schematic servo_core and stages, `make drift-kit` in the CI run

Each phase margin is the worse of two operating points, 0 mV and the 10 mV test offset held by the servo. fx moves with the corners' resistor and capacitor values, because it is 1 / (2 pi (R3 + R4) C3); the model follows it within 0.36 %. The servo's loop gain is the model's, from the averaged gain of the chopped servo amplifier (104.9 dB at tt, 100.5 dB at ff_hot) and the load that the switched input pair puts on ina and inb (32 nS at tt). The current into the servo inputs does not meet the project's own limit (section 13).

The gain drift rows need res_xhigh_po's negative temperature coefficient, which the combined models loaded by the sign-off tool drop (ngspice ignores a coefficient on the model card of a resistor whose value is an expression). The kit's own ngspice library keeps it, and the same drift bench on that library stays within 1.20 % at every corner.

6. Modes of operation
=====================

6.1 Running
-----------

With chop_clock running and servo_off = 0, the servo integrates the DC voltage across R2 and the channel passes the coil's band from fHP to the output, falling as 1/f above fx. The chopper phase toggles every 8 clocks, so chop runs at 100 kHz from a 1.6 MHz clock, and each quad makes its own non-overlap with its transistor drivers: break before make at the servo inputs, make before break in the amplifier's current paths.

6.2 servo_off
-------------

While servo_off = 1, T-switches short each Cint, the servo amplifier sits in unity feedback, and both servo outputs stay at vref, so no offset is injected and the integrator holds no charge. With the 10 mV test offset applied, the servo outputs sit within 0.42 mV (tt), 0.46 mV (ss_cold) and 0.67 mV (ff_hot) of vref in the sign-off run, and the offset bench fails above 20 mV. On release the servo starts from zero and settles the channel's offset with its own time constant. The release bench applies the 10 mV test offset, holds the choppers in the crossed phase, and takes the time until the differential output stays within 10 mV of its final value (`make release`, `signoff sim` of 2026-12-21 on the circuit of a8f960f, extracted servo_core).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Settling after release (ms)
     - Final output (mV)
   * - tt
     - 70.4
     - 0.24
   * - ss_cold
     - 89.1
     - 0.30
   * - ff_hot
     - 54.0
     - 0.15

6.3 Hold and reset
------------------

hold[1] = 1 freezes chop at hold[0] and restarts the divider, so the first half period after release is a full 8 clocks. Reset is asynchronous and sets chop and servo_off to 0, which is the running state with the chopper crossed, and the channel is at its servo equilibrium in that state. The logic's timing is given below, at clk = 1.6 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Clocks
     - Time
   * - chop period
     - 16
     - 10 us
   * - chop high and low time
     - 8 and 8
     - 5 us each
   * - First half period after reset or after hold is released
     - 8
     - 5 us
   * - servo_off latency, rising and falling
     - 2
     - 1.25 us
   * - Outputs after reset
     - chop = 0, servo_off = 0
     -

These are checked by the logic's own self-checking testbench and its reset test in Icarus, which the sign-off run reports as 0 failures and 0 unknown outputs after reset.

7. Supply current
=================

The supply bench runs the whole channel with chop_clock driving the choppers at 100 kHz and takes the mean over ten chopper periods. The logic runs in Icarus in that bench and draws nothing, so its share is the OpenROAD flow's power estimate at the default switching activity, divided by the supply. Both are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - tt
     - Unit
     - Source
   * - Channel, choppers clocked at 100 kHz
     - 0.725
     - mA
     - supply bench, extracted servo_core, schematic stages
   * - Logic, power estimate of the flow at its worse corner (fast, 1.95 V, -40 C)
     - 1.25
     - uW
     - OpenROAD flow, estimate
   * - Logic, as supply current at 1.8 V
     - 0.7
     - uA
     - from the line above, estimate

The specification's limit is 1.8 mA at tt.

8. Noise
========

ngspice has no periodic noise analysis, so the noise below is an estimate from .noise with the choppers held in the crossed phase and the servo running. The chopped servo's folded noise and the switches' sampled noise are not in it. It is referred to the coil EMF and includes the bench coil's own resistor noise. The tt figure at 20 kHz is the sign-off run's, and the table comes from the noise bench at each corner (`signoff sim` noise of 2026-12-21 on the circuit of a8f960f, extracted servo_core), whose tt figures equal the sign-off run's.

The estimates are listed below at each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Input-referred noise density at 100 Hz (nV/rtHz)
     - 271
     - 232
     - 335
   * - Input-referred noise density at 1 kHz (nV/rtHz)
     - 104
     - 89.6
     - 125
   * - Input-referred noise density at 10 kHz (nV/rtHz)
     - 47.6
     - 40.3
     - 59.4
   * - Input-referred noise density at 20 kHz (nV/rtHz)
     - 40.6
     - 34.1
     - 51.6
   * - Output noise density at 1 kHz (uV/rtHz)
     - 25.5
     - 30.7
     - 22.6
   * - Output noise, 10 Hz to 100 kHz (mV rms)
     - 1.85
     - 2.21
     - 1.73

The project's own row holds the input-referred noise at 20 kHz at 45 nV/rtHz or less at tt. The noise bench ranks every noise generator at 20 kHz, and its five largest at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - Input-referred (nV/rtHz)
     - Share of the output noise power (%)
   * - A1 load, each of two (xin.xmloadp, xin.xmloadn)
     - 19.7
     - 23.5
   * - Bench coil resistor (xcoil.r_coil)
     - 18.1
     - 20.0
   * - A1 input device, each of two (xin.xminp, xin.xminn)
     - 9.9
     - 6.0

The coil's own resistor sets 18.1 nV/rtHz at 25 C. A1's loads are 23.25/8 um, with a gm below that of the 150/2.5 um input pair near weak inversion, and most of their noise at 20 kHz is still flicker noise.

9. Supply rejection
===================

The supply rejection bench applies the 10 mV test offset, lets the servo hold it, and drives the channel once from the coil EMF and once from vdd in each held chopper phase. The input-referred rejection is the ratio of the two gains to the differential output at the same frequency. The row holds the worst of 1, 10 and 100 kHz and both phases at 80 dB or more.

The figures are listed below, worst of 1, 10 and 100 kHz and both phases, with the curves of the same run (10 Hz to 1 MHz, worse phase) after the table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Input-referred supply rejection (dB)
     - 115.4
     - 114.1
     - 114.3

.. image:: plots/supply_rejection.png

10. Typical performance curves
==============================

The curves below are drawn by `make plots` from the data of the sign-off run.

The channel's response from the coil EMF to the differential output is shown below at the three corners, transistors in full lines and the model in dashed lines.

.. image:: plots/channel_response.png

The model's response to a 2 kHz square rail current with 1 us edges, through 5 nH of mutual inductance, is shown below at tt. The coil path carries the edges and decays with the time constant of fx, and the host's Hall path adds the rest.

.. image:: plots/model_step.png

The pole-zero match and the servo residual offset over the 30 mismatch samples are shown below.

.. image:: plots/pole_zero_match.png

.. image:: plots/servo_residual_offset.png

11. Layout
==========

servo_core is drawn by one Magic script in 596.6 by 320.9 um. The input pair is a common-centroid cross quad with dummies. Each Cint is 48 MIM units, interleaved with the other side's in common centroid inside a ring of dummy units. The chopper quads are symmetric, and every phase line crosses the whole switch row so that it couples into both input nodes alike. The other blocks, bias, input_stage, output_stage and pole_zero, are not drawn yet.

.. image:: servo_core_layout.png

12. Verification summary
========================

The sign-off run judged every row of the specification and the project's own rows at the three corners, with 30 fixed-seed mismatch samples at tt where matching matters and at ss_cold for the second pole-zero row. Its verdicts were SIGNOFF OPEN for the channel (signoff/aros.toml), with 31 of 34 rows met and three open rows on the pending list (the two servo input current rows and the transistor drift row), and SIGNOFF PASS for servo_core's layout (signoff/servo_core.toml): no DRC error in Magic or KLayout, an LVS match in netgen, a capacitance extraction, and the residual offset of the extracted cell at 36.0 uV against 100 uV. The stretch row gain_drift was printed unmet and gates nothing. The same CI run ran `make drift-kit`, which met its 2 % at every corner. The run took 22 min 35 s of wall time on 8 cores.

The logic passed its own self-checking testbench and its reset test in Icarus, and went through the stock OpenROAD flow for sky130hd with slow and fast corners and a 5 % derate: worst setup slack 498.4 ns, worst hold slack 0.19 ns, and no detailed-route violation.

Four planted faults, each a patch applied to a copy, were run in the same sign-off, and each was caught by the check that it names.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Planted fault
     - Caught by
     - Result
   * - Servo injection wired on the same side (circuit)
     - offset_suppression
     - caught
   * - Rfb built from half its units (circuit, moves the model's fHP)
     - highpass_corner
     - caught
   * - Chopper sink crossed in the layout script
     - LVS
     - caught
   * - Wrong terminal count in chop_clock (logic)
     - logic_bench
     - caught

The shortest bench of each block was also run once, outside CI, at eight crossings that the specification's ranges allow beyond the three corners (`make crossed`, run of 2026-12-21 on the circuit of a8f960f, extracted servo_core, the other leaves from their schematics): slow and fast transistors at both ends of temperature and supply, resistors and capacitors against the transistors, and skewed transistors. Every row that those benches feed was met at every crossing. The smallest margins were 56.2 degrees for the output stage's common-mode loop and 57.1 degrees for the servo amplifier's, both at sf, 125 C, and 60.3 degrees for A1's common-mode loop at ss, -40 C with low resistors.

13. Open items
==============

The items below are open in this release, each with its figure. signoff/pending holds the same list.

- The gain drift rows read 5.9 to 7.6 % in the sign-off tool, whose combined models drop res_xhigh_po's temperature coefficient, so R2 reads flat over temperature. The same drift bench on the kit's own ngspice library (`make drift-kit`) gives -0.50 % (tt), -0.98 % (ss_cold) and -1.20 % (ff_hot). Both rows stay on the pending list with a reason that names the tool (AROS design failures, section 44).
- The DC current that the input chopper moves into each servo input is 4.68 pA (ina) and 4.66 pA (inb) at \|mean\| + 3 sigma on the extracted layout, against the 3.5 pA that the error budget allots to it. Three designs of the input chopper are recorded in AROS design failures, section 32.
- The error budget's 3-sigma output offset with the spreads of the sign-off run is 15.2 mV, against its design target of 14 mV. The specification's output offset row, on the model, is met at 14.8 mV against 20 mV.
- The kit's metal 1 resistor has no mismatch model, so the pole-zero mismatch runs see none from the metal share of R1 and R3.
- The noise is an estimate from .noise with the choppers held (section 8).
- Only servo_core is drawn. bias, input_stage, output_stage and pole_zero are simulated from their schematics with estimated wire loads, and each metal meander as an RC ladder with its estimated capacitance.
