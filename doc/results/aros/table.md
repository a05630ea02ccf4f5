# Sign-off record of aros

Commit a8f960f, signed off on 2026-12-21 in a clean clone. Written by make results from that run's spec/table.md; regenerate it, never edit it.

Verdict: SIGNOFF OPEN

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 10 mV DC in series with the input stage, transistors, operating point with the choppers held in each phase, worse phase, negative for a positive loop | at least 40 | 76.397 | dB | ff_hot | 76.397 | 82.487 | met on the schematic |
| servo amplifier with its choppers, unity feedback, chopped at 100 kHz, averaged over at most 100 cycles, extracted layout, \|mean\| + 3 sigma | at least -100, at most 100 | -36.049 | uV | tt, 3sigma of 30 samples | -36.049 | 31.61 | met on the schematic |
| model fed with the extracted servo residual offset and the stages' schematic mismatch, \|mean\| + 3 sigma | at least -20, at most 20 | -14.835 | mV | tt, 3sigma of 30 samples | -14.835 | 12.579 | met on the schematic |
| fz2 against fp1, transistor mismatch run, coil at 25 C, \|mean\| + 3 sigma | at least -2, at most 2 | -0.46696 | % | tt, 3sigma of 30 samples | -0.46696 | 0.3377 | met on the schematic |
| coil-path high-pass corner on the Verilog-A model, servo parameters from block simulations at the same corner | at most 20 | 15.78 | Hz | ff_hot | 12.134 | 15.78 | met on the schematic |
| crossover fx of the model against the transistor channel at the same corner | at least -3, at most 3 | -0.35835 | % | ff_hot | -0.35835 | -0.070399 | met on the schematic |
| largest gain change from 5 to 50 kHz over -40 to 125 C against 25 C, model, coil R/L corner free to move | at most 2 | 7.6008 | % | ff_hot | 5.9175 | 7.6008 | missed on the schematic (stretch) |
| whole channel clocked by its logic, 10 mV input offset, 20 kHz coil tone: transient gain against the small-signal gain | at least -1, at most 1 | -0.02018 | % | tt | -0.02018 | -0.02018 | met on the schematic |
| whole channel clocked by its logic, 10 mV input offset, 20 kHz coil tone: transient gain against the small-signal gain | at least -1, at most 1 | -0.036346 | % | ss_cold | -0.036346 | -0.013449 | met on the schematic |
| input stage differential loop | at least 55 | 86.212 | deg | ff_hot | 86.212 | 94.974 | met on the schematic |
| input stage common-mode loop | at least 55 | 68.121 | deg | tt | 68.121 | 75.349 | met on the schematic |
| output stage differential loop | at least 55 | 66.908 | deg | ff_hot | 66.908 | 80.264 | met on the schematic |
| output stage common-mode loop | at least 55 | 60.144 | deg | ff_hot | 60.144 | 68.168 | met on the schematic |
| DC servo loop around the channel, choppers held | at least 55 | 89.977 | deg | ss_cold | 89.977 | 89.99 | met on the schematic |
| servo amplifier differential loop in its integrator, choppers held | at least 55 | 69.471 | deg | ss_cold | 69.471 | 72.337 | met on the schematic |
| servo amplifier common-mode loop, choppers held | at least 55 | 62.59 | deg | ff_hot | 62.59 | 65.91 | met on the schematic |
| bias reference current 200 us after a supply ramp from 0 V, lower of a 10 us and a 1 ms ramp | at least 3, at most 30 | 6.8836 | uA | ss_cold | 6.8836 | 14.754 | met on the schematic |
| whole channel with its chopper drivers clocked at 100 kHz, mean over 10 chopper periods | at most 1.8 | 0.72535 | mA | tt | 0.72535 | 0.72535 | met on the schematic |
| self-checking bench of the chopper clock logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, stock OpenROAD flow, slow and fast corners | at least 0 | 498.41 | ns | tt | 498.41 | 498.41 | met |
| worst hold slack, stock OpenROAD flow, slow and fast corners | at least 0 | 0.19 | ns | tt | 0.19 | 0.19 | met |
| detailed-route violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| output stage closed-loop gain against R4/R2 at 200 Hz from its node voltages, servo running, choppers held | at least -1, at most 1 | -0.20437 | % | ss_cold | -0.20437 | -0.16139 | met on the schematic |
| fz2 against fp1 with no mismatch, coil at 25 C, every corner, so that the 3-sigma spread of the mismatch row still fits | at least -1.2, at most 1.2 | -1.0454 | % | ff_hot | -1.0454 | 1.0113 | met on the schematic |
| transistor channel, EMF to differential output: largest change of the 5 to 50 kHz gain at -40 and 125 C from its 25 C value, signed, same corner's process, supply and passives, coil following the temperature. The kit's metal 1 resistor carries no mismatch model, so no mismatch run sees R1 or R3 move. | at least -2, at most 2 | -7.5899 | % | ff_hot | -7.5899 | -5.9146 | missed on the schematic |
| coil-path high-pass corner on the Verilog-A model at every corner, held below 17 Hz so that the metal in R1 leaves margin to the specification's 20 Hz | at most 17 | 15.78 | Hz | ff_hot | 12.134 | 15.78 | met on the schematic |
| servo gain held at every corner, so that no corner falls far below typical; same bench as offset_suppression | at least 70 | 76.397 | dB | ff_hot | 76.397 | 82.487 | met on the schematic |
| whole channel, 10 mV test offset held by the servo, choppers held in each phase: EMF gain over vdd gain to the differential output at 1, 10 and 100 kHz, worst | at least 80 | 113.69 | dB | ff_hot | 113.69 | 115.03 | met on the schematic |
| DC current that the input chopper moves into ina, unity-feedback servo bench, chopped at 100 kHz, \|mean\| + 3 sigma | at least -3.5, at most 3.5 | -4.6759 | pA | tt, 3sigma of 30 samples | -4.6759 | 3.9642 | missed on the schematic |
| DC current that the input chopper moves into inb, unity-feedback servo bench, chopped at 100 kHz, \|mean\| + 3 sigma | at least -3.5, at most 3.5 | 4.66 | pA | tt, 3sigma of 30 samples | -3.9755 | 4.66 | missed on the schematic |
| input-referred noise density at 20 kHz, estimate from .noise with the choppers held, coil resistor included | at most 45 | 40.558 | nV/rtHz | tt | 40.558 | 40.558 | met on the schematic |
| coil-path current bandwidth: where \|H(f)\| f from the EMF to the output falls 3 dB below its 20 kHz value, test offset held by the servo | at least 5 | 7.0631 | MHz | ss_cold | 7.0631 | 27.16 | met on the schematic |
| smallest vds - vdsat over the tails, mirrors and cascodes in the signal path of A1, A2 and the servo amplifier and MNcasref, whole channel with the test offset held; the three common-mode loops' tails carry no signal current and are printed but not held | at least 100 | 107.96 | mV | ss_cold | 107.96 | 181.87 | met on the schematic |
| fz2 against fp1, transistor mismatch run at ss_cold, coil at 25 C, \|mean\| + 3 sigma | at least -2, at most 2 | 1.6223 | % | ss_cold, 3sigma of 30 samples | 0.3716 | 1.6223 | met on the schematic |
