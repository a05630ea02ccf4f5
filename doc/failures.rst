.. ---------------------------------------------------------------------------
.. failures.rst  design failures met on the way, cause and fix
.. ---------------------------------------------------------------------------

=====================
AROS design failures
=====================

Each entry below is a failure met while the channel was designed, with its cause and its fix. Every figure comes from an ngspice run on schematic netlists, or on the extracted servo_core where an entry says so. Figures of a single cell come from that cell's own development runs at the named corner, and figures of the whole channel come from the project's benches through `signoff sim` at tt, or from the sign-off run of 2026-12-19 where an entry says so.

1. Input-stage offset from the common-mode feedback
===================================================

The first CMFB injected current from its vref half straight into the first-stage outputs through 2 um2 devices. Their mismatch gave 2.6 mV (A1) and 3.8 mV (A2) of input offset at one sigma. The vref half now feeds a copy of the load diode, and a separate 1 uA bleed does the start-up duty, which brought the sigma to 1.3 mV and 1.4 mV.

2. CMFB tail in triode at ss_cold
=================================

At ss_cold the tail of the common-mode pair had only 0.11 V across it with a mirror W/L of 5, which starved the pair and left the output common mode 40 mV low. The mirrors went to W/L 20 and the common-mode pair to W/L 10, and the common mode now holds within 4 mV.

3. Common-mode phase margin of the stages
=========================================

The common-mode loop first had 55.9 degrees at ss, limited by the pole at the CMFB diode node. Smaller load devices and a weaker common-mode pair moved that pole out. A later loss of 9 degrees came from the 50 kohm sense node driving the pair's gate, and 0.5 pF of MIM across each sense resistor cancels it.

4. Amplifier bias diode headroom
================================

With a pfet_01v8 diode on ib, the ib pin sat at 0.64 V at tt, which left the bias cell's cascoded sink too little headroom. The diode and mirrors are low-Vt devices now, and ib sits at 1.23 V at tt and 0.86 V at ss_cold.

5. Bias start-up device out of its model bin
============================================

The start-up pull-up (pfet_01v8, W = 0.42 um, L = 20 um) fell into a model bin whose Pclm is negative at ss, which is a fatal BSIM4 error. It is W = 0.5 um now, which loads at every corner.

6. Bias current against supply
==============================

With plain L = 4 um mirrors the sinks moved 5.6 % over 1.62 to 1.98 V, with about 3 Mohm of output resistance. Low-voltage NMOS cascodes on the core mirror and the sinks, with one shared gate bias, brought this to 1.8 % and about 86 Mohm.

7. Logic dead after the first analysis
======================================

Icarus under d_cosim serves one analysis per ngspice process. An operating point or AC analysis before the transient leaves the logic's outputs stuck at 0 with no more than a warning, and a later analysis reports a mismatched port count. The channel bench therefore runs its small-signal deck and its clocked transient as two ngspice runs, and every deck that holds the logic runs one analysis.

8. Servo swing for the series test source
=========================================

The plan's servo swing, Vos/2 (1 + 2 Rfb/Rc + Rfb/R1), holds for an offset at A1's input. The 10 mV test source sits in series with the coil, so the servo only has to drive Vos/Rc through Rfb, which is Vos Rfb/Rc per side (0.155 V at tt in the offset bench). The first channel bench compared Vint with the larger figure and flagged a healthy equilibrium as 22 % off. The error budget now carries both formulas, and the swing at ss_cold is 0.22 V for the test source plus 0.13 V for a 5 mV A1 offset.

9. Return ratio of the stage loops at low frequency
===================================================

Swept from 1 mHz, the return ratio at A1's output link read -3774 at DC, which looks like a positive loop in a channel that is stable. The break also opens the servo's path from Rfb through R1 to V1 and back through Rs, which is positive and holds the integrator's pole in the right half plane of the open loop. The stage loops are now swept from 100 Hz, above the servo's band, where the DC-phase check means what it should. At ss_cold the servo amplifier's gain puts the servo loop's own pole near 1 mHz, so a sweep from 1 mHz read -49 degrees there. The servo loops are swept from 1 uHz.

10. fp1 shift in the channel
============================

The stage runs predicted a 6.25 % drop of fp1, so R1 was 16 units and R3 17. In the whole channel the poles bench read a drop of 4.4 %, which left fz2 1.65 % below fp1 before any mismatch. R1 and R2 are now 22 units of 1.82 kohm and R3 is 23, and the nominal mismatch is -0.05 %.

11. Channel bench tone with a DC start
======================================

The first clocked run drove the coil with a cosine, so the operating point saw 10 mV of EMF. Once the transient began the cosine's mean was zero, which the channel sees as a -10 mV step. Below fx the channel has a gain of about 276 from the EMF, so the output went to the rail and would have needed the servo's 11 ms time constant to return. The tone is now a sine that starts at 0 V, and the first window's amplitude agrees with the AC gain within 0.03 %.

12. Chopper clock duty in the servo bench
=========================================

The first servo_offset bench clocked the chopper with a 4.9 us pulse in a 10 us period. The 1 % duty error turned the amplifier's 5.4 mV chopped offset into about 100 uV of residual. The pulse is 4.9999 us now, which is 50 % at the half-supply crossings, as the logic's divide-by-16 gives in the channel.

13. Servo output common mode
============================

The servo amplifier's output common mode sat 12 to 24 mV above vref, because its CMFB sinks and their diode differed in width (so in model bin) and in Vds. The sinks are now four fingers of the diode device, the diode sits under a cascode, and the PMOS mirrors are built from one 5 um finger. The error is at most 3.3 mV.

14. Unchopped cascode mismatch in the servo amplifier
=====================================================

The residual offset had about 20 uV of sigma from the cascodes, which sit outside both output quads (22 uV and 17 uV per mV of threshold shift), and the PMOS loads had only 0.2 V across them. The cascode bias was lowered to give the loads about 0.3 V, and the NMOS cascodes grew to 32/2 um.

15. Servo amplifier margin against its input switches
=====================================================

A 60/2 um input pair cut the ss phase margin to 33 degrees, because the input chopper's on-resistance at 0.7 V and the pair's gate capacitance made a pole near the crossover. The pair stayed at 20/1 um.

16. Servo CMFB margin
=====================

Longer CMFB sinks moved the poles at the CMFB control node and the sense node down, and the common-mode margin fell to 48 degrees. 0.3 pF across each sense resistor and a smaller CMFB pair restored it (59.6 degrees at ss in the block run, and 58.4 degrees worst in the channel, at ff_hot, in the sign-off run of 2026-12-19).

17. Gain lost to the NMOS cascode bias
======================================

Raising the NMOS cascode bias of the servo amplifier dropped its gain at ff to 80 dB, with the sinks near triode. The original bias diode was restored, and the gain is 94.5 dB at ff with the outputs at vref +- 0.45 V.

18. Input current read through gmin
===================================

With the default gmin of 1 pS across every junction, the servo_offset bench read 1.6 pA of current into each input with no mismatch, which was gmin across the switch junctions. The bench sets gmin to 1e-15 with tight charge tolerances.

19. Output stage gain against its noise gain
============================================

A2's first stage was a simple PMOS pair into NMOS loads. Its gm/gds was 49 at ff_hot, and the 33 kohm load that each output sees held the second stage to a gain of about 21, so A2's open-loop gain was about 770 against a noise gain of 70, and its closed-loop gain at 200 Hz was 8.5 % below R4/R2. The first stage is now a folded cascode, and the error is -0.23 % at ff_hot (stage_gain bench, schematic).

20. Output stage sinks outside the CMFB
=======================================

The first folded stage had fixed sinks with a 5 uA CMFB share. An L = 4 um mirror of the L = 1 um ib diode gave 7.7 uA instead of 10, and the CMFB ran out of range, with the output common mode 49 mV low at tt and 75 mV low at ff_hot. The whole sink is now under CMFB.

21. Common-mode margin of the larger CMFB diode
===============================================

With the whole sink at three times a 5 uA diode, 280 um2 of gate hung on the diode node and the common-mode loop crossed above the differential one: pm_output_cm fell to 52.4 degrees at tt and 47.9 at ff_hot. Widening A1's loads four times at L = 4 um gave pm_input_cm 55.0 and 51.9 degrees. A 20 uA CMFB with a larger diode ratio and A2's zero resistor at 5 kohm together restored both, where either alone gave only 57 to 61 degrees at ff_hot.

22. CMFB diode voltage against finger width
===========================================

Wider fingers at the same W/L left the CMFB mirror node at 0.85 V against 0.86 V at ff_hot, because the diode voltage is set by its overdrive and not by the narrow-width threshold. The diode's W/L had to grow.

23. Output common mode from the sink ratio
==========================================

With a sink-to-diode ratio of 1.5 the output common mode was -6.6 mV at tt and -11.6 mV at ss_cold, because the sinks at 0.23 to 0.31 V of Vds carry less than their ratio against a diode at 0.67 V. The ratio is 1.55 (W = 31 um), which gives -0.2, -6.9 and +6.4 mV at the three corners.

24. Coil held at 25 C by an expression
======================================

In ngspice 45 an instance temperature given as an expression on the coil resistor read as a resistance of 25 ohm. The poles bench now sets the instance temperature with alter, and its post step fails unless the coil reads 20 kohm within 0.01 %.

25. Input current read through the solver's tolerance
=====================================================

At the default reltol the servo_offset bench put up to 1 pA of error on the mean input currents (one seed read -0.36 pA against 0.07 pA converged). The bench now runs at reltol = 1e-4, which agrees within 0.05 pA with reltol = 1e-5 at 20 ns steps.

26. Input chopper current from the switch thresholds
====================================================

Each minimum nfet_01v8 switch of the input chopper moved 0.029 pA of DC current per mV of threshold shift, and the kit gives that device 56 mV of threshold sigma, which accounts for the 3 to 4 pA of current sigma. The NMOS halves are now low-Vt devices of the same size, with 22 mV of sigma, which also conduct at 0.7 V at ss_cold (17 kohm against 200 kohm). The PMOS halves barely conduct at 0.7 V but were kept, because they cancel the NMOS junction leakage into the inputs at 125 C (29 pA into each input without them in a design run, -0.17 pA with them in the servo_offset bench at ff_hot with no mismatch, `signoff sim` of 2026-12-20).

27. Slower switch edges
=======================

Slowing the input chopper's edges to 10 to 100 ns made the current worse, because the gate nodes couple through the input pair's common tail and the sensitivity flipped sign (-0.033 to -0.041 pA per mV). The zero crossing near 0.1 ns did not repeat between the bare chopper and the whole amplifier, so the edges were kept.

28. Cascode bias from the constant-gm current
=============================================

The first tracking bias set the folding nodes with the constant-gm current through a resistor. This put them at 0.18 V at ss_cold and 0.35 V at ff_hot, the residual sigma rose to 18.7 uV because the cascodes' own mismatch (28 uV per mV) reached the output, and pm_servo_cm fell to 53.8 degrees at ss_cold. The bias now divides a second-stage replica's Vgs, which holds the folding nodes at 0.36 to 0.37 V at every corner, the cascodes are doubled, and vbnc is decoupled by a 1.7 pF gate capacitor.

29. Probe sources left driven in the stability bench
====================================================

After the 0 mV pass the servo probes were left at an AC amplitude of 1 and 180 degrees, so the input-stage common-mode loop read 146 degrees at DC in the 10 mV pass. Each pass now resets every probe.

30. Supply rejection read before the operating point
====================================================

The first supply rejection bench read v(vdd) before its first operating point and failed. The read moved after it.

31. Second stage at L = 2 um for cascode room
=============================================

A 10/2 um second stage in the servo amplifier raised the cascode room by 64 to 90 mV but cost second-stage gain (0.271 mV of output shift for the test offset against 0.214 mV at tt), so it was reverted. Cascodes at L = 3 um lifted the suppression at tt to 84.2 dB but at ff_hot only to 77.9 dB, a gap of 6.3 dB, so they were not taken either.

32. Input current on the extracted layout
=========================================

The input current rows hold \|mean\| + 3 sigma of the DC current into each servo input at 3.5 pA, the value that the error budget allots. Three designs were run, each over the same 30 fixed-seed samples at tt:

- Minimum nfet_01v8 and pfet_01v8 halves (first cut): sigma 4.3 pA on the schematic.
- Low-Vt NMOS halves alone: sigma 0.85 pA and \|mean\| + 3 sigma 2.6 pA on the schematic. It was not taken, because the specification calls for CMOS quads, and without the PMOS halves 29 pA of NMOS junction leakage flows into each input at 125 C.
- Low-Vt NMOS with minimum PMOS halves: sigma 1.0 pA and \|mean\| + 3 sigma 3.05 pA on the schematic (`signoff sim` of 2026-12-20). On the first extracted layout the inputs took 16 to 18 pA of mean current, because the sb and cb phase lines stopped at their last PMOS gate and coupled unequally into gp and gn (0.077 against 0.022 fF). With every phase line run across the whole switch row the mean is -0.16 pA, but the sigma is 1.79 pA, so \|mean\| + 3 sigma is 5.5 pA (servo_core.toml run of 2026-12-20, extracted layout). Rerunning the three worst samples at reltol = 1e-5 moved them by less than 0.1 pA, so the spread is the circuit's and not the solver's.

The rows stay open at their limit with these figures. The extracted sigma may be set by the phase edges, which the wiring slows (entry 27 shows that the sensitivity to the switch thresholds depends on the edge rate). That was not run, and a stronger last stage in each phase driver is the next attempt.

33. Servo common-mode margin on the extracted layout
====================================================

On the extracted servo_core the servo amplifier's common-mode loop had 53.6 degrees of phase margin at ff_hot (56.3 at tt, 56.6 at ss_cold), and its differential loop 57 to 60 degrees, because the wiring loads the second stage and the CMFB mirror (`signoff sim` stability of 2026-12-20). Copies of the extracted ff_hot run with one value changed gave 58.9 degrees for Miller capacitors of 1.25 times the area, 54.6 for lead capacitors of twice the area, and 62.8 for Rz twice as long, which moves the compensation zero into the left half plane past the second pole. Rz is now 5 um long (it was 2.5 um); it stops there because the intp link runs over its head. The extracted cell then gives 62.9 to 65.8 degrees for the common-mode loop and 69.6 to 72.4 for the differential loop at the three corners.

34. Reset at time zero in the logic bench
=========================================

The first draft of the chop_clock bench declared rst_n with an initial value of 0. In Icarus the net then never moves from x to 0, so the asynchronous reset never fires and both outputs read x at 1 ns. The bench now drives rst_n to 0 inside its initial block, which gives the falling edge.

35. Command benches at 1.8 V at every corner
============================================

Each deck that a command bench runs sets its own `.param vdd=1.8`, and in ngspice the later `.param` wins, so the deck's default came after the run's header and overrode the corner's supply. The channel bench therefore ran at 1.8 V at ss_cold and ff_hot up to the sign-off run of 2026-12-20. The command runner now drops a deck's copies of the header's parameters, continuation lines too, and has a test for it. The channel figures at ss_cold and ff_hot in later runs are at the corner's supply.

36. Chopped servo_core transient stalled at ff_hot
==================================================

The model bench's first chopped run of the extracted servo_core took 9 minutes for 1 us at ff_hot, at about 45 Newton iterations a time point. Behavioural probes that scaled a current by 1e12 and a voltage by 1e6 caused it, with or without the tight tolerances. The model's servo deck reads the currents from the sources and uses unity-gain probes, and runs in 53 s at ff_hot. servo_offset keeps its probes, because it runs at tt only, where it converges.

37. Input current counted twice in the model
============================================

The first model added the servo inputs' conductance current at the residual offset on top of the measured currents, which already hold it. The conductance now acts about the residual.

38. A2's offset gain in the error budget
========================================

The model showed that A2's offset reaches the output at about 1.15, not the 1.11 of 1 + 69/646 in the budget, because the four Rs draw current from A2's summing nodes through R4. The chopped T(0) of 76.5 dB (against the 56 dB that the budget assumes from A = 80 dB) makes the A1 and A2 terms smaller again. The output offset row is judged on the model, which holds both effects, and the budget keeps its design figures.

39. Gain drift against the coil's resistance
============================================

From 5 to 50 kHz the gain goes as R1/Rc, and Rc rises 0.34 %/K, so the stretch row's 2 % needs R1 and R3 to rise about 0.34 %/K faster than R2. The model bench was rerun at the three corners on 2026-12-20 (`signoff sim`, model figures), with R1 and R3 moved to each of the kit's resistors and their temperature coefficients as ngspice models them. The largest gain change over -40 to 125 C was 28 % with res_high_po (the built design), 23 % with res_generic_nw, 19 % with res_generic_nd, and 7.1 to 7.5 % with res_generic_m1 (6.7 to 7.1 % with R4 also in metal 1). Metal 1 at +0.32 %/K is the steepest resistor, and still falls short of the coil plus res_high_po's own coefficient in R2. Each 40 kohm metal resistor would be about 50 mm of minimum-width metal, and fHP, which goes as R1/Rfb, would reach about 19.9 Hz at ff_hot unless Rfb followed R1 into metal. No resistor was changed, and the row stays unmet at 28 %.

40. Servo gain of the wrong sign in one mismatch sample
=======================================================

In the first 30-sample model_offset run (`signoff sim` of 2026-12-20), sample 16 stopped with a servo amplifier gain of -1.86e6. The chopped step run finds the gain from the input's move between two windows, about 2 uV for a gain of 1e5, and in that sample the residual offset moved by more than that over the output swing. The other 29 samples gave an output offset of \|mean\| + 3 sigma = 16.2 mV. model_offset now takes the averaged gain from the same run with the mismatch switched off (104.9 dB in sample 16), and keeps the sample's offsets and input currents.

41. Crossed corners unknown to the offset post
==============================================

The first `make crossed` run of 2026-12-20 gave no offset figure at any of the eight crossings, because the offset bench's post script looks its corner up by name in the error budget, which knew only the three locked corners. The budget now lists the crossings as well, and a test holds them equal to the crossed configuration. The rerun gave every offset figure.

42. Averaging windows between time points
=========================================

The servo_offset and model_servo benches opened and closed their averaging windows in mid-phase (servo_offset from 100 to 300 us). A step there is up to 100 ns long, and ngspice's average runs from the first time point inside a window to the last, so each window lost a piece of one chopper phase, which carries the amplifier's 3.5 mV chopped offset. Sample 1 at tt, written out over 300 us, shows the size: single periods between such boundaries read from -56 to -4 uV, while each whole period from one chopper edge to the next reads 0.457 to 0.461 uV. Every window now opens and closes on a chopper edge, where the clock source places a time point. With such windows the period averages of that sample agree within 0.004 uV and 0.03 pA from the first period on, apart from one period near 275 us in which both currents fell by 1.7 pA. servo_offset therefore settles for one period instead of ten and still averages 20, and model_offset averages two periods in each of its servo runs.

The old and new decks were run on the same three seeds at tt (`signoff sim` of 2026-12-20, extracted servo_core, servo_core.toml giving the same figures as aros.toml). The table below lists the figures.

============================  ===============  ===============  ===============
Figure                        Sample 1         Sample 2         Sample 3
============================  ===============  ===============  ===============
residual_uv, old / new        0.417 / 0.460    -7.219 / -6.859  0.365 / 0.055
ina_current_pa, old / new     1.918 / 2.001    -0.350 / -0.239  1.102 / 1.238
inb_current_pa, old / new     -2.108 / -2.022  0.099 / 0.218    -1.397 / -1.254
output_offset_mv, old / new   2.722 / 2.727    -4.227 / -4.186  6.131 / 6.083
============================  ===============  ===============  ===============

Over the three samples \|mean\| + 3 sigma moved from 15.33 to 14.46 uV (residual), 4.34 to 4.42 pA (ina), 4.51 to 4.44 pA (inb) and 17.38 to 17.25 mV (output offset). The model bench's servo gain at tt, ss_cold and ff_hot stayed at 104.66, 104.69 and 99.95 dB.

43. R1 sized from the wrong resistor models
===========================================

The first metal share of R1 was sized from resistors measured in the kit's ngspice library file, where one R1 unit (res_high_po, 1.41 by 6.69 um) reads 1.780 kohm at 25 C. The benches load the kit's combined models, where the same unit reads 1.817 kohm, so R1 came out 1.6 % short and fp1 rose from 133.9 to 136.3 kHz at tt. The meander and R2's res_xhigh_po units were sized again from the resistances that the model bench prints (model_passives), and fp1 returned to 134.1 kHz.

44. res_xhigh_po without its temperature coefficient
====================================================

With R1 at 86 % metal 1 and R2 at 55 % res_xhigh_po, the model bench gave a gain drift of 6.7 % at tt, 6.0 % at ss_cold and 7.5 % at ff_hot (`signoff sim` model of 2026-12-20), and the drift bench +6.4 % and -6.7 % on transistors at tt, against about 0.2 % from the kit's coefficients to first order. In the first of these runs R2 read 39.14, 39.59 and 40.50 kohm at -40, 25 and 125 C, which is its res_high_po share alone moving. The combined models that `signoff` loads put the body's coefficient (tc1 -1.47e-3, tc2 2.7e-6) on the model card of a resistor whose value is an expression of its voltage, and ngspice drops it there, with `option temp` and with `.temp` alike. The head resistors, plain model resistors, keep theirs. The kit's ngspice library file gives the body its coefficient on the instance, which ngspice applies, and so the earlier figure of -0.12 %/K (AROS architecture, section 9.1) came from that file.

The design keeps the kit's documented coefficient, because that is what the device does. Copies of the drift bench's runs outside `signoff`, with R2's res_xhigh_po replaced by a plain resistor of its value at the corner carrying tc1 -1.4717e-3 and tc2 2.6185e-6 about 25 C (fitted to the library file's -40, 25 and 125 C values), gave +0.66 and -0.54 % at tt, -0.40 and +0.70 % at ss_cold, and +1.40 and -1.43 % at ff_hot on transistors (-40 and 125 C against 25 C). The res corners move the metal share, which sets the spread between corners. A mix that passes with the flat model (R1 all metal 1, R2 all res_xhigh_po, +1.6 % and -1.1 % to first order) would drift by -8 % and +13 % with the documented coefficient, and no mix of the kit's resistors stays within 2 % under both readings (best 3.3 %, R1 all metal 1 and 55 % res_xhigh_po in R2). The stretch row and the transistor drift row stay open until the simulation carries the coefficient.

45. res_xhigh_po operating points
=================================

The body of the kit's res_xhigh_po is a resistor whose value is an expression of its own voltage, and that expression turns negative beyond about 9 / (1.3 Efac) volts, where Efac falls with the body's length. Its first form in R2, four units of 1.41 by 3.66 um in series, broke operating points in three ways. The drift bench's first direct Newton step at 125 C stopped with "3.89925e+165, 2 out of range for ^" in the body, and the offset bench did the same at tt. With every operating point started by gmin stepping (`option noopiter`), the offset bench at ss_cold overflowed inside dynamic gmin stepping and reported a singular matrix at the node between two units. One unit of 1.41 by 14.8 um cleared the errors, but then the offset bench found false operating points, -2.13 V across the outputs at tt with gmin stepping and 2.58 V with the servo parked at ss_cold without it. Source stepping left ss_cold to a transient operating point. R2's res_xhigh_po is now one unit of 5.73 by 61.8 um, which moves the negative branch to about 360 V, and the offset bench runs at the three corners with ngspice's own settings and no error (81.1, 82.2 and 76.0 dB). The drift bench keeps `option noopiter`, because its temperature steps start each operating point far from the last one, and it prints R2's junction nodes at each temperature, which must lie inside the supply.

46. Input-stage noise from the loads
====================================

A .noise estimate at tt with the choppers held gave 95 nV/rtHz at 20 kHz, with 82 % of the output noise power from A1's two NMOS loads, mostly flicker, because their gm (133 uS) exceeded the input pair's (105 uS). The pair now runs at 30 uA per side as W/L 150/2.5 um (375 um2), and the loads are W/L 23.25/8 um at 31 uA with the CMFB diode matched to them at 30 uA. The Miller capacitors grew with the pair's gm so that A1's unity-gain frequency stays near 10 MHz. The estimate is 41 nV/rtHz at tt (`signoff sim` noise).

47. Weak-inversion input pair against the pole-zero corners
===========================================================

A first cut put A1's pair in weak inversion (W/L 100/1 um at 20 uA), which gave 37.8 nV/rtHz at tt. Its gm then stopped tracking the constant-gm bias, so the fp1 shift spread over corners and fz2 against fp1 read -0.15 % at tt, 1.37 % at ss_cold and -1.72 % at ff_hot (`signoff sim` poles), outside the 1.2 % row. With the pair at the inversion level of the first design (W/L 150/2.5 um at 30 uA) the figures are back within the row.

48. CMFB diode node with long loads
===================================

Loads of W/L 46.5/16 um put about 18 pF of gate capacitance on A1's CMFB diode node. Its pole fell near 2 MHz, under the common-mode crossover, and the common-mode loop kept only 22 degrees of phase margin at tt (`signoff sim` stability). The loads went to L = 8 um at the same W/L, a quarter of the area, which gives 58 to 60 degrees at the three corners. A common-mode pair of W/L 40/2 um gave 64 to 65 degrees, but at 30 uA it left the CMFB tail 43 mV above vdsat at ss_cold, and V1's common mode settled 21 mV below vref after the supply ramps (`signoff sim` startup). The pair is W/L 80/2 um, and V1's common mode is within 5 mV. The loads' flicker noise rose by the step to L = 8 um from 35 to 41 nV/rtHz at tt.

49. Output-stage Miller capacitors for the bandwidth
====================================================

The coil path's current bandwidth was 2.0 MHz at ss_cold, set by A2's crossover. Cutting A2's Miller capacitors from 3.1 to 1.6 pF raised it to 18.6 MHz, but A2's common-mode loop kept only 46 degrees at ff_hot and the response peaked by 4.8 dB. With 2.2 pF and A2's common-mode pair halved to W/L 20/2 um to slow that loop, the output common mode settled 27 mV below vref at ss_cold after the supply ramps, near the start-up bench's 30 mV limit, because the weaker pair and its starved tail could not hold it. With the pair back at W/L 40/2 um, 2.45 pF gave only 5.4 MHz at ss_cold. A2 now has 2.3 pF, which gives 6.8 MHz at ss_cold, 60 degrees or more in both of A2's loops, and an output common mode within 16 mV.

50. Servo amplifier headroom at ss_cold
=======================================

MNcasref, the sink under the PMOS cascode reference, was in triode at every corner (-55 mV at tt, -87 mV at ss_cold). It is now W/L 10/2 um in weak inversion, as is the MNcasbias diode, and keeps 89 mV at ss_cold. At ss_cold the servo amplifier still leaves its tail 75 mV, its folded loads 95 mV and MNcasref 89 mV above vdsat, against 100 mV. The loads and MNcasref share vdd less the PMOS cascodes' Vsg, 0.37 V at ss_cold, which is 16 mV short of both margins with their vdsat. The tail's room is set by the servo's input common mode and the pair's Vsg, and moves with V1's common mode (91 mV with V1 21 mV lower). Lower-Vt cascodes and a lower current density in every ib mirror are the next steps, and both change the drawn servo_core.

51. Pole-zero match with mismatch at ss_cold
============================================

The new pole_zero_match_cold row runs the mismatch run at ss_cold. Its 30 fixed-seed samples gave fz2 against fp1 a mean of 1.07 % and a sigma of 0.34 %, so \|mean\| + 3 sigma is 2.07 % against 2 % (`signoff sim` poles at ss_cold with 30 samples, final design). The first cut of the stages gave 2.02 %. The mean is the nominal figure at ss_cold, where A1's bandwidth is lowest and its fp1 shift largest, and R3 is trimmed against the shift at tt. Moving the trim point between tt and ss_cold would centre the corners, and it belongs with the R3 trim against the meander's RC ladder. The row stays open with this figure.

52. Smaller Miller capacitors against A1's common-mode loop
===========================================================

The spread of fz2 against fp1 over the corners comes from A1's bandwidth, so A1's Miller capacitors were cut from 4.5 to 3.2 pF (MIM 40 by 40 um). The spread between ss_cold and ff_hot fell from 2.03 to 1.53 points (-0.59 % at ss_cold, -2.12 % at ff_hot with the old trim, `signoff sim` poles), but pm_input_cm fell to 50.9 degrees at tt, 52.8 at ss_cold and 54.9 at ff_hot (`signoff sim` stability). The common-mode loop runs through the same Miller stages and senses the outputs with a feedback factor of one, against about a fifth for the differential loop, so its crossover rose to 5.1 MHz at tt, where the CMFB diode's pole and the sense network already cost phase. The common-mode loop gain had to fall with the capacitors (sections 53 to 55).

53. Reference current through the CMFB diode
============================================

To cut the common-mode loop gain to a third, half of the CMFB pair's reference side was led into the mirror diode (Mcmref split into two halves of W/L 40/2 um, the diode at 45 uA). At tt the operating point settled with V1's common mode at 1.21 V and A1's input pair cut off, and the stability bench found the common-mode loop positive at 0 mV (`signoff sim` stability and poles, 3.2 pF). With the sense side off the diode still carried 30 uA, so the loads sank 21 uA against the 1 uA bleed that lifts the first-stage outputs and restarts the pair. The split was dropped.

54. Common-mode sense attenuated to vref
========================================

A resistor from A1's common-mode sense node to vref attenuates the sense, while the loop still holds the outputs' midpoint at vref. With 50 kohm the loop gain halves, and the sense capacitors against the pair's gate capacitance divide by about as much, so the cancelled sense pole stays cancelled. With 2.5 pF Miller capacitors (35 by 35 um) pm_input_cm read 67.9, 75.3 and 77.1 degrees at tt, ss_cold and ff_hot, and the pole-zero match met its rows (1.06 % at ss_cold over 30 samples). The startup bench's 1 ms supply ramp failed at tt, though. Near 0.9 V of supply A1's outputs fell to 0.04 V and held their summing nodes low through R1, and the simulation then left for a state with V1 at -1.4 V and Vx at 36 kV on R2's res_xhigh_po branch (section 45). The same ramp passed without the attenuator.

Three other ways were tried on copies of the netlist at tt (`signoff sim` stability and startup). A capacitive divider alone (sense capacitors of 2.05 pF and 3 pF from the sense node to vss) gave 53.6 degrees and failed the same ramp. Source resistors of 1.5 kohm in the CMFB pair passed the ramp but gave 52.7 degrees. An attenuator of 100 kohm, which cuts the loop gain to two thirds, passed the ramp but gave only 56.2 degrees with 2.5 pF. The last attempt took 100 kohm with 3.2 pF Miller capacitors (section 55).

55. Faster A1 against the start-up ramp
=======================================

With 3.2 pF Miller capacitors and the 100 kohm attenuator, pm_input_cm read 64.2, 68.9 and 70.0 degrees at tt, ss_cold and ff_hot, pm_input_diff 79.5 degrees or more, the current bandwidth 6.67 MHz at ss_cold and the noise 40.6 nV/rtHz at tt (`signoff sim` of each bench). The spread of fz2 against fp1 between ss_cold and ff_hot was 1.60 points, and with R3trim at 815 um the nominal figures were +0.77 % at ss_cold, -0.80 % at ff_hot and +0.02 % at tt. Over 30 samples at ss_cold \|mean\| + 3 sigma was 1.28 % (mean 0.79 %, sigma 0.165 %), against 2.07 % before. Two failures stopped it. The startup bench's 1 ms ramp at ss_cold ended with "timestep too small" at 0.56 ms, near 0.9 V of supply, where section 54's latch began. In the 30 samples at tt, sample 2 settled on an operating point with V1 at 2.72 V and Vx near -38 kV on R2's res_xhigh_po branch (section 45), and the fit failed. Starting that sample's operating point by gmin stepping (`option noopiter`, as the drift bench does) found the physical point. The input stage was returned to 4.5 pF and no attenuator. The common-mode loop needs a form whose gain falls without weakening its pull during the supply ramp before A1 can be made faster.

56. R3 trim centred between ss_cold and ff_hot
==============================================

With the input stage as merged, R3trim was lengthened from 1267 to 1294 um (its ladder capacitance from 9.5 to 10.0 fF, at 7.7 aF per um), which centres fz2 against fp1 between the corners at +1.01 % (ss_cold), -1.02 % (ff_hot) and -0.05 % (tt) (`signoff sim` poles, no mismatch). Over 30 samples \|mean\| + 3 sigma was 1.66 % at ss_cold (mean 1.02 %, sigma 0.214 %) and 0.45 % at tt (mean -0.05 %, sigma 0.134 %), so pole_zero_match_cold is met. The sigma at ss_cold is lower than the 0.34 % of section 51, which was taken on the stages before the last merge. The corner figures keep 0.18 points inside the 1.2 % of pole_zero_corners, and A1's bandwidth still sets the spread, so any change to A1's bandwidth or to R3's meander needs the trim again.

57. Headroom bench without pole_zero
====================================

After R1, C1, R3 and C3 moved into the pole_zero leaf, the headroom bench, a command bench, still listed only bias, input_stage, output_stage and servo_core in its cells, so every run stopped with "unknown subckt" on the pole_zero instance and gave no figure. The bench's cell list now holds pole_zero too.

58. Servo amplifier headroom against the chopped transient's run time
=====================================================================

The second attempt on the servo amplifier's headroom made the PMOS cascodes low-Vt, widened MPcasref from 1 to 4 um and drew every ib mirror three times as wide at the same length. In `signoff sim` runs of 2026-12-21 it met the headroom row at every corner (107.8 mV at ss_cold, set by A1's tail, with the servo tail at 115.8 mV), kept every servo row, passed DRC and LVS, and gave 4.83 and 4.85 pA for the input current rows over 30 samples. The chopped unity-feedback transient became far slower, though. A 42.5 us run of servo_offset's sample 1 at tt took 53 s of CPU with the old servo_core and more than 207 s with the new one, stopped before its end, and the clean-clone CI run that carried it spent 844 s on one servo_offset sample, against about 75 s before. With 90 such runs in CI (servo_offset in both configurations and model_offset's own servo runs) this would have taken CI to well over an hour. The change was reverted and the row stays open. Runs of servo_offset on the schematics (`signoff sim --schematic`, two samples at tt, 2026-12-21) then took 47 to 50 s each for the old servo_core, for this design and for this design with regular-Vt cascodes alike, so the slow-down comes from the extraction of this design's drawn layout, not from its devices. A first look at the two extracted netlists found the same nodes and no node with less capacitance than before. The low-Vt PMOS cascodes cause it once extracted: a 42.5 us run of sample 1 on this design's extracted netlist needed 133 093 Newton iterations for 8 021 time points, against 16 154 for 5 244 with the same netlist's eight cascode fingers set to regular Vt and 16 213 for 5 280 with the old layout (ngspice `rusage`, 2026-12-21). Regular-Vt cascodes with vbpc lifted further by a wider MPcasref are the next design to try.

59. Crossed corners after the quieter A1
========================================

The crossed-corner run of 2026-12-21 (`make crossed` on the circuit of 2151ae8) missed where the run before the new stages had met every row. A1's common-mode loop kept 48.0 degrees at ss, -40 C, 1.62 V with low resistors and capacitors and 48.6 degrees at sf, 125 C, 1.62 V, against 58.1 at tt. The wider input pair, the longer loads and the 60 uA common-mode tail moved that loop's crossover, and the locked corners do not reach these crossings. The start-up bench's 1 ms ramp at ss, -40 C, 1.98 V, at ss, -40 C with low resistors and at sf, 125 C ended with Vx near 17 kV and V1 below ground, and the offset bench's parked operating point at fs, -40 C, 1.98 V put one servo output 1.32 V below vref. No circuit reaches such states. The body of the kit's res_xhigh_po in R2 has a resistance that turns negative at a few hundred volts, so a step that overshoots there stays there. The 10 us ramps, the other operating points at those crossings and every locked corner are free of it. Neither miss is fixed. A1's common-mode loop needs more margin over the crossings, and the start-up and park runs need a way to keep the kit's res_xhigh_po out of its negative branch, for example a smaller voltage step per unit, before the crossed run can pass.

60. Start-up and park runs caught in res_xhigh_po's negative branch
===================================================================

The states of failure 59 came from a single time step. In the 1 ms ramp at sf, 125 C, 1.62 V, one step near 527 us (vdd about 0.85 V) put vxn at 244 V, and from there R2xn's body sat past the point where the kit's voltage term makes its resistance negative (about 360 V for this unit), so the step settled at 38 kV and stayed. The run repeats only with the sign-off's start-up file (`ngbehavior=hsa`), and only when the 10 us ramp runs first in the same ngspice process. The summing nodes and the node between R2's res_high_po units and R2x had no junction, so nothing in the model bounded them. Antenna diodes on the summing nodes alone cleared three of the four crossings, but at ss, -40 C with low resistors the next step left vxn clamped near 10 V and put the node inside R2 at -614 V, again with R2x negative. A 0.45 by 0.45 um diode from vss now sits on each summing node (Dantp, Dantn) and on each node between R2's units and R2x (Djp, Djn), so both ends of R2x stay between a diode drop below vss and the junction's breakdown near 12 V, far below the 360 V where R2x turns negative. The four reverse-biased junctions add about 0.2 fF each and leak far less than the input current that the budget carries. With the junctions and A1's CMFB pair of section 65, `make crossed` of 2026-12-21 on the circuit of a8f960f met every row at all eight crossings, and the clean-clone sign-off run of the same commit met both pole-zero mismatch rows over 30 samples at tt and at ss_cold, with no sample on a false operating point.

61. Servo amplifier headroom with regular-Vt cascodes
=====================================================

The third design keeps the PMOS cascodes at regular Vt and draws every ib mirror three times as wide at the same length, as section 58 did. At ss_cold the bias cell gives the servo 6.9 uA, the cascodes' Vsg is 1.25 V and the load chopper drops 12 mV, which leaves the folded loads and MNcasref 0.36 V between them. The wider mirrors cut the loads' vdsat from 117 to 76 mV, so that room now holds both margins with their vdsat. MPcasref's width sets how it is shared, and it moves fast at this width, because its Vsg falls by about 11 mV for every 0.1 um. With 1 um the schematic gave the loads 132 mV and MNcasref 88 mV, with 2 um 66 mV and 171 mV, and with 1.2 um 113 mV and 111 mV. MPcasref is now W/L 1.2/2 um. On the extracted servo_core the headroom row reads 181.9 mV at tt, 107.7 mV at ss_cold (A1's tail) and 145.8 mV at ff_hot, and at ss_cold the servo keeps 115.8 mV on its tail, 117.5 mV on its loads and 112.2 mV on MNcasref (`signoff sim` headroom, 2026-12-21). DRC and LVS pass. The chopped transient costs what it did before. Sample 1 of servo_offset at tt needed 90 002 Newton iterations for 22 657 accepted time points in 68.1 s of analysis, against 83 985 for 21 279 in 63.9 s with the old layout (ngspice `rusage`, both decks run side by side). Over 30 samples at tt the residual offset is 36.0 uV and the input currents are 4.68 and 4.66 pA (\|mean\| + 3 sigma, sigma 1.44 pA), against 5.39 and 5.37 pA before, at 82 s of analysis a sample. The offset, stability, supply rejection and start-up rows hold at every corner.

62. Common-mode feedforward across A1's loop break
==================================================

Capacitors from A1's common-mode sense node to the first-stage outputs pass the sensed common mode straight into the Miller nodes, which gives the common-mode loop alone a zero. With 0.5 pF on each side and the sense capacitors raised from 0.5 to 2 pF, pm_input_cm read 58.6 degrees at ss, -40 C with low resistors, 59.0 at sf, 125 C and 67.4 at tt. At fs, -40 C, though, the loop gain fell to -33 dB near 16 MHz and rose again to 0 dB near 250 MHz, so the margin read -197 degrees, and with 1 pF the same happened at ss_cold and at ff, -40 C. The sense capacitors, the feedforward capacitors and the Miller capacitors form a passive path from the load side of the loop break to its driven side, which the probe counts as loop gain. The larger sense capacitors also load A1's outputs and lowered its differential unity-gain frequency by 2.8 % at tt, which moves the fp1 shift that R3 is trimmed against. The feedforward was dropped. These runs, and the others of sections 62 to 66 unless they name `signoff sim`, used copies of the stability and startup decks as `signoff sim` writes them, cut down to A1's two probes or to the 1 ms ramp.

63. Common-mode Miller capacitors and a false operating point
=============================================================

A second set of Miller capacitors, from each Miller node to its own zero node and to the other side's, cancels for differential signals and adds to the common-mode Miller capacitance alone. With 0.5 pF in each of the four, pm_input_cm read 52.9 degrees at ss, -40 C with low resistors and 61.8 at tt, and with 1 pF 56.7 and 64.7, while A1's differential unity-gain frequency fell by 1.6 and 5.2 % at tt. At sf, 125 C the operating point with the 10 mV test offset settled with V1 at 2.65 V, above the supply, with either size. A capacitor does not change a DC solution, so this is the false operating point of R2's res_xhigh_po (section 59) reached along another path of the solver. A CMFB diode and its copy of a quarter of the area (W/L 11.25/4 um) raised the margin by 2 to 5 degrees, but met the same false point at sf, 125 C once combined with a smaller sense pair. Both were dropped.

64. Slow common-mode sense against the supply ramp
==================================================

At ss, -40 C with low resistors the common-mode loop crossed at 4.3 MHz with 39 degrees of phase beyond its integrator's 90, taken stage by stage from the node voltages of a voltage injection: 22 degrees at the CMFB diode node, whose three 8 um long gates hold about 3 pF, 8 degrees at the sense node and 8 degrees in the second stage. The low capacitor corner raises the crossover through the Miller capacitors and shrinks the 0.5 pF sense capacitors against the sense pair's gate. Sense capacitors of 2 pF alone gave 55.2 degrees, and a 1 pF capacitor from the sense node to vss with the 100 kohm sense resistors put its pole under the crossover and gave 33.7 degrees, as in section 54.

Sense resistors of 2 Mohm (res_high_po, W/L 0.35/2057 um) with a 0.5 pF capacitor from the sense node to vss put the sense node's pole and zero near 70 and 160 kHz and halved the loop gain at the crossover. `signoff sim` stability gave pm_input_cm of 65.1 to 77.4 degrees at the eight crossings and 71.7, 72.2 and 76.3 at tt, ss_cold and ff_hot, with every other loop unchanged. The startup bench's 1 ms ramp then failed at all three corners, with V1's common mode 0.67 V above vref and Vx near -19 kV at tt (`signoff sim` startup). Below about 1 V of supply A1's currents are small and its common-mode loop crosses at 0.3 to 1 MHz, near the sense node's pole and zero. The loop read -34, -64 and -66 degrees at 0.8, 0.9 and 1.0 V at tt, and in the ramp it oscillated from 0.76 V with a period of about 12 us until the solver left for R2's res_xhigh_po branch. Without the capacitor to vss, sense resistors of 400 kohm failed the same ramp at ff_hot and resistors of 1 Mohm at all three corners. The common-mode sense must add no pole or zero anywhere in the range that the loop crosses during the ramp, which runs from a few hundred kHz to 6 MHz.

65. CMFB pair sizes against the ramp
====================================

The design of section 64 showed that A1's common-mode loop as merged is also weak at low supply: 35.3, 18.5, 18.7 and 24.3 degrees at 0.9, 1.0, 1.1 and 1.2 V at tt, which may be what sends the 1 ms ramp of section 59 at three crossings into R2's res_xhigh_po branch. A smaller CMFB pair cuts the sense node's lag at every supply because its gate is small against the 0.5 pF sense capacitors. At the merged W/L of 40 it also leaves more headroom to the CMFB tail, because the short pair's threshold is lower. W/L 10/0.5 um gave 62.0 and 64.1 degrees at ss, -40 C with low resistors and at sf, 125 C, but its 1 ms ramp failed at ss_cold. W/L 15/0.5 um gave 59.7 and 61.5 and failed the ramp at ff, -40 C. W/L 20/1 um gave 58.8 and 59.6 but left V1's common mode 27 mV below vref at ss, -40 C with low resistors. W/L 40/1 um gave only 54.2 and 54.5.

W/L 20/0.5 um passed the 1 ms ramp at the three corners and at all eight crossings, and gave 58.0 and 59.6 degrees (`signoff sim` stability and startup). Its low threshold left the CMFB tail about 50 mV more room than A1's tail, though, so the CMFB tail delivered more than its share and V1's common mode settled 9.4 mV higher at ss_cold. A1's tail and the servo amplifier's tail follow V1's common mode (section 50), and the headroom bench gave them 100.1 and 65.8 mV at ss_cold, against 107.8 and 74.8 mV before. W/L 12/0.5 um gave 61.0 and 62.9 degrees with 104.5 and 71.0 mV, and failed the ramp at sf, 125 C, where it also failed before.

The pair is now W/L 14/0.6 um in two fingers (8.4 um2 against 160 um2), whose threshold gives the CMFB tail the room of A1's tail again (section 66 explains the two fingers). `signoff sim` stability gives pm_input_cm of 68.1, 68.7 and 75.3 degrees at tt, ss_cold and ff_hot, and 60.3 to 76.8 at the eight crossings (60.3 at ss, -40 C with low resistors, 61.7 at sf, 125 C), with every other loop as before. At the crossings the 1 ms ramp now passes at ss, -40 C, 1.98 V, at ss, -40 C with low resistors and at sf, 125 C, and ends with Vx near +20 kV at ff, 125 C, 1.62 V and at ff, 125 C with high resistors (section 66). The headroom bench gives A1's tail 108.0 mV and the servo amplifier's tail 75.1 mV at ss_cold, against 107.8 and 74.8 mV before. The startup bench passes at the three corners (lowest bias 6.88 uA, common modes within 16 mV of vref), the noise estimate is 40.6 nV/rtHz at tt, the current bandwidth 7.06 MHz at ss_cold, the suppression 75.9 dB or more, the supply rejection 114.1 dB or more and A2's gain error -0.20 % at worst. fz2 against fp1 reads +1.01 %, -0.06 % and -1.05 % at ss_cold, tt and ff_hot with no mismatch, so R3trim stays, and over 30 samples \|mean\| + 3 sigma is 1.66 % at ss_cold (mean 1.01 %, sigma 0.215 %) and 0.45 % at tt. The small pair's offset spread is about 4.4 times the old pair's, from the square root of the area ratio. It moves only V1's common mode, but the tails' headroom at ss_cold follows that common mode, and no headroom run includes mismatch.

66. False operating points that follow the netlist
==================================================

The CMFB pair of W/L 14/0.6 um drawn as one finger met every row at the three corners and kept pm_input_cm at 60.3 degrees or more at the crossings, but in the mismatch run at tt sample 28 settled on an operating point with V1 at 2.72 V and Vx near -38 kV, as sample 2 did in section 55, and the fit failed (`signoff sim` poles, 30 samples at tt and ss_cold). The same pair as two fingers of 7 um found the physical point in all 60 samples, but its 1 ms ramp left for Vx near +20 kV at ff, 125 C, 1.62 V and at ff, 125 C with high resistors, where the one-finger pair had passed. The set of crossings whose ramp ends in such a state changed with every pair whose ramp was run at all eight: ss, -40 C, 1.98 V, ss, -40 C with low resistors and sf, 125 C for the pair as merged, none for 20/0.5 um, ff, -40 C for 15/0.5 um, and sf, 125 C for 12/0.5 um and for 14/0.6 um in one finger. A change of finger count, which the circuit does not notice, moved it too. These states are reached by the solver through R2's res_xhigh_po branch (section 45) and are not a property of the CMFB design, so no sizing of A1 removes them. They need R2's res_xhigh_po kept out of its negative branch, or every operating point started by gmin stepping, before the crossed start-up runs and the mismatch runs can be trusted.
