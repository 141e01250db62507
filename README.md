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
   vin --[C1]--+                              vg = (vrefp + vcm)/2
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
| bias | cells/bias.spice | Beta multiplier with start-up and power-down, vg buffer held at the references' midpoint, vbcm |
| opamp | cells/opamp.spice | PMOS-input folded cascode, Miller-compensated second stage |
| preamp | cells/preamp.spice | Auto-zeroed preamplifier, used twice |
| preamp_timing | cells/preamp_timing.spice | Release timing of both preamplifier stages |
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
benches/step/write_controls.py from the sequencer's own trace. The step
bench and the conversions drive the gate drivers' logic inputs with 150 ps
edges, as the sequencer's standard cells do.

The converter takes vcm = 0.5 V and vrefp = 0.9 V, so Vr = 0.4 V and one
LSB is 0.39 mV.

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
| halver | layout/halver.py | doc/halver_layout.png | 16256 |

The op-amp's input pair, sinks, cascodes and mirror are interdigitated in
ABBA or common-centroid order with dummies and guard rings. The halver
places the two pairs on the diagonals of a two-by-two array, with dummy
capacitors around it and the four switch banks side by side in one channel
between the rows, so every top plate has the same switches and route.

## 3. Results

The figures of this section come from the CI run of commit a156cd6 on a
clean clone, with the extractions of the op-amp and the halver and every
other cell on its schematic. The step bench, the model's benches and the
conversions drive the gate drivers with 150 ps edges. 1/3 is converted twice
back to back from 1 us after release, and every row of 1/3 takes both
conversions. The converter converts at tt within 2 LSB of the ideal codes on
the seven inputs, and the model with the step bench's terms agrees with it
within 1 LSB. The code of 1/3 is within 2 LSB at tt and 0 LSB at ff_hot. The
step bench gives a per-read constant of +9.3 uV at tt and -14.6 uV at
ff_hot, and the model's DNL with the worst of 30 sampled pair ratios is 0.83
LSB at tt and 0.31 LSB at ff_hot. Power-down current is 0.63 uA at ff_hot,
and the comparator's threshold offset after auto-zero stays within 0.2 mV at
every corner with mismatch. vg is held at the midpoint of vrefp and vcm by a
replica of its followers in the bias cell (doc/design_notes.md section
46).

Six results are still outside their limits. At ss_cold the transmission
gates at 0.5 to 0.7 V are too slow, so the read and the pair loading fail
there (doc/design_notes.md sections 21 and 23). The wake row fails at
ss_cold for the same cause. The wake bench compares the conversion of 1/3
begun 1 us after release with the one that follows it, and at ss_cold these
give 356 and 350. The read loop's phase margin is below 60 degrees at
ss_cold and at low supply and cold. Outside CI, make read_loop breaks the
loop inside the converter's own network, with the extracted op-amp and
halver and the other cells on their schematics, at 18 points of out and mid.
Its signoff sim runs give 60.5 degrees at tt with mid at vg and out at 0.65
V, 63.3 degrees or more at the 12 of 18 points that found an operating point
at ff_hot, 22.3 degrees at ss_cold and 40.8 degrees at tt, 1.08 V and -20 C
(doc/design_notes.md sections 44 and 45). The figures other than tt's come
from the circuit before vg followed the references' midpoint. The margin is
lowest with mid near vg, where the read path's transmission gates conduct
least, and only bootstrapped gates on mid and G can lift it at the slow
corners. The specification's op-amp row is judged on opamp_loop, which
closes the loop through a stand-in network without the read path's gates and
strays and passes, so its figures are not quoted. The per-read constant
fitted to the conversions' own residues is +41.2 uV for adds at tt, against
20 uV, because the two pairs' halved references carry offsets of opposite
sign that the step bench's single figure averages (section 39). Outside CI,
make step_mismatch runs the step bench at tt with 30 mismatch seeds. In the
CI run of 2363058, before the holders' bottom-plate gates were widened, one
of them stopped on a time step too small, so the mismatch row has no figure,
and the other 29 gave 48 uV. Leakage into the held read nodes drifts d by
more than its 4 uV share (sections 29 and 34). At ss_cold ngspice finds no
operating point of the leakage bench's network. In the CI run its 10 us
transient fall-back left vg still settling and gave 860.8 uV, and with a 100
us fall-back, now in the bench, the CI run of d3c7379 gives 4.3 uV. Outside
CI, make crossing_conversions converts 1/3 at tt, 1.08 V and -20 C, at ff,
1.08 V and 85 C, and at ff and -20 C at 1.08 and 1.32 V. Its signoff sim
runs on this circuit give codes of 1/3 1, 1, 4 and 3 LSB off, against 3, and
wake errors of 0 and 1 LSB. The one miss, at ff, 1.08 V and -20 C, follows
the per-read constant of +37.2 uV there (doc/design_notes.md sections 41 and
46). vg follows the midpoint of vrefp and vcm within 0.34 mV at tt, ss and
ff at both supply ends and both temperature ends (vg_loop, signoff sim).

The table gives each figure of those runs with its limit and bench.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Constant per read, d plus halving offset (uV) | +9.3 | 286.1 | -14.6 | within 20 | step |
| Same at tt, mean and 3 sigma of 30 mismatch seeds (uV) | no figure, one seed stopped (2363058) | | | within 20 | step, make step_mismatch |
| Constant per read fitted to both conversions of 1/3, larger of adds and subtracts (uV) | +41.2 | +120.8 | +7.6 | within 20 | convert_third |
| Drift of d from leakage over the hold times (uV) | 7.5 | 4.3, see above | 69.9 | at most 4 | hold_leakage |
| Pair asymmetry | +2.2e-05 | -9.4e-02 | +2.6e-04 | within 3e-4 | halving |
| Share of a halving left after 45 ns | 1.3e-05 | 1.1e-04 | 5.1e-06 | at most 1e-4 | halving |
| Largest code error of the seven inputs (LSB) | 2 |  |  | at most 3 | convert_seven |
| Code error of 1/3 (LSB) | 2 | 15 | 0 | at most 3 | convert_third |
| Model against transistors, seven inputs (LSB) | 1 |  |  | at most 1 | convert_seven |
| Model against transistors, 1/3 (LSB) | 1 | 27 | 0 | at most 1 | convert_third |
| Wake error (LSB) | 1 | 6 | 0 | at most 2 | wake |
| DNL, model with sampled pair ratios (LSB) | 0.83 | 50.4 | 0.31 | at most 0.9 | model_dnl |
| Op-amp gain (dB) | 102.0 | 103.7 | 89.6 | at least 80 | opamp_ac |
| Read-loop phase margin (deg) | 60.5 | 22.3, earlier vg | 63.3 on 12 of 18 points, earlier vg | at least 60 | make read_loop, outside CI |
| Comparator offset, abs(mean) + 3 sigma of 30 mismatch seeds (mV) | 0.076 | 0.093 | 0.161 | at most 0.2 | comp_offset |
| Active power (mW) | 0.42 |  |  | at most 1.0 | power |
| Power-down current (uA) |  |  | 0.63 | at most 2 | pd_current |
| LU.b and wide-metal spacing violations | 0, 0 | | | 0 | layout_rules |

That CI run took 66 minutes on eight cores, against an aim of 30 minutes and
a limit of 120. Its sign-off of the converter's rows took 51 minutes and the
planted faults 14. The model benches at one corner share one run of the step
bench, and one run at each corner converts 1/3 for convert_seven,
convert_third, wake and power. signoff's own step bench shares the model's
run, and model_dnl runs its halving samples beside the step bench
(doc/design_notes.md section 42). model/spice.py keeps these runs in
build/shared_runs under a digest of the deck and of every file that it
names, and make signoff gives signoff half again as many jobs as cores
because a bench that waits on a shared run holds a job. The step bench's 30
mismatch seeds and the read loop run outside CI (section 43). In that run
the step bench took 15 to 17 minutes of one core at each corner and the two
conversions of 1/3 47 to 49 minutes. A coarser time step would have saved a
third of a conversion but moved its residues by 25 to 33 uV and changed a
code (section 24). The run ended SIGNOFF OPEN for adc and halver and SIGNOFF
PASS for opamp. The planted layout fault, CB drawn 0.2 um short, moves the
pair asymmetry to -2.9e-3 at tt in a signoff sim run of a patched copy, but
signoff judges the whole row, which already fails at ss_cold, so CI cannot
catch it yet. The run's report (build/signoff/adc/report.json) holds every
figure, and signoff/pending lists every row that is not met or not built,
with its reason. The rows left out of the table (bias start-up, preamplifier
and vg phase margins, sequencer bench, reset, route and slack) are met at
every corner where they apply.

## 4. Use

Two commands do all the set-up and the runs on a fresh machine.

| Command | Does |
|---|---|
| `make` | Builds the sequencer and runs the seven-input conversion at tt |
| `make test` | Runs everything that CI runs: pytest, then `signoff run` on each configuration in signoff/ |

`bash .ci/run` installs the packages that these need (Debian and PyPI) and
calls `make test`.

Four longer runs stand outside CI, and their results are given in section 3
and in signoff/pending.

| Command | Does | Time |
|---|---|---|
| `make step_mismatch` | Step bench at tt with 30 mismatch seeds | about an hour of eight cores |
| `make read_loop` | Read loop broken inside the converter at tt, ss_cold and ff_hot | over a quarter of an hour of nine cores |
| `make crossings` | Each block's shortest bench and the read loop at six corner crossings | several hours of one core |
| `make crossing_conversions` | Wake and 1/3 at four crossings | about an hour of eight cores |

## 5. Sign-off

The project needs the `signoff` command, which judges every row of
signoff/adc.limits.toml, the specification's limits, on the benches of
signoff/adc.toml. Only a last line of SIGNOFF PASS is signed off. Until then
every row that is not met or not built stands in signoff/pending with its
reason, and a run ends SIGNOFF OPEN.
