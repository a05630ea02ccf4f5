.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the AROS plan review and their cover
.. ---------------------------------------------------------------------------

======================
AROS design review
======================

1. Result
=========

The plan was reviewed before any circuit was designed. Each failing case below was worked in numbers by arithmetic against the plan (no simulation stands behind the figures in the table), fixed in the plan or the design, and tied to the bench or run that shows the fix. A second set of cases came later from a reading of the plan and the specification (S1 onward). No limit was eased.

The table below lists every finding with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a servo-enable input that means "open" at 0, the logic's all-zero state at the operating point leaves the servo open. The 10 mV offset then demands about 2.8 V at the output, A2 clips, the AC reference is taken at a clipped point, and a wound-up integrator needs about 20 ms to recover in a 0.7 ms run.
     - high
     - The control input is servo_off (0 = servo on), every logic output resets to 0, and chop = 0 is a valid phase. Held-phase benches drive chop and servo_off from bench sources.
     - channel bench: fails when its operating point is more than 0.2 V from balance or Vint is more than 5 % off.
   * - R2
     - With Rfb = 620 kohm the servo output needs 0.52 V per side for the 10 mV test offset at ss, -40 C, plus about 0.3 V for A1's own offset, against about 0.5 V of swing below vref.
     - high
     - Rfb = 309 kohm and Cint = 73.4 pF per side keep fHP at 14 Hz and need 0.40 V per side for 10 mV plus a 5 mV A1 offset. The servo amplifier holds 80 dB with its outputs at vref +- 0.45 V at ss.
     - offset bench: servo_swing_v and servo_margin_v; error budget swing table.
   * - R3
     - A1's noise gain of 5.13 and a 10 MHz unity-gain frequency pull fp1 about 5.5 % below fz2 with no mismatch, which alone fails the 2 % pole-zero row.
     - high
     - R3 is one resistor unit longer than R1, sized to the shift measured at typical. A1 is biased from the constant-gm cell and compensated with MIM capacitors, so the shift holds over corners.
     - poles bench: fp1_shift_pct without mismatch and mismatch_pct over 30 samples.
   * - R4
     - The output offset budget took the servo terms at R4/R2 instead of twice that, and left A1 out. With the residual at its 100 uV limit the sum reaches 17 to 24 mV against 20 mV.
     - high
     - Corrected gains (2 R4/R2 = 138 for the servo terms), design targets of 50 uV for the servo residual and 5 mV at 3 sigma for A1 and A2, sum 17.2 mV.
     - error budget (aros.budget) and its tests; output_offset row on the model (model_offset bench).
   * - R5
     - A single output chopper at the folding nodes leaves the PMOS loads of the folded cascode unchopped. Their mismatch reaches the input as about 1.7 mV at 3 sigma.
     - high
     - A second current-domain quad at the PMOS cascode sources, driven in phase with the folding-node quad.
     - servo_offset bench over 30 samples; servo_core schematic.
   * - R6
     - Same-side injection closes the servo loop positively (T(0) = -323). An operating point still finds the unstable equilibrium and reports about 50 dB of suppression.
     - high
     - The injection is crossed exactly once. The offset bench signs its suppression and the stability bench refuses a loop gain whose DC phase is not 0 degrees.
     - offset bench (signed suppression); stability bench; planted fault servo_same_side.
   * - R7
     - Taking A_open from the 0 and 10 mV operating points with the servo open needs 2.8 to 3.9 V at the output, which clips, so the reference gain reads 8 to 12 dB low.
     - medium
     - A_open is the small-signal DC gain at the 0 mV point with the servo open.
     - offset bench: fails when any operating point it uses has more than 0.5 V across the outputs.
   * - R8
     - The DC current that the input chopper pumps into ina and inb never shows in a unity-feedback bench, yet gives 1.4 mV at the output per pA through Rs.
     - medium
     - The servo_offset bench prints the mean current into each input, and the model multiplies it by Rs.
     - servo_offset bench: ina_current_pa and inb_current_pa, held by rows servo_input_current_a and servo_input_current_b; model_offset bench passes them through Rs in the model.
   * - R9
     - A2 cannot reach 10 MHz at 55 degrees within its current, because its feedback factor is 0.5 and its summing nodes add a pole near 9 MHz.
     - medium
     - A2's bandwidth is set by its 55 degree margin (about 5 MHz). fx moves by about 3 %, so the model takes A2's bandwidth from its block run.
     - pm_output_diff row; model_fx_agreement row (model bench, A2's gain and bandwidth from its open-loop AC run).
   * - R10
     - The input pair's gate capacitance, switched at 100 kHz, loads ina and inb like about 40 Mohm and costs up to 3 dB of T(0).
     - medium
     - The model takes T(0) from a chopped run.
     - model bench: servo gain and input conductance from a chopped step run of servo_core, servo_loop_gain_db.
   * - R11
     - The logic runs in Icarus and draws nothing in the supply bench.
     - low
     - The logic's current comes from the flow's power report, stated as an estimate.
     - flow bench: power_uw, the larger of the slow and fast corners' estimates (1.25 uW in the sign-off run of 2026-12-20 on a clean clone of 0a3b247, about 0.7 uA).
   * - R12
     - The gain from 5 to 50 kHz goes as 1/Rc, which moves +28 % and -25 % over temperature.
     - low (stretch)
     - A temperature-coefficient mix for R1 and R3 against R2, and a low-coefficient R4.
     - gain_drift stretch row on the model (model bench, gain_drift_pct). It stays unmet at 28 %, and about 7 % is the best that the kit's resistors allow (AROS design failures, section 39).
   * - S1
     - During a supply ramp a PMOS-input stage can pull its outputs to vdd, carry its summing nodes up through R1 and C1 and cut off its own input pair. A CMFB that acts only through the first-stage loads then cannot recover, and every bench that starts from an operating point still passes.
     - high
     - See section 3.
     - startup bench: ramps the whole channel and fails unless every common mode reaches vref.

2. Review of the first built channel
====================================

The channel as first built, with every leaf on transistors, was read as netlists and operating points and run on cases beyond its own benches: supply rejection with the servo holding the test offset, the mode servo_off = 1, two more corners, and a device-by-device headroom print. Each finding below was a failing case in simulation. The cover column names the bench or row that now holds the fix, and the figures after each fix are given in the README's results, from the sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The servo_off transmission gates sat in series with Rfb. At ss_cold with the 10 mV test offset, 131 mV dropped across the n-side gate, so the injection followed the supply: 1.86 V/V from vdd to the differential output at 1 kHz.
     - high
     - The gates are gone and intp, intn drive Rfb directly, so servo_core has no fbp, fbn ports. servo_off now parks the integrator (L2).
     - supply_rejection bench at every corner with the test offset applied, input-referred, row supply_rejection (at least 80 dB at 1, 10 and 100 kHz).
   * - L2
     - With servo_off = 1 and the test offset the integrator wound up to the rails, and on release the channel stayed clipped for several servo time constants (about 135 ms to settle within 10 mV at tt).
     - high
     - T-switches short each Cint while servo_off = 1, so the amplifier sits in unity feedback and both outputs stay at vref. The inner switch of each T is long and held at vref while the servo runs, because its leakage into ina or inb reaches the output through Rs.
     - offset bench: parked_mv, both servo outputs' distance from vref with servo_off = 1 and the test offset, fails above 20 mV; `make release` records the settling after release.
   * - L3
     - The input chopper pumped a DC current with a sigma of 4.3 pA over 30 samples into each servo input, about 18 mV at the output at 3 sigma.
     - high
     - The input chopper's switches are low-Vt NMOS of 0.42/0.15 um, whose threshold spread is the smaller, with minimum PMOS halves kept so that the quad passes the whole input range and its junction leakage stays balanced hot. In the layout every phase line runs across the whole switch row, so that each phase couples into both input nodes alike. On the schematic this meets the 3.5 pA that the error budget allots; on the extracted layout it does not (5.5 pA), and the rows stay open (AROS design failures, section 32).
     - servo_offset bench over 30 samples, rows servo_input_current_a and servo_input_current_b (\|mean\| + 3 sigma at most 3.5 pA); error budget with the measured spreads.
   * - L4
     - The NMOS cascodes of the servo amplifier had 17 to 23 mV above vdsat at ff_hot, because their gate bias came from a diode deep in strong inversion, and the suppression fell from 82 dB at tt to 61 dB at ff_hot.
     - medium
     - The cascode gate bias vbnc is now one cascode Vgs above a fixed share of a second-stage replica's Vgs (a resistor divider on the replica, and a cascode diode above it), so the cascodes' drains and their headroom follow the second stage's input over temperature. The cascodes run at lower density (64/2 um, four fingers), and vbnc has a 1.7 pF gate capacitor.
     - offset bench at every corner, row offset_suppression_corners (at least 70 dB).
   * - L5
     - A2's open-loop gain was too low for its noise gain of 70. Its closed-loop gain at 200 Hz was 3.8 to 6.4 % below R4/R2, and the midband channel gain was 263 V/V against 276.
     - medium
     - A2's first stage is a folded cascode, which raises the stage gain to within 0.25 % of R4/R2. The CMFB pairs of A1 and A2 got wider loads and diodes, which gives them about 0.2 V of headroom at ff_hot.
     - stage_gain bench, row output_stage_gain (within 1 % at every corner).
   * - L6
     - With no mismatch, fz2 against fp1 was +2.64 % at ss_cold and -1.77 % at ff_hot, because the coil's resistance and A1's bandwidth both moved.
     - medium
     - The specification holds the coil at 25 C, so the poles bench sets the coil resistor's own temperature to 25 C at every corner and checks its value.
     - poles bench at every corner, row pole_zero_corners (within 1.2 %).
   * - L7
     - The stability bench ran at 0 mV and opened the servo loop across the servo_off gates, so it never saw the operating point that the servo holds.
     - low
     - Every loop gain is also taken at the 10 mV operating point, and each margin is the worse of the two. The servo loop is broken at a one-square metal link between intp and Rfb.
     - stability bench, every phase-margin row.
   * - L8
     - On a fresh machine the README's commands failed, because only the CI script made the Python environment.
     - medium
     - The Makefile makes build/venv from requirements.txt and runs every Python step in it, the benches' post scripts too. The CI script calls the README's two commands.
     - CI on a clean clone with an empty HOME.
   * - L9
     - The leaf schematics were written by Python generators, every pin a label and no wire drawn.
     - medium
     - The generators are gone and the sheets are the sources. servo_core and its two quads are redrawn with the signal path in wires and Cint as instance arrays. bias, input_stage and output_stage are redrawn the same way, with R1 to R4, C1 and C3 as instance arrays, and `make equivalence BASE=977f367` found them equal to the generated netlists (18, 31 and 41 devices after netgen merges series and parallel units, no property errors).
     - `make equivalence BASE=4a8eb07` before the repairs: netgen found the redrawn servo_core, chopper and chopper_mbb equal to the generated netlists (48, 26 and 26 devices, no property errors).

3. Start-up of the stages
=========================

The input stage's first-stage outputs carry a 1 uA bleed from a long low-Vt device. While the output common mode is high the CMFB turns the loads off, and the bleed then turns the output drivers on, so the outputs come down with the input pair cut off. The output stage's first stage is folded, and its 5 uA top sources feed the driver gates whatever the input pair does, so they do the same duty when the CMFB turns the sinks off. The startup bench ramps the whole channel from 0 V over 10 us and over 1 ms, with every node starting at 0 V, and fails unless the common modes of the summing nodes, V1, Vx, the outputs and the servo outputs all sit within 30 mV of vref 200 us after the ramp.

4. Review of the signed-off channel
===================================

The channel as signed off, with servo_core extracted and the other leaves on their schematics, was read as netlists and operating points at the three corners and run on cases beyond its own benches: gain over temperature, power-up, supply ripple, a reference step, noise by device, and the coil path's upper bandwidth. Each finding below was a failing case in simulation. Findings that the modes and the drawn leaves take up are marked "later" with the section of the plan that covers them (AROS architecture, sections 9.3 and 9.4). The table below lists each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The gain from 5 to 50 kHz followed the coil's copper: +28.1 % at -40 C and -25.3 % at 125 C on transistors at tt process. A host pairs this path with its Hall path at fx, so the sensor's gain would step by that much across the crossover. An earlier analysis (AROS design failures, section 39) had left out the negative coefficient of res_xhigh_po.
     - high
     - R1 and R3 are 86 % metal 1 (a 0.14 um meander of 28.3 mm) and 14 % res_high_po, and R2 is 55 % res_xhigh_po (one 5.73 by 61.8 um unit) and 45 % res_high_po, so R1/R2 rises with the coil's copper. The combined models that the sign-off loads drop res_xhigh_po's temperature coefficient, so its benches see R2 flat and show about 7 %.
     - drift bench, row gain_drift_transistors, and the stretch row gain_drift on the model, both pending with the tool's reason. `make drift-kit` runs the drift bench on the kit's own ngspice library and fails outside 2 % at any corner, as part of `make test`. Row highpass_corner_margin for fHP.
   * - M2
     - Input-referred noise at 20 kHz was 95 nV/rtHz against the coil's 18.2, 82 % of the output noise power from A1's two NMOS loads, whose gm exceeded the input pair's.
     - medium
     - A1's input pair is 150/2.5 um at 30 uA each, near weak inversion, and its loads are 23.25/8 um, so their gm falls below the pair's. The CMFB diode is drawn like the loads. A2's pair is 100/1 um.
     - noise bench, which prints the .noise estimate at 20 kHz and its five largest contributors, row input_noise (at most 45 nV/rtHz at tt).
   * - M3
     - At ss_cold the A1 and A2 tails sat 65 to 68 mV above vdsat and gave 1.57 times their reference instead of 1.96, so A1's bandwidth and the fp1 shift moved with the corner. MNcasref in the servo's PMOS-cascode bias was in triode at every corner.
     - medium
     - The tails and mirrors of A1 and A2 run at a lower current density and keep 107 mV or more at every corner. MNcasref is in weak inversion and mirrors at every corner. In the servo amplifier every ib mirror is three times as wide at the same length, so the loads' vdsat falls, and MPcasref is 1.2/2 um, which shares the room under the regular-Vt PMOS cascodes between the loads and MNcasref. A design with low-Vt cascodes also met the row but slowed the chopped servo transient more than fourfold once extracted, and was reverted (AROS design failures, sections 58 and 61).
     - headroom bench, row headroom_margin (at least 100 mV at every corner); poles bench with 30 samples at ss_cold, row pole_zero_match_cold.
   * - M4
     - On the extracted servo_core the input chopper moves 0.52 pA into ina and 0.21 pA into inb with no mismatch, against 0.065 pA on the schematic, and the two input current rows miss at 5.4 pA.
     - high
     - later (AROS architecture, section 9.3, with the layout's shielding and balance)
     - rows servo_input_current_a and servo_input_current_b, still on the pending list.
   * - M5
     - After power-up the output sits near 1.4 V differential for 12 to 25 ms and settles within 10 mV only after 70.5 ms (tt) and 95.0 ms (ss_cold). The channel has no power-down.
     - medium
     - later (AROS architecture, section 9.3: power-down and fast settle)
     - release bench, figures in the README (no row yet).
   * - M6
     - The coil path's current bandwidth was 3.4 MHz at tt, 2.0 MHz at ss_cold and 5.3 MHz at ff_hot.
     - medium
     - A2's Miller capacitors are cut to 2.3 pF and its pair widened, which moves A2's crossover up while pm_output_diff keeps more than 60 degrees at every corner.
     - bandwidth bench, row current_bandwidth (at least 5 MHz at every corner); every phase-margin row.
   * - M7
     - The documents said more than the files: the layout banner called every device hand-drawn while the MIM and poly units come from the kit's generators, the tool list left out OpenVAF, Rfb was 309 kohm in one place and 310 in another, the noise was attributed from a print that no bench made, and the figures cited a run whose record was not in the tree.
     - low
     - Each corrected. `make results` copies the tables of a clean-clone sign-off run into doc/results, headed by its commit and date, and the README and datasheet cite that record. The noise bench prints its five largest contributors.
     - doc/results beside its target; noise bench.
   * - M8
     - At eight crossed corners beyond the locked three, A1's common-mode loop kept only 48.0 degrees (ss, -40 C, low resistors), and some 1 ms supply ramps and one parked operating point ended with Vx near 17 kV. One time step had carried R2's res_xhigh_po past the voltage at which the kit's model turns its resistance negative, and no junction bounded the nodes around it.
     - medium
     - A1's CMFB pair is 14/0.6 um in two fingers, whose small gate takes the lag out of the sense node. A 0.45 by 0.45 um junction to vss sits on each summing node of A2 and on each node between R2's res_high_po units and R2x, so both ends of R2x stay between a diode drop below vss and the junction's breakdown near 12 V, far below the 360 V where the model turns negative (AROS design failures, sections 59 to 66).
     - `make crossed` (outside CI), every row met at every crossing; stability and startup rows at the locked corners.

5. Review of the plan beyond the specification
==============================================

The plan's section on the work beyond the specification (gain over temperature, noise, bandwidth, modes, every leaf drawn) was reviewed by reading and arithmetic before any design work on it. Each finding below is a failing case of the plan as first written, and the table below lists each with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - pd reached the logic only through a synchroniser. With the clock running in power-down the divider and its flip-flops would draw about 1.3 uA, and with the clock stopped the synchroniser would never see pd.
     - high
     - later (AROS architecture, section 9.3: pd holds the divider asynchronously and sets a wake request)
     - none yet.
   * - P2
     - With R1 partly in metal, R1/Rfb moves by x1.079 at ff_hot and fHP would reach about 17.3 Hz there. A cut taken in Rs would raise the output's sensitivity to the servo inputs' current.
     - high
     - fHP at ff_hot came to 15.8 Hz on the model with the metal share in R1, so Cint and Rs are unchanged.
     - row highpass_corner_margin (model fhp_hz at most 17 Hz at every corner).
   * - P3
     - A fast-settle period after reset would cover every short clocked transient, so no clocked run would see the normal servo.
     - medium
     - later (AROS architecture, section 9.3: fast_off tied to 1 in the clocked decks)
     - none yet.
   * - P4
     - The metal meanders' capacitance moves fz2/fp1 by about Ct/(2 C1), and half of R3's lands on A2's summing node, which no port capacitor shows. R1, C1 sat in input_stage and R3, C3 in output_stage, so they could not be interleaved.
     - medium
     - R1, C1, R3 and C3 of both sides form one leaf, pole_zero, joined to the stages by ports, and netgen found the flattened channel equal to the one before the move (`make channel-equivalence`). Each metal share is simulated as a five-section RC ladder of res_generic_m1 with 0.219 pF to the substrate estimated from the meander's geometry, and R3's trim devices (R3trimp, R3trimn) are set against it. The kit's metal resistor has no mismatch model, so the mismatch runs see none of the metal.
     - poles bench at every corner (pole_zero_corners) and with 30 samples at tt and ss_cold (pole_zero_match, pole_zero_match_cold); pm_output_diff; current_bandwidth; the drawn leaf's extraction later (AROS architecture, section 9.4).
   * - P5
     - The fast-settle switches' leakage difference between ina and inb cannot be shown by any run, because the kit has no junction-leakage mismatch.
     - low
     - later (AROS architecture, section 9.3: symmetric switch row and a budget line)
     - none yet.
