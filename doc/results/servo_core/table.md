# Sign-off record of servo_core

Commit a8f960f, signed off on 2026-12-21 in a clean clone. Written by make results from that run's spec/table.md; regenerate it, never edit it.

Verdict: SIGNOFF PASS

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| servo amplifier with its choppers in unity feedback, chopped at 100 kHz, averaged over 20 periods, extracted layout fed by the bias cell's schematic, \|mean\| + 3 sigma | at least -100, at most 100 | -36.049 | uV | tt, 3sigma of 30 samples | -36.049 | 31.61 | met |
