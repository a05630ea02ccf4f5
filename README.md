# AROS coil channel

AROS is the coil channel of a hybrid magnetic current sensor, delivered as analog IP on SKY130 at 1.8 V. A pick-up coil next to a current rail gives an EMF proportional to dI/dt. The input stage holds the coil at a virtual ground and turns its current into a voltage, and the output stage integrates that voltage above the 2 kHz crossover fx, so the output follows the rail current from fx upward while the host's Hall path covers the band below. A chopped dual differential DC servo loop senses the DC voltage across R2, the resistor between the stages, and drives it to zero through Rfb into the input stage's summing nodes. Its chopped integrator acts as a DC-blocking capacitor far larger than any that fits on chip, which keeps the coil path's high-pass corner near 14 Hz and suppresses coil-path offset by more than 40 dB.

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
| input_stage | `cells/input_stage.sch` | A1, fully differential two-stage Miller with CMFB; R1 = 22 units of 1.82 kohm, C1 = 8 MIM units (28.4 pF) |
| output_stage | `cells/output_stage.sch` | A2, two-stage Miller with a folded-cascode first stage and its CMFB; R2 = 22 units, R3 = 23 units, C3 = C1, R4 = 2.76 Mohm |
| servo_core | `cells/servo_core.sch` | folded-cascode servo amplifier, input chopper, two current-domain output quads, Miller stage, CMFB, Cint = 73.4 pF MIM per side, park switches across Cint |
| chopper, chopper_mbb | `cells/chopper*.sch` | CMOS cross-coupled switch quads with their own phase drivers: break-before-make with low-Vt NMOS halves at the servo inputs, make-before-break in the amplifier's current paths |
| servo | `spice/servo.spice` | servo_core, four Rs of 20 Mohm and two Rfb of 309 kohm |
| aros | `spice/aros.spice` | the channel, with estimated wire loads on the leaves' ports |
| coil | `spice/coil.spice` | bench coil: EMF, 10 uH, 20 kohm rising 0.34 %/K |
| chop_clock | `rtl/chop_clock.sv` | clk / 16 chopper phase with exact duty, hold, two-flip-flop servo_off |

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

Every figure below comes from `signoff run signoff/aros.toml` of 2026-12-19, on the schematic netlists of all four leaf cells (nothing is laid out yet), with estimated wire loads and junction areas. Corners are tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and cap low). Mismatch rows use 30 fixed-seed samples at tt. The verdict of that run is SIGNOFF OPEN: every transistor row is met, and the model, logic and layout rows listed in section 6 are not built yet.

The table below lists each row of the specification with its figure at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset suppression, worse chopper phase (dB) | >= 40 | 82.1 | 80.7 | 61.0 | schematic |
| Servo residual offset, \|mean\| + 3 sigma (uV) | <= 100 | 44.4 | | | schematic (row is on the extracted layout, not drawn yet) |
| Pole-zero match fz2 against fp1, \|mean\| + 3 sigma (%) | <= 2 | 0.59 | | | schematic |
| Function at typical, transient against AC gain (%) | +-1 | -0.003 | | | schematic |
| Function at every corner (%) | +-1 | -0.003 | -0.006 | -0.003 | schematic |
| Phase margin, input stage differential (deg) | >= 55 | 88.1 | 92.2 | 84.6 | schematic |
| Phase margin, input stage common mode (deg) | >= 55 | 67.5 | 69.4 | 67.8 | schematic |
| Phase margin, output stage differential (deg) | >= 55 | 76.8 | 81.0 | 73.5 | schematic |
| Phase margin, output stage common mode (deg) | >= 55 | 71.8 | 74.5 | 71.5 | schematic |
| Phase margin, servo loop (deg) | >= 55 | 90.0 | 90.0 | 90.1 | schematic |
| Phase margin, servo amplifier in its integrator (deg) | >= 55 | 80.1 | 64.9 | 80.6 | schematic |
| Phase margin, servo amplifier common mode (deg) | >= 55 | 60.9 | 59.7 | 58.4 | schematic |
| Bias current after supply ramps, lower of two (uA) | 3 to 30 | 10.0 | 6.9 | 14.8 | schematic |
| Supply current, chopper clocked (mA) | <= 1.8 | 0.577 | | | schematic |
| Output offset on the model (mV) | <= 20 | not built | | | model |
| High-pass corner on the model (Hz) | <= 20 | not built | | | model |
| Model fx against transistors (%) | +-3 | not built | | | model |
| Gain drift 5 to 50 kHz, stretch (%) | <= 2 | not built | | | model |
| Logic bench, reset test, flow slack and routing | 0 failures, no negative slack | not built | | | |

The same run also printed the figures below, which no row holds.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Crossover of the servo loop (Hz) | 13.5 | 11.2 | 15.4 |
| Servo swing for 10 mV plus a 5 mV A1 offset, per side (V) | 0.255 | 0.417 | 0.179 |
| Servo equilibrium in the channel against Vos Rfb/Rc (%) | 0.23 | 2.77 | 0.31 |
| Worst common-mode error after the supply ramps (mV) | 3.9 | 3.3 | 6.1 |
| fp1 shift from 1/(2 pi R1 C1), mean of 30 samples (%) | -4.40 | | |
| Servo residual offset, mean and sigma of 30 samples (uV) | -0.9, 14.5 | | |
| DC current into each servo input, sigma of 30 samples (pA) | 4.3 | | |

## 4. Build and test

The project needs ngspice, xschem, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under PDK_ROOT. It also needs `signoff`, the sign-off tool, which judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

The first command builds the netlists and the logic and runs the channel at the typical corner. The second runs the tests and the whole sign-off.

```
make channel
make test
```

The Makefile makes its own Python environment in build/venv from requirements.txt, so both commands work on a fresh clone. `make budget` prints the error budget, `make release` runs the servo_off release at each corner, `make layout` draws servo_core in Magic and `make layout-png` writes its picture, `make plots` draws the curves in doc/plots from the run folders of a finished sign-off, and `make equivalence BASE=commit` compares the schematics' netlists with those of an earlier commit in netgen.

## 5. Documents

`doc/design_review.rst` holds the review of the plan and the cover of each finding. `doc/failures.rst` keeps each design failure met on the way, with its cause and fix.

## 6. Open items

The list in `signoff/pending` holds every row, cell and fault that is not built or not met, each with its reason. The Verilog-A model and its two benches, the logic's own bench, reset test and OpenROAD flow, the layout of servo_core, and the planted faults in the model, the layout and the logic are not built yet.

The DC current into each servo input, which the servo_offset bench measures, had a sigma of 4.3 pA over 30 samples in the first cut, against the 1 pA that the error budget allots. Through Rs it reaches the output at about 1.4 mV per pA. The input chopper now switches with low-Vt NMOS devices alone, and the current has a sigma of 0.85 pA and a mean of 0.05 pA (|mean| + 3 sigma of 2.6 pA, held by a row of the project's own at 3.5 pA). The error budget still carries 1 pA for this term.
