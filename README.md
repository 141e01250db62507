# Balanced-Swap Cyclic ADC

A 10-bit switched-capacitor algorithmic ADC for one column of a
column-parallel image sensor in IHP SG13G2 at 1.2 V. The reference is halved
passively on a pair of 2 pF capacitors whose roles swap on every bit, every
residue is parked on one of two holders, and the conversion runs twice from
one sample with the pairs started on opposite capacitors. The sequencer adds
the two pass codes, so the capacitor ratios of the holders never enter the
result and the pair ratio enters only through the averaging.

## 1. Block Diagram

```
   vin --[C1]--+                              vg (buffered, 0.7 V)
               |        +--[CA/CB +R]--+         |
   vrefp, vcm -+--------+              +--mid--[C4/C5 holders]--+
               |   G    +--[CC/CD -R]--+                        |
               +--[Cos]--(-)\                                   |
                   vbcm --(+) >------------ out ----------------+--(+)\ preamp, preamp
                        op-amp                          vcm ----(-) /  StrongARM, SR --> d
   clk, pd, start --> sequencer <-----------------------------------------------------+
                         | controls --> drivers --> switches       bias --> every block
                         +--> dout[10:0], code[9:0], done   (logic supply behind a header)
```

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | Beta multiplier with start-up and power-down, vg buffer, vbcm |
| opamp | cells/opamp.spice | PMOS-input folded cascode, Miller-compensated second stage |
| preamp | cells/preamp.spice | Auto-zeroed preamplifier, used twice |
| latch | cells/latch.spice | StrongARM latch with SR latch |
| halver | cells/halver.spice | CA, CB, CC, CD and their switches |
| holders | cells/holders.spice | C1, C4, C5, Cos, Cls and their switches |
| drivers | cells/drivers.spice | Logic supply header, isolation and gate drivers |
| bootstrap | cells/bootstrap.spice | Bootstrapped NMOS switch and boosted share-gate level |
| adc_core | cells/adc.spice | Top level of the analog core |
| sequencer | rtl/*.sv | Switch sequence, code averaging, reset, clock stop and clock gate |

The switch sequence is given in doc/sequence.md, the design failures met so
far in doc/design_notes.md and the review findings in doc/design_review.rst.
cells/drivers.spice is written by scripts/make_drivers.py, and the controls
of the step bench (benches/step/step_controls.inc) by
benches/step/write_controls.py from the sequencer's own trace.

## 2. Layout

The op-amp and the halver are drawn by one KLayout script each, which
`make build` runs into build/gds. Both are clean in the kit's DRC deck and
match their schematics in signoff's LVS, and layout/rules.py counts no LU.b
or wide-metal spacing violation on either. The converter's benches simulate
both extractions in place of the schematics. The table gives the areas of
the CI run named in section 3.

| Cell | Script | Picture | Area (um2) |
|---|---|---|---|
| opamp | layout/opamp.py | doc/opamp_layout.png | 6158 |
| halver | layout/halver.py | doc/halver_layout.png | 15614 |

The op-amp's input pair, sinks, cascodes and mirror are interdigitated in
ABBA or common-centroid order with dummies and guard rings. The halver
places the two pairs on the diagonals of a two-by-two array, with dummy
capacitors around it and the four switch banks side by side in one channel
between the rows, so every top plate has the same switches and route.

## 3. Results

The converter converts at tt within 2 LSB of the ideal codes on the seven
inputs, and the model with the step bench's terms agrees with it within
1 LSB. The code of 1/3 is within 1 LSB at tt and ff_hot, and the model's DNL
with the worst of 30 sampled pair ratios is 0.38 LSB at tt and 0.72 LSB at
ff_hot. Power-down current is 0.58 uA at ff_hot now that the clock is
stopped at the pin.

Four results are still outside the specification's limits. At ss_cold the
transmission gates at 0.5 to 0.7 V are too slow, so the read and the pair
loading fail there (doc/design_notes.md sections 21 and 23). With the drawn
op-amp the per-read constant d is +25.5 uV at ff_hot against 20 uV
(section 31). With mismatch, d spreads by 15 uV (section 26). Leakage into
the held read nodes drifts d by more than its 4 uV share (section 29).

The table gives each figure from the CI run of commit d2523d9 on a clean
clone, with the op-amp's extraction and every other cell on its schematic.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Constant per read, d plus halving offset (uV) | 9.5 | 25571 | 25.5 | within 20 | step |
| Same at tt, mean and 3 sigma of 30 mismatch seeds (uV) | 54.4 | | | within 20 | step |
| Drift of d from leakage over the hold times (uV) | 8.7 | 41.2 | 68.9 | at most 4 | hold_leakage |
| Pair asymmetry | -1.3e-4 | -3.3e-2 | -7.5e-5 | within 3e-4 | halving |
| Largest code error of the seven inputs (LSB) | 2 | | | at most 3 | convert_seven |
| Code error of 1/3 (LSB) | 1 | 61 | 1 | at most 3 | convert_third |
| Model against transistors, seven inputs (LSB) | 1 | | | at most 1 | convert_seven |
| Model against transistors, 1/3 (LSB) | 0 | 109 | 0 | at most 1 | convert_third |
| Wake error (LSB) | 0 | 2 | 0 | at most 2 | wake |
| DNL, model with sampled pair ratios (LSB) | 0.38 | 474 | 0.72 | at most 0.9 | model_dnl |
| Op-amp gain (dB) | | | 89.6 | at least 80 | opamp_ac (lowest) |
| Read-loop phase margin (deg) | | | 70.6 | at least 60 | opamp_loop (lowest) |
| Active power (mW) | 0.39 | | | at most 1.0 | power |
| Power-down current (uA) | | | 0.58 | at most 2 | pd_current |
| LU.b and wide-metal spacing violations | 0, 0 | | | 0 | layout_rules |

The run took 78 minutes on eight cores, against an aim of 30. The step
bench takes 4 to 8 minutes of one core and runs 40 times (three corners,
30 mismatch seeds and once inside each of the seven model benches), and each two-pass
conversion takes 22 to 29 minutes of one core with the machine loaded, 17
of them in all. A coarser time step would have saved a third of a
conversion but moved its residues by 25 to 33 uV and changed a code
(section 24). The run ended SIGNOFF OPEN for adc and halver and SIGNOFF
PASS for opamp. Its report (build/signoff/adc/report.json) holds every
figure, and signoff/pending lists every row that is not met or not built,
with its reason. The rows left out of the table (bias start-up, comparator
offset, preamplifier and vg phase margins, sequencer bench, reset, route
and slack) are met at every corner where they apply.

## 4. Use

Two commands do all the set-up and the runs on a fresh machine.

| Command | Does |
|---|---|
| `make` | Builds the sequencer and runs the seven-input conversion at tt |
| `make test` | Runs everything that CI runs: pytest, then `signoff run` on each configuration in signoff/ |

`bash .ci/run` installs the packages that these need (Debian and PyPI) and
calls `make test`.

## 5. Sign-off

The project needs the `signoff` command, which judges every row of
signoff/adc.limits.toml, the specification's limits, on the benches of
signoff/adc.toml. Only a last line of SIGNOFF PASS is signed off. Until then
every row that is not met or not built stands in signoff/pending with its
reason, and a run ends SIGNOFF OPEN.
