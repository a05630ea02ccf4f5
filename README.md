# AROS coil channel

AROS is the coil channel of a hybrid magnetic current sensor, delivered as analog IP on SKY130 at 1.8 V. A pick-up coil next to a current rail gives an EMF proportional to dI/dt. The input stage holds the coil at a virtual ground and turns its current into a voltage, and the output stage integrates that voltage above the 2 kHz crossover fx, so the output follows the rail current from fx upward while the host's Hall path covers the band below. A chopped dual differential DC servo loop senses the DC voltage across R2, the resistor between the stages, and drives it to zero through Rfb into the input stage's summing nodes. Its chopped integrator acts as a DC-blocking capacitor far larger than any that fits on chip, which keeps the coil path's high-pass corner near 13 Hz and suppresses coil-path offset by more than 75 dB at every corner (section 3).

## 1. Block diagram

The single-ended equivalent is drawn below. Every path is fully differential, the servo senses both R2 crosswise through four Rs, and its injection through Rfb is crossed exactly once.

```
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
```

## 2. Blocks

The leaf cells are xschem schematics, which are the sources and are edited directly. Every leaf is drawn with the signal path in wires, supplies and bias nets by label, and unit strings (Cint, R1 to R4, C1, C3) as instance arrays, a series string being joined by bus labels. The levels above them are SPICE, and servo_core is also drawn in Magic by `layout/servo_core.tcl`. The table below lists every block.

| Block | Source | Content |
|---|---|---|
| bias | `cells/bias.sch` | constant-gm reference with start-up, three cascoded 10 uA sinks |
| input_stage | `cells/input_stage.sch` | A1, fully differential two-stage Miller with CMFB; a 150/2.5 um PMOS pair near weak inversion and long 23.25/8 um NMOS loads for low noise |
| output_stage | `cells/output_stage.sch` | A2, two-stage Miller with a folded-cascode first stage and its CMFB; R2 = 40 kohm (10 res_high_po units of 1.82 kohm and one res_xhigh_po unit of 21.8 kohm, 5.73 by 61.8 um), R4 = 2.76 Mohm; a 0.45 by 0.45 um junction to vss on each summing node and on each node between R2's res_high_po units and R2x |
| pole_zero | `cells/pole_zero.sch` | R1 and C1 of A1, R3 and C3 of A2, both sides in one leaf; R1 = 40 kohm (a 28.3 mm metal 1 meander, 0.14 um wide, and 3 res_high_po units), C1 = 8 MIM units (28.4 pF), R3 = R1 and the trim R3trim, which places fz2 on fp1 as read from V1 against the coil EMF, C3 = C1; each meander simulated as a five-section RC ladder with its estimated capacitance to the substrate (0.22 pF) |
| servo_core | `cells/servo_core.sch`, `layout/servo_core.tcl` | folded-cascode servo amplifier with a tracking cascode bias, input chopper, two current-domain output quads, Miller stage, CMFB, Cint = 73.4 pF MIM per side, park T-switches across Cint; drawn in Magic |
| chopper, chopper_mbb | `cells/chopper*.sch` | CMOS cross-coupled switch quads with their own phase drivers: break-before-make at the servo inputs (low-Vt NMOS 0.42/0.15 um with minimum PMOS halves), make-before-break in the amplifier's current paths |
| servo | `spice/servo.spice` | servo_core, four Rs of 20 Mohm and two Rfb of 309 kohm |
| aros | `spice/aros.spice` | the channel; estimated wire loads on the ports of the leaves that are not drawn |
| coil | `spice/coil.spice` | bench coil: EMF, 10 uH, 20 kohm rising 0.34 %/K |
| chop_clock | `rtl/chop_clock.sv` | clk / 16 chopper phase with exact duty, hold, two-flip-flop servo_off; its own testbench and reset test in `tb/`, OpenROAD flow set-up in `flow/` |

The channel's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | common-mode reference, 0.70 V |
| coil_p, coil_n | input | coil terminals, the input stage's summing nodes |
| out_p, out_n | output | differential output, common mode at vref |
| chop | input | chopper phase, 0 = crossed, 1 = straight |
| servo_off | input | 0 = servo runs, 1 = integrator parked at zero (Cint shorted, servo outputs at vref) |

## 3. Results

Every figure in this section comes from the sign-off run of commit a8f960f on 2026-12-21, made on a clean clone with an empty HOME by `bash .ci/run` (which ran `signoff run` on signoff/aros.toml and signoff/servo_core.toml), unless a table names another run. Its tables are kept in doc/results, written by `make results`, and the datasheet, doc/datasheet.rst, gives the same figures with the modes, noise and curves. servo_core is simulated from its extracted layout (capacitance only) in every bench, and bias, input_stage, output_stage and pole_zero from their schematics, with junction areas and estimated wire loads on their ports and each metal meander as an RC ladder with its estimated capacitance. Corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and cap low). Mismatch rows use 30 fixed-seed samples. The kit's metal 1 resistor has no mismatch model, so the mismatch runs see none from the metal share of R1 and R3.

That run ended SIGNOFF OPEN for aros, with 31 of 34 rows met and the three open rows on the pending list (section 6), and SIGNOFF PASS for servo_core. Its four planted faults were all caught. It took 22 min 35 s of wall time on 8 cores and 165 min of CPU time (162 user, 2 system), as .ci/run printed.

The table below lists each row of the specification with its figure at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset suppression, worse chopper phase (dB) | >= 40 | 81.3 | 82.5 | 76.4 | extracted servo_core, schematic stages |
| Servo residual offset, \|mean\| + 3 sigma (uV) | <= 100 | 36.0 |  |  | extracted servo_core (both configurations) |
| Pole-zero match fz2 against fp1 (V1 against the coil EMF), \|mean\| + 3 sigma (%) | <= 2 | 0.47 |  |  | extracted servo_core, schematic stages |
| Function at typical, transient against AC gain (%) | +-1 | -0.020 |  |  | extracted servo_core, schematic stages |
| Function at every corner (%) | +-1 | -0.020 | -0.036 | -0.013 | extracted servo_core, schematic stages |
| Phase margin, input stage differential (deg) | >= 55 | 91.0 | 95.0 | 86.2 | extracted servo_core, schematic stages |
| Phase margin, input stage common mode (deg) | >= 55 | 68.1 | 68.7 | 75.3 | extracted servo_core, schematic stages |
| Phase margin, output stage differential (deg) | >= 55 | 74.8 | 80.3 | 66.9 | extracted servo_core, schematic stages |
| Phase margin, output stage common mode (deg) | >= 55 | 65.3 | 68.2 | 60.1 | extracted servo_core, schematic stages |
| Phase margin, servo loop (deg) | >= 55 | 90.0 | 90.0 | 90.0 | extracted servo_core, schematic stages |
| Phase margin, servo amplifier in its integrator (deg) | >= 55 | 72.3 | 69.5 | 71.7 | extracted servo_core |
| Phase margin, servo amplifier common mode (deg) | >= 55 | 65.7 | 65.9 | 62.6 | extracted servo_core |
| Bias current after supply ramps, lower of two (uA) | 3 to 30 | 10.0 | 6.9 | 14.8 | schematic bias, whole channel |
| Supply current, chopper clocked (mA) | <= 1.8 | 0.725 |  |  | extracted servo_core, schematic stages |
| Output offset, \|mean\| + 3 sigma (mV) | <= 20 | 14.8 |  |  | model with the measured offsets |
| High-pass corner (Hz) | <= 20 | 13.4 | 12.1 | 15.8 | model, parameters from block runs |
| Model fx against transistors (%) | +-3 | -0.070 | -0.071 | -0.358 | model and transistors |
| Gain drift 5 to 50 kHz, stretch (%) | <= 2 | 6.64, missed | 5.92 | 7.60 | model, res_xhigh_po without its coefficient (section 6) |
| Logic bench failures | 0 | 0 | | | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| Setup slack, worst of slow and fast, 5 % derate (ns) | >= 0 | 498.4 | | | OpenROAD flow, sky130hd |
| Hold slack, worst of slow and fast, 5 % derate (ns) | >= 0 | 0.19 | | | OpenROAD flow, sky130hd |
| Detailed-route violations | 0 | 0 | | | OpenROAD flow, sky130hd |

Each phase margin is the worse of two operating points, 0 mV and the 10 mV test offset held by the servo. The project adds the rows below, which the reviews of the built channel asked for (AROS design review, sections 2 and 4).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset suppression at every corner (dB) | >= 70 | 81.3 | 82.5 | 76.4 | extracted servo_core, schematic stages |
| Supply rejection, input-referred, worst of 1, 10, 100 kHz and both phases (dB) | >= 80 | 115.0 | 114.0 | 113.7 | extracted servo_core, schematic stages |
| Output stage gain against R4/R2 at 200 Hz (%) | +-1 | -0.16 | -0.20 | -0.20 | extracted servo_core, schematic stages |
| fz2 against fp1 with no mismatch, coil at 25 C (%) | +-1.2 | -0.06 | 1.01 | -1.05 | extracted servo_core, schematic stages |
| fz2 against fp1 at ss_cold, \|mean\| + 3 sigma of 30 samples (%) | <= 2 |  | 1.62 |  | extracted servo_core, schematic stages |
| DC current into ina, \|mean\| + 3 sigma (pA) | +-3.5 | 4.68, missed |  |  | extracted servo_core |
| DC current into inb, \|mean\| + 3 sigma (pA) | +-3.5 | 4.66, missed |  |  | extracted servo_core |
| Gain change 5 to 50 kHz from 25 C, transistors (%) | +-2 | -6.64, missed | -5.91 | -7.59 | extracted servo_core, schematic stages, res_xhigh_po without its coefficient (section 6) |
| High-pass corner with margin (Hz) | <= 17 | 13.4 | 12.1 | 15.8 | model, parameters from block runs |
| Input-referred noise at 20 kHz, .noise estimate, choppers held (nV/rtHz) | <= 45 | 40.6 |  |  | extracted servo_core, schematic stages |
| Current bandwidth of the coil path (MHz) | >= 5 | 20.0 | 7.06 | 27.2 | extracted servo_core, schematic stages |
| Smallest vds - vdsat of the signal path's tails and mirrors (mV) | >= 100 | 181.9 | 108.0 | 145.7 | extracted servo_core, schematic stages |

The same run also gave the figures below, which no row holds. The servo_off park figure is the larger distance of the two servo outputs from vref with servo_off = 1 and the test offset applied, and the offset bench fails above 20 mV.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Servo residual offset, mean and sigma of 30 samples (uV) | -2.22, 11.3 |  |  |
| DC current into ina, mean and sigma of 30 samples (pA) | -0.36, 1.44 |  |  |
| DC current into inb, mean and sigma of 30 samples (pA) | 0.34, 1.44 |  |  |
| Output offset on the model, mean and sigma of 30 samples (mV) | -1.13, 4.57 |  |  |
| fz2 against fp1, mean and sigma of 30 samples (%) | -0.07, 0.13 | 1.00, 0.21 |  |
| Servo loop gain T(0) from the chopped run, model (dB) | 76.7 | 77.6 | 72.7 |
| Crossover fx of the transistor channel (kHz) | 1.97 | 1.63 | 2.39 |
| A1 unity-gain frequency, block run (MHz) | 10.8 | 7.6 | 13.3 |
| Supply current of the logic, flow's power estimate at 1.8 V (uA) | 0.7 | | |
| Servo outputs from vref while parked, larger of the two (mV) | 0.42 | 0.46 | 0.67 |
| Servo equilibrium in the channel against Vos Rfb/Rc (%) | -0.36 | -0.93 | -0.002 |
| Gain change 5 to 50 kHz from 25 C on the kit's own library, `make drift-kit` in the same CI run (%) | -0.50 | -0.98 | -1.20 |

The five largest noise contributors at 20 kHz and tt, printed by the noise bench, are A1's two NMOS loads (19.7 nV/rtHz each, 23.5 % of the output noise power each), the bench coil's resistor (18.1 nV/rtHz, 20.0 %) and A1's two input devices (9.9 nV/rtHz each, 6.0 % each).

The error budget (`make budget`) adds the measured spreads as \|mean\| + 3 sigma of the root-sum-square. With the spreads of the run above (A1's and A2's offsets from the stage_offset runs inside model_offset, the servo's terms from servo_offset), its 3-sigma output offset is 15.2 mV against the design target of 14 mV, and 12.0 mV with the servo's schematic spreads. The input current sets the gap (section 6). The specification's row, which runs the model with each sample's measured offsets, gives 14.8 mV against 20 mV.

### 3.1 Release from servo_off

`make release` parks the channel with the 10 mV test offset applied, releases servo_off at 1 ms with the choppers held, and prints the time until the differential output stays within 10 mV of its final value. The figures below come from that bench through `signoff sim` on 2026-12-21 on the circuit of a8f960f, with the extracted servo_core. No limit applies.

| Corner | Settling (ms) | Final output (mV) |
|---|---|---|
| tt | 70.4 | 0.24 |
| ss_cold | 89.1 | 0.30 |
| ff_hot | 54.0 | 0.15 |

Before the park switches were added, the integrator wound up to the rails while parked and the channel took about 135 ms to settle at tt.

### 3.2 Crossed corners

The shortest bench of each block was run once, outside CI, at eight crossings that the specification's ranges allow (`make crossed`, configuration crossed/crossed.toml, run of 2026-12-21 on the circuit of a8f960f with the extracted servo_core and the other leaves from their schematics): ss at 125 C and 1.62 V, ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, ff at -40 C and 1.98 V, ss at -40 C with low resistors and capacitors, ff at 125 C with high ones, sf at 125 C and 1.62 V, and fs at -40 C and 1.98 V. The benches were offset, stability, startup, stage_gain and supply_rejection. Every row was met at every crossing, and the table below lists the worst figure of each.

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| Offset suppression (dB) | >= 70 | 76.2 | ff, 125 C, 1.62 V |
| Servo outputs from vref while parked (mV) | <= 20 | 1.46 | ss, -40 C, res low |
| Phase margin, input stage common mode (deg) | >= 55 | 60.3 (61.7 at sf, 125 C) | ss, -40 C, res low |
| Phase margin, output stage common mode (deg) | >= 55 | 56.2 | sf, 125 C |
| Phase margin, servo amplifier in its integrator (deg) | >= 55 | 64.3 | ss, -40 C, res low |
| Phase margin, servo amplifier common mode (deg) | >= 55 | 57.1 | sf, 125 C |
| Phase margin, other loops (deg) | >= 55 | 67.5 | ff, 125 C, 1.62 V |
| Bias current after supply ramps (uA) | 3 to 30 | 7.0 to 14.6 | ss, -40 C, 1.98 V (lowest) |
| Common modes 200 us after the ramps, from vref (mV) | <= 30 | 17.5 | ss, -40 C, res low |
| Output stage gain against R4/R2 (%) | +-1 | -0.38 | ff, 125 C, 1.62 V |
| Supply rejection (dB) | >= 80 | 111.8 | ss, 125 C, 1.62 V |

The run before this one missed at some crossings (AROS design failures, sections 59 to 66). A1's common-mode loop kept only 48.0 degrees, and its CMFB pair is now 14/0.6 um, whose small gate takes the lag out of the sense node. Some 1 ms ramps and one parked operating point ended in states that no circuit reaches, with R2's res_xhigh_po past the voltage where the kit's model turns its resistance negative. Junctions on the summing nodes and on R2x's inner ends now hold both ends of R2x between a diode drop below vss and the junction's breakdown near 12 V, far below those voltages.

### 3.3 Layout

servo_core is drawn by `layout/servo_core.tcl` in 596.6 by 320.9 um, shown below (`make layout-png`). The input pair is a common-centroid cross quad with dummies. Each Cint is 48 MIM units, interleaved with the other side's in common centroid inside a ring of dummy units. The chopper quads are symmetric, and every phase line crosses the whole switch row so that it couples into both input nodes alike. In the run above the cell had no DRC error in Magic or KLayout, matched its schematic in netgen, and caught its planted layout fault (a crossed chopper sink) in LVS.

![servo_core layout](doc/servo_core_layout.png)

## 4. Build and test

The project needs ngspice, xschem, Icarus Verilog, OpenVAF, Magic, netgen, KLayout, the OpenROAD flow under FLOW_HOME with its yosys and openroad, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under PDK_ROOT. It also needs `signoff`, the sign-off tool, which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

The first command builds the netlists and the logic and runs the channel at the typical corner. The second runs the tests, the drift bench on the kit's own ngspice library (`make drift-kit`, section 6) and the whole sign-off. On a clean clone with 8 cores, `bash .ci/run`, which runs both, took 22 min 35 s of wall time and 165 min of CPU time (section 3).

```
make channel
make test
```

The Makefile makes its own Python environment in build/venv from requirements.txt, so both commands work on a fresh clone. `make budget` prints the error budget, `make release` runs the servo_off release at each corner, `make crossed` runs the shortest benches at the crossed corners, `make noise` runs the .noise estimate at each corner, `make layout` draws servo_core in Magic and `make layout-png` writes its picture, `make plots` draws the curves in doc/plots from the run folders of a finished sign-off, `make results RUN=clone` copies a clean clone's sign-off tables into doc/results, `make equivalence BASE=commit` compares the schematics' netlists with those of an earlier commit in netgen, and `make channel-equivalence BASE=commit` compares the whole channel with its leaves, so that devices moved from one leaf to another are checked too.

## 5. Documents

`doc/datasheet.rst` is the channel's datasheet. `doc/design_review.rst` holds the review of the plan, the reviews of the first built channel (L1 to L9) and of the signed-off channel (M1 to M8), the review of the plan beyond the specification (P1 to P5), and the cover of each finding. `doc/results` holds the tables of the sign-off run that the README and the datasheet cite. `doc/failures.rst` keeps each design failure met on the way, with its cause and fix. `doc/plots` holds the curves that `make plots` draws from the sign-off run named in the datasheet (`make plots PLOTS_RUN=folder` takes another run's folder).

## 6. Open items

The list in `signoff/pending` holds every row, cell and fault that is not built or not met, each with its reason.

The gain drift rows, the stretch row gain_drift on the model and the project's own row on transistors, cannot be shown by the sign-off tool. R1 and R3 rise with the coil's resistance through their metal 1 share, and R2's res_xhigh_po share carries the kit's negative coefficient. The combined models that `signoff` loads put that coefficient on the model card of a resistor whose value is an expression of its voltage, where ngspice drops it, so the benches see R2 flat and a drift of 5.9 to 7.6 % (AROS design failures, section 44). The kit's own ngspice library keeps the coefficient, and `make drift-kit` runs the same drift bench on it as part of `make test` and fails outside 2 %. In the CI run above it gave -0.50 % (tt), -0.98 % (ss_cold) and -1.20 % (ff_hot). Both rows stay on the pending list with the reason "tool:".

The DC current that the input chopper moves into each servo input is not met on the extracted layout. Its rows hold \|mean\| + 3 sigma at 3.5 pA, the value that the error budget allots, and the run above gave 4.68 pA (ina) and 4.66 pA (inb), with a sigma of 1.44 pA. Three designs of the input chopper are recorded in AROS design failures, section 32. Through Rs the current reaches the output at about 1.4 mV per pA. The specification's output offset row is met on the model at 14.8 mV.

Only servo_core is drawn. bias, input_stage, output_stage and pole_zero are simulated from their schematics.
