# Design Notes

Each note records a design failure met while building the converter, its
cause and the fix. Figures name the bench and the netlist that made them.

## 1. Pair references differed by 3.5% at vg = 0.25 V

The halving bench (benches/halving.sp, schematic, tt) loaded both pairs with
0.4 V, halved them at the references and moved their bottom plates to vg.
With vg at 0.25 V the positive pair ended at +202.1 mV and the negative pair
at -195.1 mV, a difference of 3.5%. The cause is the stray on the floating
top plates, about 16 fF of switch junctions and wiring on 2 pF. The positive
pair's bottom plates move by -0.25 V and the negative pair's by -0.65 V, so
the strays take unequal shares of the stored charge. In the model this
difference acts as a per-step offset and moves every code by several LSB.

The fix sets vg to 0.7 V, the midpoint of vcm and vrefp, so both moves are
0.2 V and of opposite sign and the stray error becomes a common gain error.
Every top-plate transmission gate now has equal NMOS and PMOS widths, which
keeps the junction stray nearly flat between 0.5 and 0.9 V. The same bench
then gives +198.67 mV and -198.75 mV at tt (0.04%) and 0.07% at ff_hot. The
price is that G, vg and mid now sit at mid-supply, where a transmission gate
is nearly off at ss_cold, so the switches there need bootstrapping before
the slow corner can pass.

## 2. A four-cycle bit left no time to settle

The plan's four-cycle bit gave, once break-before-make edges were placed on
the half cycles, 100 ns between the start of a read and the strobe and 50 ns
for the op-amp's auto-zero loop. A bit now takes five cycles. The read has
200 ns before the strobe, the auto-zero loop 150 ns and the halving 100 ns.
A conversion takes 110 cycles (11 us), within the specification's 160.

## 3. Halving did not settle in 90 ns through 1 um switches

With 1 um transmission gates on the share and bottom-plate switches the
second halving was still 0.25% short after 90 ns (benches/halving.sp, tt),
because the charge of a halving flows through the share switch and both
bottom-plate switches in series. The share and vgbottom gates are now 2 um
on each side, and the same bench gives 2.4e-5 at tt.

## 4. The first auto-zero settled to a wrong output level

The first top-level conversion (model/transient.py, tt, schematic) started
with the op-amp output near 1.0 V at the end of setup instead of vcm. In idle
nothing defines the charge on inn, which floated to 0.09 V, and the auto-zero
loop through Cls and Cos is closed only through capacitors, so it settles to
a level that this charge sets. The fix is the zero_inn control. Together with
shift_charge it holds inn at vbcm while idle, which is the charge that inn
carries in steady operation.

## 5. Each read step was 2 to 3% too large

In the same run every step came out 2 to 3% larger than the reference that it
read. The stray of mid (33 fF with its eight switches and wiring) and of the
holder's top plate (6 fF) sat at vg before the read and moved to vg + R with
it, and the holder supplied their charge. This is a gain error of the whole
converter, about 20 LSB at 0.95 of full scale.

The fix reads S(k), the capacitor that the next halving resets, and connects
its top plate to mid half a cycle before its bottom plate leaves vg. The
capacitor then charges mid itself and its step shrinks by the stray share of
mid, while the holder's top plate enlarges the step by its own share. Each
holder's top plate now carries dummy junctions and a small MIM, so that its
stray equals that of mid. A stray bench measured 32.0 fF on each holder's top
plate and 32.1 fF on mid at tt, and 32.6 and 31.8 fF at ff_hot. A bit takes
six cycles so that the read keeps 200 ns after the extra half cycle.

## 6. C1 sampled while vg was kicked

C1 sampled 7 mV high in the first conversions. When the auto-zero loop closes
at u0b, the op-amp output swings from its idle level and kicks G, and through
the G switch, vg, by 40 mV for about 150 ns. C1's top plate on vg opened in
that window. C1 now tracks vin while idle and takes its sample in the start
cycle, before u0b.

## 7. Halvings of 50 ns did not settle

In the six-cycle bit the share switch gets 50 ns. The conversion waveforms
showed the two capacitors of a pair 1.5% apart after a halving, because the
bottom plates, pulled 60 mV off vg by the charge moving between the pairs'
top plates, had not returned through 2 um switches. The vgbottom switches are
now 8 um, the share switches 4 um and the switches used at the references 2
to 4 um. The halving bench then leaves 1.5e-5 of the step at 45 ns (tt).

## 8. The load switches charged the pairs unequally

Wider load switches raised the pair asymmetry from 0.03% to 0.10% at tt
(benches/halving.sp). The positive pair's top plates leave vrefp at 0.9 V and
the negative pair's leave vcm at 0.5 V, so the two switches leave different
channel charge behind. Half-width dummies driven in antiphase on every top
plate bring the asymmetry to 0.003% at tt and -0.006% at ff_hot.

## 9. Switch charge on the floating nodes of the read

After the changes above the late residues of a pass each grew by about
1.5 mV (model/transient.py, tt), a per-step constant. The bottom plate of the
read capacitor floats for half a cycle between leaving vg and reaching G, and
the charge that the 8 um vgbottom gate leaves on it joins G for the read. The
gates that close onto mid and G during the read draw their channel charge
from the same floating nodes. Every such gate now has dummies driven in
antiphase on its floating side, half width where one end is driven and full
width where both ends join the floating node.

## 10. Blocks

The op-amp, bias, vg buffer and comparator met these failures while they were
designed on their own benches.

- The kit NMOS reaches a gm/gds of only 25 to 35, so a plain folded cascode
  gave 75 dB at tt and 62 dB at ff_hot. A one-transistor booster on the
  output-side cascode gives 100 dB and 88 dB (benches/opamp_ac.sp).
- The second stage's load mirrored from pbias kicked pbias and, through the
  vbcm replica, left a 0.5 mV tail for 1 us. The load now mirrors a local
  diode.
- At ss_cold the auto-zero switch on out measures 45 kOhm, which put a pole
  at 2.7 MHz and a phase margin of 55 deg. The switch is now 2 um NMOS and
  4 um PMOS, and benches/opamp_zero_loop.sp gives 75.7 deg.
- A single sg13_lv_pmos finger wider than about 10 um carries far less than
  its current in the model. The vg buffer's fingers are 5 um.
- A PMOS input pair has no headroom for vg at 0.7 V at ss_cold. The buffer is
  now a pair of source followers at L = 0.25 um, whose gate-source voltages
  cancel, and vg stays within 0.692 to 0.705 V over the corners
  (benches/vg_loop.sp).
- A filter on the vg reference either held each kick for too long or slowed
  the wake. A 10 MOhm filter with a timed bypass after release brings the vg
  noise estimate from .noise to 76 uV rms at tt (benches/vg_noise.sp).
- In the preamplifier the auto-zero switches' charge was stored unequally on
  the two outputs and shifted the threshold by 1.4 mV. Each stage is now
  clamped to its own tail, a mirror copy of the plate switches sits on inp,
  and the plates move to their inputs only after the clamps release.
- The StrongARM latch alone had a 3.4 mV offset sigma. A starved tail and
  40/1 um input devices bring it to 0.78 mV, which the preamplifiers divide
  by their gain.

## 11. vbcm recovered too slowly from each read

With the read settled on its own bench, the top-level conversion still showed
G 1.6 mV away from vg at the strobe (tt). Each read couples about 50 fC into
vbcm through the op-amp's input pair, and the 6 uA follower on 5 pF took
about 90 ns to clear it. The follower now runs at 30 uA on 10 pF, and G is
within 0.1 mV of vg at the strobe of the first read.

## 12. A per-step constant of about 2 mV remains

After the fixes above every read step of the top-level conversion is still
about 1.9 mV more positive than the reference it reads, for additions and
subtractions alike (first six bits of pass A, tt, schematic). It moves the
code of 1/3 by about 40 LSB. The node voltages of bit 2 of that run split
the 2.5 mV of that step into three parts.

- The holder lost 0.4 mV when its top plate left vg, from the park gate's
  charge that its dummies do not fully take back.
- The read capacitor gained 0.9 mV between c1a and the strobe. Its bottom
  plate fell 13 mV when the 8 um vgbottom gate opened and floated that way
  for half a cycle before it reached G.
- The holder lost 1.1 mV more than its top-plate stray accounts for when the
  top plate joined mid.

A second run without the full-width dummies on the read, mid and holder read
gates moved each step by less than 0.15 mV, so those dummies are not the
cause of the third part. None of the three is fixed yet. The next step is a
bottom plate that goes from vg to G without floating, with a narrow last
switch, and a bench that reads a zero residue ten times (R3 of the design
review), which isolates the per-step term.

## 13. The step bench

The read network is measured on its own in benches/step.sp. It holds the
bias, op-amp, halver, holders and drivers cells, and its controls are
piecewise-linear sources that benches/step/write_controls.py writes from the
sequencer's own control trace in Icarus, with the comparator's decisions
forced. Both passes convert vcm + Vr/2, so bit 1 reads a zero residue. Pass A
then alternates subtract and add from -R(2) and pass B add and subtract from
+R(2), so every R from 100 mV down to 0.4 mV is read in both directions with
residues of about -60 mV and +70 mV. The post step (model/step.py) fits

    Vt(k+1) = gain_res Vt(k) + gain_pos R+ + gain_neg R- + d

to the 18 later reads, with every R taken from the plates of the read
capacitor just before its read, and fits the halved references as
R(k) = ref_gain Vr/2^k + c (1 - 2^(1-k)). c is the level that the halvings
in the bits leave on a pair at zero R. It has the same sign on both pairs,
so every read carries it like d, and the row step_constant holds
step_uv = d + g c to 20 uV. The bench runs 14.3 us in about 160 to 190 s of
one core, three times the aim of one minute. Nearly all of that time goes to
loading the device matrix of its 470 transistors, 255 of them in the gate
drivers.

The first run of the bench on the network of section 12 gave step_uv =
+1847 uV at tt, gain_pos 0.9994, gain_neg 1.0072, gain_res 0.9948 and a fit
residue of 254 uV rms, which said that the linear form did not describe the
read yet. The attempts below were each measured on the step bench at tt
(scratch runs of the same deck) before the next change.

The same deck at tt, on the network of section 20 with zero_g and mid_reset
still held in power-down, gave step_uv = +14.9 uV (d = +19.0 uV, c =
-4.0 uV) at reltol 1e-4 and +14.1 uV (d = +18.0 uV, c = -3.9 uV) at reltol
1e-5 with chgtol 1e-18, with the gains equal to 1e-5.
d moved by 0.9 uV, so it is the circuit's and not the integrator's. The
tighter run took 1140 s of one core against 190 s.

## 14. Attempt 1: the read capacitor's bottom plate floated

Cause. The 8 um vgbottom gate opened at c1a and left the read capacitor's
bottom plate floating for half a cycle before read closed it onto G. The
plate dropped 13.3 mV, and the 1.7 fC that the gate left on it joined G in
the read. The gate driver makes enable_b rise one inverter delay before
enable falls, so every NMOS dummy turns on while its switch still conducts,
takes its charge from the driven side, and leaves the switch's own charge on
the floating plate.
Fix. The read switch closes at c0b, with mid R, while vgbottom still holds
the bottom plate and zero_g still holds G. vgbottom opens at c1a and its
charge drains to vg through zero_g, which opens last at c1b. The fit then
gave d = -46 uV and a first-read offset of -0.20 mV instead of +2.10 mV, but
gain_res was 0.9950, the gains 0.9994 and 1.0074, and the fit residue 267 uV
rms. The late reads of pass A were +160 uV off and those of pass B -260 uV,
so most of the error followed the residue.

## 15. Attempt 2: parked holders did not settle on vg

Cause. A holder's top plate comes to the park from its last read level,
about 110 mV from vg, and the 1 um park gate settled it with a time constant
of about 25 ns at tt. When the gate opened at c3a the plate was still 150 uV
short of vg, a share of a step that follows the residue.
Fix. The park gate is 4 um and opens at the strobe (c3b) instead of c3a,
half a cycle before the holder's bottom plate. The top plate then reached
vg within 1 uV. gain_res became 0.9987 and the fit residue 6.8 uV rms, so the
linear form now held, but d rose to +260 uV from the wide gate's charge.
Starting the park at c2a, after zero_g had frozen G, changed gain_res by
less than 1e-4 and left a fit residue of 28 uV, so the park kept c1b.

## 16. Attempt 3: the auto-zero kicked vg in proportion to the residue

Cause. A run with vg from an ideal source gave gain_res 1.0014 against
0.9987 with the buffer. At c4b, zero_loop and zero_inn join Cls to out and
inn while out still sits at the residue. The jump couples into inn, through
Cos into G, which zero_g held on vg, and kicked vg by up to 3.4 mV. vg was
still 30 to 60 uV off when zero_inn opened at c0a, by an amount that followed
the residue.
Fix. G floats for the first half cycle of the auto-zero. zero_g and the wide
G switch (moved from zero_loop to mid_reset) close at c5a, when out has
returned. vg then differs by 2 uV between the park and the end of the next
auto-zero, whatever the residue, and gain_res became 1.0003 with a fit
residue of 3.6 uV rms. d was still +270 uV.

## 17. Attempt 4: NMOS halves at vg left their charge

Cause. The skew of section 14 leaves the channel and overlap charge of every
NMOS half of a gate on its floating side. At 0.7 V an NMOS conducts little
anyway.
Fix. Every switch on vg (park, vgbottom, zero_g, mid_reset, the wide G switch
and sample_top) is a PMOS alone with a PMOS dummy, whose order the driver
gets right. zero_g and mid_reset gained dummies of 0.15 um. zero_inn, an NMOS
at 0.35 V, has a driver of its own (gate_driver_nmos) in which enable_b
follows enable, so its dummy turns on only after it has opened. d went from
+270 uV to -82 uV with PMOS alone, to +16.5 uV with the two dummies and to
+9.0 uV with the reordered zero_inn driver, with gain_res 1.00006 and a fit
residue of 3.7 uV rms. With sample_top also PMOS, the first-read offset came
to -0.77 mV.

## 18. Attempt 5: the halvings left 13 uV on both pairs

Cause. The references of both pairs were about 12 uV low in signed terms at
small R, so |R+| was short and |R-| long, and every read carried it like d.
The NMOS halves of the short and share gates leave their charge on the top
plates when they open, for the reason of section 14. The fit of section 13
gave c = -12.9 uV, d = -12.6 uV and step_uv = -25.7 uV.
Fix. The short and share gates are PMOS alone with PMOS dummies. c became
-4.3 uV and step_uv +1.6 uV, and the gains of adds and subtracts came to
within 0.02% of each other instead of 0.06%.

## 19. Halved references 1.6 to 2.4% short

Cause. A loaded pair capacitor's top plate floats while its bottom plate
moves 0.2 V from the references to vg, and the junctions and wiring on it
(about 32 fF once the shorts and shares are PMOS alone) take their share of
R. ref_gain was 0.9761 with transmission gates and 0.9839 with PMOS shorts
and shares.
Fix. Each holder's top plate carries a replica of the pair top plate's
junctions, so the read gain rises by the share that the references lose,
with the same junctions at every corner. With the replica and a 3.3 um MIM
dummy, gain_pos and gain_neg are 1.0180 and 1.0177 at tt against ref_gain
0.9839, so the product is within 0.16% of one.

## 20. The top level had no operating point

Cause. After the changes above, ngspice found no operating point of the
whole converter at tt: gmin and source stepping failed, the transient
fallback failed too, and every node came out as nan. In power-down every
pair plate, G, mid and C1 floated behind open switches, and a change of the
device order alone decided whether Newton converged.
Fix. Most network switches that are closed while idle (vgbottom, the
shorts, shift_charge, sample_top and sample_bottom) stay closed in
power-down through gate_driver_hold, so those plates sit on vg, which is at
vss then, as they do while idle. comp_zero was in that set at first, but it
tied the powered-down preamplifiers to vcm, and pd_current read 39 uA at
ff_hot. zero_g and mid_reset were in it too, but their dummies cancel only
with the edges of the plain driver. Through gate_driver_hold the step bench
gave +14.9 uV at tt and +53 uV at ff_hot (CI run of that revision), and with
the plain driver again +1.6 uV and +16.8 uV (scratch runs of the step deck).
The DC iteration limits are raised (itl1 = 1000, itl6 = 500, srcsteps =
100). With the shorts and vgbottom held, 400 ns scratch runs of the
convert_third deck found a true operating point by dynamic gmin stepping at
tt and ff_hot but not at ss_cold. In convert_seven at tt, three of the seven
inputs found one and four did not, so the operating point still depends on
the order of the devices. Where it fails, a conversion bench starts from a
power-up in power-down (every node at 0 V with pd high, ngspice's uic) and
prints that it did. In the CI run after zero_g and mid_reset went back to
the plain driver, every conversion at tt and ff_hot found an operating
point, and those at ss_cold did not.

## 21. PMOS switches at vg are too weak at ss_cold

At ss_cold (1.08 V, -20 C) a PMOS with its source at vg = 0.71 V has about
0.2 V of overdrive. The step bench there gave step_uv = -382 uV with a fit
residue of 1.2 mV rms, so the read does not follow the linear form at all.
The auto-zero did not settle: inn froze 0.58 mV away from the level to which
the read returns it, because G reconnects to vg at c5a through the wide PMOS
and Cos is then on a virtual ground. Making the wide G switch 16 um changed
step_uv to -481 uV. Doubling every PMOS switch on vg, the shorts and the
shares gave -314 uV with a fit residue of 877 uV.

cells/bootstrap.spice now holds the bootstrapped NMOS switch and the boosted
share-gate level of the plan (benches/switch_resistance.sp: 0.91, 1.28 and
0.82 kOhm for 1 um at 0.7 V at tt, ss_cold and ff_hot, against 7.3, 13.1
and 2.6 kOhm for a 1 um gate). They are not yet in the network. A scratch
run of the 1 um switch left 1.31 fC on a floating 2 pF plate at 0.7 V at tt
(657 uV), 100 aC more at 0.8 V than at 0.6 V, and drew 8 to 11 fC from its
driven node at turn-on. It therefore suits the switches whose charge drains
through another before the island forms (vgbottom, the wide G switch), but
on the park, mid_reset or zero_g, the last switch on an island, its charge
would put several hundred uV into d unless a matched bootstrapped dummy
takes it back. That is the next step for ss_cold.

## 22. The model's ramp lost an end code to the offset

With the step bench's terms at tt the model's ramp showed one missing code
and a DNL of 1.0 LSB. The missing code was 1022. The first-read offset and
the 0.2 mV threshold offset of the DNL row shift the whole transfer curve,
and the ramp ended at the input range, so the last code fell off the ramp
although the curve had no gap there. The ramp now runs 8 codes past both
ends of the input range, as a code-density test on a converter does, and
the same terms give 0.36 LSB with no missing code. An offset larger than
8 codes still loses end codes, and a test keeps that case.

## 23. Two causes of the failure at ss_cold

Scratch runs of the step and halving decks of the last CI run, edited by
hand, located two separate causes. None of the edits below is in the
network, because each fixed ss_cold only by moving tt and ff_hot.

The first cause is the read loop. At ss_cold a 1 um transmission gate at
0.7 V is about 13 kOhm, and a read passes four of them in series (the read
capacitor's bottom to G and top to mid, the holder's top to mid and its
bottom to out). With about 1 pF in series this is a pole near 3 MHz, below
the 14 MHz crossover, so the output first moved 80 mV the wrong way and
rang for about 100 ns while G dipped 28 mV. Widening those gates and their
dummies four times gave step_uv = -424 uV with a residue gain of 0.9950
and a fit residue of 311 uV. Eight times gave -207 uV, a residue gain of
0.99999 and a fit residue of 44 uV, but the references then read 9% short.

The second cause is the setup at vcm. Every gate at 0.5 V is weak at
ss_cold (NMOS at 0.58 V gate-source, PMOS at 0.5 V). At the end of the
150 ns load the negative source's top plate was still 26 mV above vcm,
and the positive partner's top plate, which only its PMOS short can pull to
its bottom plate, stayed 3 to 5 mV above it. The halving bench gave a pair
asymmetry of -3.3% there.

- Loads and reference-bottom gates three times wider: the loads finish,
  but the PMOS short still leaves the positive partner 3 mV high (halving
  bench: -1.1% and then -0.75% with both widened; tt -1.24e-4).
- A 1 um NMOS short on each pair plate, on only while short and refbottom
  are both on (setup), together with the read gates eight times wider: the
  partner still ended 1.8 mV high at ss_cold (step_uv -208 uV, fit residue
  74 uV), and the wider gates moved step_uv to -52 uV at tt and -111 uV at
  ff_hot.
- A 6 um transmission gate from each top plate to the level of its reset
  (vcm for CA and CB, vrefp for CC and CD), gated the same way: the pair
  asymmetry became +4.6e-4 at ss_cold, +6.9e-4 at tt and +7.8e-4 at
  ff_hot. Its dummies set the result: at tt, dummy widths from 0.3 to 0.7
  of the gate moved the asymmetry from -7.2e-3 to +8.6e-3, with the best,
  +1.35e-4, at 0.7 for both. A charge that depends on a dummy's width at
  that rate will not hold over corners.

Wider gates therefore settle but inject charges that differ between the
pairs. The remaining route is the one of the architecture, bootstrapped
NMOS switches at vcm, at the reference bottoms, on vgbottom and on the park,
with boosted fixed levels on the shares and matched boosted dummies where a
plate is left floating.

## 24. A coarser time step moved the residues

The transient of a full conversion spends most of its time loading the
device matrix at a step held to 1 ns. Scratch reruns of the seven CI decks
at tt with the largest step raised to 4 ns took 537 to 562 s of one core
instead of about 860 s, but every residue moved by 25 to 33 uV and the
pass A code of 2/3 changed from 680 to 681. On the step deck at tt the same
change moved step_uv from +1.6 to +6.0 uV (4 ns) and +9.1 uV (10 ns). The
1 ns step stays. The seven inputs now run in one round of seven ngspice
runs instead of two rounds of four.

## 25. The drawn op-amp

layout/opamp.py draws the op-amp from the kit's PCells, with the input
pair, sinks, cascodes and PMOS mirror in ABBA or common-centroid order, a
dummy at each end of every matched row, and guard rings. Three faults were
met on the way.

- LVS drops a dummy only when its gate, drain and source are one net, so
  dummies with their gates on a rail counted as extra devices. Each dummy's
  gate now sits on the net of the two columns beside it, which holds it off.
- Via pads of 0.4 um on 0.3 um tracks left notches under 0.21 um between
  neighbouring pads (M2.b, M3.b), and the PMOS PCells' own pSD at 0.6 um
  gaps left 0.24 um slots (pSD.b). The wires are now as wide as their pads
  at a 0.65 um pitch, and one pSD covers each PMOS row.
- The extraction takes 7.5 to 9.3 degrees of the read loop's phase margin
  from the schematic without wire loads (opamp_loop: 79.8, 79.3 and 70.6
  degrees at tt, ss_cold and ff_hot). Removing groups of extracted
  capacitors at tt put 1.6 degrees in the device junctions, 2.7 in the
  foldl and foldr wiring, 1.9 in mirror, topl and topr, 1.0 in boost and
  0.8 in out1. Every corner still has more than 60 degrees on that bench,
  which closes the loop through a stand-in network (section 40).

The planted fault that shrinks the Miller capacitor now changes the drawn
capacitor as well, since the row simulates the extraction. A patched copy
gave 48.8 degrees at tt (signoff sim of opamp_loop).

## 26. The per-read constant spreads with mismatch

The step deck of the last CI run at tt, rerun outside signoff with the
kit's mismatch sections and seeds 1 to 4, gave step_uv of -16.6, +14.5,
-8.9 and +11.4 uV against +1.6 uV without mismatch, so d spreads by about
14 uV and its mean and 3 sigma are far above 20 uV. With only the MOS
mismatch on, the same seeds gave -7.1, +3.5, -12.1 and +5.6 uV, and with
only the capacitors and resistors +0.2, +1.3, +2.4 and +2.4 uV. The
transistors therefore set the spread.

Turning the mismatch off device by device (the kit's mm_ok = 0) at seed 1
left the halver's transistors alone at +8.5 uV, the holders' at +10.4 uV,
the op-amp's and bias's at -3.5 uV and the drivers' at +0.3 uV, so every
block of the read adds a share of several uV. Narrowing the park switches
from 4 to 1 um, whose channel charge is the largest left on a held plate,
did not shrink the spread (-75, -39, -72 and -45 uV at seeds 1 to 4
against -58 uV without mismatch) and put the park's resistance into the
read loop, so that the read no longer settled at tt (residue gain 0.9992).
The park stays at 4 um. The row step_constant_mismatch holds the 30-seed
figure of CI.

## 27. The running clock toggled the release stage in power-down

The release flip-flops and the clock gate were clocked by the free 10 MHz
clock and drew 1.45 uA at ff_hot in power-down, more than the review's
estimate of 0.26 to 0.53 uA. A kit OR gate at the clk pin now holds the
clock high while pd is high, and the release stage is clocked from its
output. Every rising edge is still a clk edge, so the time from pd falling
to release is unchanged, and the step bench's controls came out the same.
The release flip-flops are kit cells, since a behavioural flip-flop resets
only on an edge of pd and, with the clock stopped, never saw one in the
benches. pd_current fell from 2.09 to 0.58 uA at ff_hot (signoff sim).

## 28. The preamplifiers' tails leaked in power-down

In power-down the preamplifiers' input gates float up to their outputs,
which the loads hold at the supply, so only the 1 um long tail device was
off, and each preamplifier drew 90 nA at ff_hot. A 10 um footer on pdb
puts a second off device under the tail and cuts each to 42 nA. The
comparator's decision time moved from 17.87 to 18.28 ns at ff_hot
(comp_speed, signoff sim).

## 29. Leakage into the read islands

benches/hold_leakage.sp holds G, mid, the parked plate and inn at their
read levels and reads each node's leakage from its source. Over the real
hold times this drifts d by 8.7, 41.2 and 68.9 uV at tt, ss_cold and
ff_hot (signoff sim), against the 4 uV of the budget. Gate current of the
PMOS switches and dummies whose channels sit on the islands (about 4 pA
per um at tt), the PMOS junctions of the replicas at ff_hot and the
op-amp's input gates at ss_cold (45 pA into inn) set it. The step bench's
d already contains the same drift: rerun at ff with the temperature at
27 C, d moved by -68.4 uV between 27 and 85 C and the hold bench's drift by
-83.4 uV. The model therefore splits the hold bench's drift out of the step
bench's d instead of adding it. Holding about 3 pA a node needs less PMOS
gate area on the islands and replicas that carry no gate voltage.

## 30. The drawn halver

layout/halver.py draws the four pair capacitors in two rows, A and C above
D and B, so that each pair lies on a diagonal around one centroid, with
dummy capacitors on the outer sides and the four switch banks side by side
in one channel between the rows. Each quarter is the same drawing mirrored
about the centre lines, so every top plate reaches its bank by the same
route on Metal3, and no gate line crosses a top plate. It is DRC clean, LVS
matched and clean on the project's LU.b and wide-metal counts. Three faults
were met on the way (extractions with signoff extract, benches with
signoff sim on scratch configurations that took the halver's layout).

- With the banks on four sides of the array, g and mid ran as rings of
  about 440 um and carried 146 fF each against the 20 fF estimate, and the
  pair asymmetry was +5.6e-4 at ff_hot. With the banks in one channel they
  carry 45 and 40 fF, and the asymmetry is +1.8e-5 at tt and +2.5e-4 at
  ff_hot.
- A top-plate track next to the devices coupled 204 aF more to its own
  load line than to the opposite-phase twin and put about 50 uV into the
  read step. A vss Metal2 shield between the devices and the control tracks
  brought the difference to 0 aF.
- The halving switch's plate strips first sat unshielded above the share
  tracks, and the positive plates saw 437 aF more on share_b than on share,
  a halving offset of -150 uV. A vss shield under the strips and a stub of
  the opposite-phase share line brought it to -9 and +26 aF and -13.5 uV.

Magic also gives one transistor on each plate whose source and drain share
a net that net's whole Metal1 area as its junction. With those junctions
set to zero the step bench moved by about 1 uV, so that artefact does not
set d.

## 31. The drawn op-amp moved d at ff_hot

With the op-amp's extraction in place of its schematic, the step bench
gave step_uv = +9.5 uV at tt (schematic +1.6 uV) and +25.5 uV at ff_hot
(schematic +10.9 uV), both signoff sim. The halving offset stayed at
+14.3 uV at ff_hot and the read step moved from -3.6 to +10.9 uV. The cause
is not yet found.

## 32. Block benches at the corner crossings

benches/crossings.toml includes signoff/adc.toml and adds five corners that
the specification's supply (1.08 to 1.32 V) and temperature (-20 to 85 C)
ranges allow but the three sign-off corners do not reach. `make crossings`
runs each block's shortest bench at each of them, outside CI. The table
gives the signoff sim runs of that target on the tree of commit d2523d9,
with the op-amp extracted and every other cell on its schematic, and the
step bench without its mismatch samples.

| Bench | Figure (limit) | ss, -20 C, 1.08 V, typical passives | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V | ff, 85 C, 1.32 V, wcs passives | ss, -20 C, 1.08 V, bcs passives |
|---|---|---|---|---|---|---|
| opamp_ac | gain_db (at least 80) | 103.1 | 97.3 | 88.2 | 90.0 | 102.4 |
| opamp_zero_loop | pm_deg (at least 60) | 78.4 | 83.8 | 81.8 | 99.4 | 74.7 |
| vg_loop | pm_deg (at least 60) | 80.8 | 82.4 | 83.2 | 83.4 | 80.6 |
| vg_loop | vg_v | 0.718 | 0.731 | 0.667 | 0.648 | 0.734 |
| bias_start | settle_ns (at most 500) | 109 | 104 | 88 | 56 | 105 |
| bias_start | vg_settle_ns | 393 | 454 | 318 | 805 | 353 |
| preamp_loop | pm_deg (at least 60) | 70.9 | 112.8 | 133.5 | 124.9 | 71.5 |
| comp_speed | decision_ns, wrong decisions | 18.0, 0 | 22.9, 0 | 19.7, 0 | 17.6, 0 | 18.1, 0 |
| switch_resistance | 1 um gate, bootstrap at 0.7 V (kOhm) | 13.1, 1.30 | 9.92, 1.37 | 4.54, 1.13 | 2.58, 0.81 | 13.1, 1.32 |
| halving | pair_asymmetry (within 3e-4) | -2.3e-2 missed | -4.8e-4 missed | +8.0e-5 | -6.4e-5 | -1.6e-2 missed |
| halving | halving_error (at most 1e-4) | 4.7e-5 | 4.1e-6 | 4.0e-5 | 1.8e-5 | 2.1e-5 |
| step | step_uv (within 20 uV) | 14912 missed | -451 missed | +30.5 missed | -14.4 | 3999 missed |
| step | gain_res, fit_rms_uv | 0.564, 6380 | 0.990, 1018 | 1.0000, 5.3 | 1.0002, 1.8 | 0.767, 6281 |
| step | ref_gain_negative / ref_gain - 1 | +1.8e-3 | +7.5e-3 | -5.4e-3 | -6.8e-3 | +2.2e-3 |

The op-amp, bias, vg buffer and comparator meet every row at every
crossing. The read network fails at the three slow crossings for the cause
of section 23. Two more faults came out of the step bench and stand
unmended.

- vg leaves the midpoint of vcm and vrefp. The vg buffer follows a PMOS
  diode reference that knows nothing of the references, so vg spans 0.648
  to 0.734 V over the crossings and the pairs' top-plate strays no longer
  cancel. The step bench's pair ratio is 5.4e-3 and 6.8e-3 off at the two
  fast crossings (the halving bench drives vg from an ideal 0.7 V and
  cannot show it), and a scratch model run with the step terms of the fast
  crossing with wcs passives gave a DNL of 1.47 LSB with one missing code,
  against 0.50 LSB without the asymmetry. The asymmetry changes by 1.5 to
  1.9e-4 per mV of vg, so vg must follow the midpoint to about 2 mV. A
  resistive divider from vrefp to vcm with a slow servo of the buffer's
  reference was proposed; section 46 builds a divider with a replica loop.
- The park gates' body effect moves d with the supply. XP4P and XP5P have
  their n-well on vdd, so their threshold, and the charge that their
  dummies must take back, follows vdd - vg. d rose from +10.9 uV at ff_hot
  to +25.6 uV at 1.08 V. In scratch runs with the park gates and dummies in
  an n-well on vg, d no longer moved with the supply, and with the gates at
  L = 0.145 um step_uv was -5.5, +21.3, +18.8 and -14.6 uV at tt, ff_hot,
  the fast crossing at 1.08 V and the one with wcs passives. This is not yet
  in the network.

Of the 15.1 uV that the drawn op-amp added to d at ff_hot (section 31),
scratch runs put 3.5 uV in the extracted wiring capacitors. The couplings of
inn and the dummies at the ends of the foldl rows are not the cause, and the
rest is not located.

The target runs block benches only. It now holds tt at -20 C and 1.08 V as
well, where its block benches have not been run. The conversions at the
crossings are in section 41.

## 33. The drawn halver moved d at tt

With the halver's extraction in place of its schematic, the step bench gave
step_uv = -61.2 uV at tt (read step -47.7 uV, signoff sim), against 9.5 uV
on the schematic. The deck of that run was rerun in plain ngspice with
groups of extracted capacitors removed or moved to vss, and model.step read
each run. The table gives the runs at tt.

| Extracted capacitors | step_uv (uV) | read step (uV) |
|---|---|---|
| All | -61.2 | -47.7 |
| None | +3.4 | +10.0 |
| None on G | -29.4 | -15.8 |
| Half of each on G | -48.7 | -35.2 |
| None on mid | -66.0 | -48.0 |
| G's and mid's couplings to the references moved to vss | -62.0 | -48.4 |
| None between vg and a control line | -26.9 | -13.2 |
| None between vg and share_pos_b | -27.7 | -14.0 |
| None on G and none between vg and share_pos_b | +2.6 | +16.4 |

Two causes came out. The vertical links that join the two rows of tracks
sat 0.6 um apart, and share_pos_b's ran beside vg's for about 31 um, which
coupled 1.3 fF into vg. share_pos_b moves at the edge that ends each
auto-zero, so its kick on vg was held on Cos. The read nets' links now stand
2.4 um from the gate lines' links and 1.2 um from each other, which leaves
0.17 fF, and the step bench gave -28.3 uV at tt (signoff sim). The other
cause is G's own capacitance, about -0.7 uV per fF at tt. In the run with
45 fF on G, Cos ended each auto-zero 22 uV away from the run without it, a
shift that arose within a nanosecond of the edge where mid_reset, zero_inn
and zero_loop all open.

Three attempts on the remaining figure at tt followed, each a step bench at
tt and, where it helped, at ff_hot.

1. Moving G's track to the edge of the ring, with one neighbour 1.2 um
   away, took G from 38 to 35.5 fF, since the vss frame above the edge took
   most of what vcm gave up. step_uv was -26.4 uV at tt and -11.4 uV at
   ff_hot (signoff sim). This is the layout now drawn.
2. Opening zero_inn, or zero_inn, zero_loop and comp_zero, half a cycle
   before mid_reset, so that Cos is cut before G's wide reset gate opens,
   gave -100.7 and -194.7 uV at tt with a fit residue of 37 uV, because the
   auto-zero no longer settles in the 100 ns left to it (plain ngspice on
   the deck's controls).
3. A wider G reset gate XZCP, whose charge acts on the same edge, gave
   -22.0 uV at 8 um and -24.1 uV at 10 um at tt, and -2.3 and -4.6 uV at
   ff_hot (plain ngspice), so it cannot bring tt inside 20 uV, and it was
   not kept.

step_constant therefore stayed unmet at tt with -26.4 uV, and section 35
moved it further. Two more runs with the 6.6 um replica of section 35, at
tt on the deck's controls in plain ngspice, show how sharply d follows that
edge: mid_reset opened half a cycle later gave -84.9 uV, and half a cycle
earlier, while zero_inn still holds inn, gave +414 uV with a fit residue of
30 uV. The next step is to open zero_inn before mid_reset without
shortening the auto-zero.

## 34. Attempts on the hold leakage

The hold bench of a signoff sim run at ff_hot, with the halver's extraction,
gave 73.6 uV of drift, with 109 pA into G, 109 pA into mid and 153 pA into
the parked plate. Its deck was rerun in plain ngspice with devices removed
to find the sources. Without the junction replicas on the holders' top
plates, mid fell to 4.5 pA and the parked plate to 16 pA, so the PMOS
replicas, whose wells sit on vdd, set those two. Without the halver's eight
read gates on G, G fell to 22 pA. Three attempts followed, each on the same
deck at ff_hot.

1. The replicas' PMOS wells moved from vdd to vg gave 39.9 uV, with -40.7 pA
   on mid and +43.8 pA on the parked plate, because the NMOS replicas'
   junctions then set the sign. At zero bias the PMOS replicas would also
   add about a quarter more capacitance, which the read gain has not been
   checked for.
2. Every PMOS on the islands with its well on vg gave 51.8 uV. The switches
   whose other side reaches vrefp then forward-bias their drains, and mid
   drew -254 pA.
3. The read gates on G drawn at 0.5 um in place of 1 um gave 72.2 uV with
   102 pA into G, so their junction area does not set G's current. With the
   replica wells on vg as well, the drift was 38.5 uV.

None meets the 4 uV of the budget, and none is in the network. Holding each
node near 3 pA needs replicas that leak in balance, such as a PMOS and an
NMOS junction sized for equal current, and a read gate on G whose current
at ff_hot is found first.

## 35. The drawn halver's wiring took 2.3% of the read gain

With the halver's extraction, the conversions at tt came out 2.3% large
(convert_seven 23 LSB and convert_third 8 LSB at tt, 9 LSB at ff_hot,
signoff sim), and the model, which agreed within 1 LSB, showed why. The
step bench gave ref_gain = 0.975 and gain_pos = 1.003, whose product is
0.978. On the schematic the holders' replica MIM had raised the read gain
to about 1.018 to meet halved references 1.6 to 2.4% short (section 19),
but the extracted mid carries 34 fF of wiring, which took 1.6% of the read
gain, and the wiring on the top plates shortened the references by a
further 1.0% (ref_gain 0.985 in the run without extracted capacitors of
section 33). The replica MIM on each holder's top plate was grown from 3.3 to
6.6 um square. The step bench (plain ngspice on the deck of a signoff sim
run) gave the figures in the table.

| Replica MIM | gain_pos at tt | gain_pos x ref_gain at tt | step_uv at tt (uV) | step_uv at ff_hot (uV) |
|---|---|---|---|---|
| 3.3 um | 1.0026 | 0.978 | -26.4 | -11.4 |
| 6.0 um | 1.0210 | 0.996 | -37.6 | |
| 6.6 um | 1.0265 | 1.001 | -40.4 | -29.8 |

The 6.6 um replica is in the network. It brings the conversion's gain back
to within 0.1%, but the larger stray on the holders' top plates moves d by
-14 uV at tt and -18 uV at ff_hot, so step_constant is now unmet at both.
The CI run of commit ed9d0fd gave the same -40.4 and -29.8 uV, with
convert_seven within 1 LSB and convert_third within 1 LSB at tt and ff_hot.

## 36. The model lost the pair capacitors in the extraction

The first conversions with the halver's extraction stopped with "pair
capacitors XCA and XCB not found", because Magic renames every instance.
model/bench.py now finds each pair capacitor by its top-plate net and adds
the areas of all instances on that net, and the pair capacitor fault
patches the layout as well as the schematic, so that the extraction carries
it.

In the convert_seven run of the CI run of commit c9fb07f at tt, the
residue at the op-amp output for the input at half scale halves from
-99.97 mV at bit 2 to -0.55 mV at bit 10 of pass A and ends at -0.03 mV
after pass B, and the pass codes are 512 and 510 (waves.txt of that run).
Pass A's residue settles about 0.5 mV below zero, which is about ten reads
of d at -40 uV, so d shows in the codes as the difference between the
passes.

## 37. The comparator's offset storage at ss_cold and ff_hot

The comparator_offset row now draws its 30 mismatch samples at tt, ss_cold
and ff_hot. On the design of commit 2132a6b, benches/comp_offset.sp with
those samples gave the figures of the table below (signoff sim), so the row
failed at ss_cold and ff_hot.

| Corner | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | Samples at the +-2 mV end of the bisection |
|---|---|---|---|---|
| tt | -0.002 | 0.056 | 0.170 | 0 |
| ss_cold | +0.023 | 1.27 | 3.82 | 8 |
| ff_hot | +0.078 | 0.107 | 0.397 | 0 |

The whole threshold of a sample was already in the first preamplifier's
output before the strobe, and the latch added nothing. Scratch decks built
from the sample decks of these runs, with the waveforms of each stage, found
six causes.

1. At ss_cold the auto-zero switches' charge reached the plates through the
   0.5 pF input capacitors, and each plate returned to inn with its own time
   constant through a 0.5 um hold near its threshold. On one sample the
   plates were 13 to 22 mV apart after az fell and still 1.3 mV apart at the
   release. A tie between the plates, with a copy on the replica plates, now
   closes with the holds.
2. Each stage had its own release chain, timed by a 1 uA sink of 0.2 um2,
   and at ss_cold the two stages released up to 20 ns apart with mismatch.
   The second stage's plates then joined first-stage outputs that had
   already moved, 0.45 mV on one sample. One timing cell, preamp_timing,
   now releases both stages.
3. At ff_hot the single 0.3/0.5 um power-down clamps leaked unequally into
   the floating 1 pF outputs, and the outputs drifted apart by up to 3 mV/us
   between the release and the strobe. Removing the clamps in a scratch deck
   removed the drift. Each clamp is now a stack of two.
4. At ff_hot the second stage's auto-zero kick reached the first stage's
   stored gates through its output capacitors as they opened, 0.18 mV on
   the nominal corner. The second stage's auto-zero now opens a few
   nanoseconds after the first stage's.
5. At ff_hot the release came about one output time constant after az fell,
   so the mismatch of the auto-zero switches' charge had not settled. The
   switches went from 1 um NMOS and 4 um PMOS to 4 um NMOS and 2 um PMOS,
   which halves the PMOS charge at ff_hot and keeps the loop's phase margin
   at ss_cold.
6. A scratch bench with a previous bit of +0.25 V ahead of the auto-zero
   moved the ss_cold threshold by up to 0.41 mV, because the 0.5 um holds
   left the plates' common level about 40 mV off inn at the end of the
   auto-zero. The holds and ties are now 4 um. With 4 um holds in the
   second stage as well, their charge at the break landed on the first
   stage's floating outputs and moved the tt and ff_hot means by -0.13 and
   -0.26 mV, so the second stage's plates now stay on its inputs, which the
   clamps hold equal during the auto-zero.

These changes did not help and are not in the design. A 0.35 pF output
capacitor gave no gain. Dummies on the gates made the spread worse. A
full-size kick replica left 0.35 mV at ff_hot on the nominal corner. A
longer release delay did not fit the ss_cold timing. A tie opened by az
rather than by the holds left a sigma of 0.31 mV at ss_cold. A switch across
the gain stage's outputs during the auto-zero removed the kick of cause 4,
but cut the loop's phase margin at ss_cold to 50 deg.

Two faults of the bench came out on the way. About one ff_hot sample in
fifty stopped on 'timestep too small' as the latch resolved near the
threshold. The latch's 40 um input devices are now drawn as four fingers of
10 um, the widest finger that the kit's model carries in full (section 10),
and the bench loads nbias with the 100 fF of the bias cell's gates and
wiring. These made the stops rarer, but one sample of the 90 still stopped.
The cause was the bench's options. `.options gear` sets no method in
ngspice, which went on with the trapezoidal rule, and the supply current
alternated from one time point to the next as the latch resolved.
comp_offset and comp_speed now set method=gear, and the 90 ff_hot samples of
seeds 1 to 3 then ran without a stop. halving.sp, hold_leakage.sp and
model/power.py carry the same `.options gear` and were not changed. The
bench also took a transient that stopped early as a decision, from the
latch's last state, and now counts it as invalid.

The next table gives the figures of the design as it stands, from signoff sim
runs. The comparator benches simulate the preamplifiers, their timing cell
and the latch on their schematics, and pd_current the whole converter with
the op-amp and the halver extracted. The offset is over the 30 samples of
seed 1 at each corner, and two more sets of 30 samples at ff_hot (seeds 2
and 3) gave 0.138 and 0.133 mV.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset, mean (mV) | -0.004 | -0.006 | -0.001 | comp_offset |
| Offset, sigma (mV) | 0.024 | 0.029 | 0.053 | comp_offset |
| Offset, abs(mean) + 3 sigma (mV) | 0.076 | 0.093 | 0.161 | comp_offset |
| Preamplifier loop phase margin (deg) | 103.2 | 71.8 | 110.1 | preamp_loop |
| Decision time (ns), wrong decisions | 11.0, 0 | 18.6, 0 | 11.0, 0 | comp_speed |
| Power-down current (uA) | | | 0.594 | pd_current |

At the five crossings of section 32 the preamplifier loop's phase margin is
72.1 deg at least, and the decision time is 11.1 to 18.8 ns with no wrong
decision. A scratch bench built from the sample decks, with a previous bit
of +0.25 V or -0.25 V on the input ahead of the auto-zero, moved the
threshold of four samples at each corner by 4 uV at most, one step of the
bisection. convert_third at tt and ff_hot, with the op-amp and the halver
extracted, gave code errors of 0 and 1 LSB and the model agreed within 1 and
0 LSB. The CI run of commit 72b3fd8 gave the same offsets, phase margins,
power-down current and conversion codes, and an active power of 0.39 mW at
tt.

In the waves of that run's convert_third, every one of the 20 decisions at
tt and at ff_hot has the sign of the residue at the op-amp output 1 ns
before its strobe, down to +11 uV at the last read of pass A at tt. The
pass codes are 341 and 340 at tt and 343 and 340 at ff_hot. At ff_hot the
residues of pass A's last three reads are +1.33, +0.53 and +0.11 mV and
each is decided by its sign, so the 3 LSB between the passes comes from the
read and not from the comparator.

## 38. Two layout builds at once lost a PCell module

In one CI run the planted fault miller_capacitor_small could not be built,
because KLayout stopped with a missing /tmp/via_stack_code_pre.py. The
kit's PCell library writes each preprocessed module to the temporary folder
under a fixed name, loads it and deletes it, so the op-amp and halver
builds of the faults, which run at the same time, removed each other's
file. Each KLayout run in mk/layout.mk now gets its own temporary folder
through TMPDIR. The two cells built side by side afterwards without the
error, and in the CI run of commit a8e0d57 the planted fault
miller_capacitor_small built and was caught by the read-loop phase margin
(41.0 deg at ff_hot against 60).

## 39. The read constant followed the logic's edge rate

Every bench had driven the gate drivers' logic inputs with 1 ns ramps, the
step bench through its PWL sources and the conversions through the XSPICE
bridge's default. The sequencer's standard cells give edges of about
150 ps. With 150 ps edges and the comparator on out, as the top level has
it, the step bench gave step_uv = -98.3 uV at tt and -105.0 uV at ff_hot,
against -40.4 and -29.8 uV in CI with 1 ns edges and a 40 fF load. The
table gives the step bench runs at tt that located the cause (signoff sim,
op-amp and halver extracted, mismatch samples left out).

| Run at tt | step_uv (uV) |
|---|---|
| 40 fF in place of the comparator, 1 ns edges (CI) | -40.4 |
| 40 fF in place of the comparator, 150 ps edges | -87.8 |
| Comparator, 1 ns edges | -47.9 |
| Comparator, 150 ps edges | -98.3 |
| Same, strobe 5 ns late, comp_zero 5 ns late, or no strobe | -97.9, -98.8, -98.2 |
| Same, zero_g, mid_reset, zero_inn and zero_loop with 1 ns edges | -12.4 |
| Same, the holders' controls with 1 ns edges | -73.5 |
| Same, the pairs' read or halving controls with 1 ns edges | -98.4, -99.6 |
| Same, zero_g alone with 1 ns edges | -95.0 |
| Same, mid_reset alone with 1 ns edges | -121.5 |
| Same, zero_inn alone with 1 ns edges | +164.1 |
| Same, zero_loop alone with 1 ns edges | -10.5 |

Cause. zero_inn, zero_loop and mid_reset all open at c0a and end the
auto-zero. Which of zero_inn and zero_loop opens first was decided within a
nanosecond by the logic's edge rate and the drivers' loads, and the charge
left on inn followed that order. The comparator's strobe and auto-zero
edges do not take part.

Fix. zero_loop has a driver of its own, gate_driver_late, whose two slow
inverters put both its edges about 2 ns after the plain driver's (2.0, 2.8
and 1.7 ns at tt, ss 1.08 V -20 C and ff 1.32 V 85 C in a plain ngspice run
of the driver with 8 fF loads). Moving zero_loop's PWL edges 1, 2 or 5 ns
later gave -11.1, -10.8 and -10.2 uV at tt, so the margin does not set d.
mid_reset stays on zero_inn's edge. Moved 2 ns later with zero_loop, it
gave -36.7 uV at tt and -67.8 uV at ff_hot, and the other orders of the
three were worse (zero_inn 2 ns and zero_loop 4 ns late gave +71.2 and
+569 uV, zero_loop 2 ns and mid_reset 4 ns late -44.8 and -72.5 uV). With
the driver the step bench gave -10.6 uV at tt and -35.8 uV at ff_hot.

The rest at ff_hot came from the park gates. With the park controls alone
back on 1 ns edges, ff_hot gave +12.2 uV, and the other holder controls
moved it by 1 uV at most. The park dummies XP4DP and XP5DP were sized on
the step bench with 150 ps edges. The table gives the runs.

| Park dummy width (um) | step_uv at tt (uV) | step_uv at ff_hot (uV) |
|---|---|---|
| 1.6 | | -356.5 |
| 2.0 | -10.6 | -35.8 |
| 2.03 | +8.6 | -11.7 |
| 2.05 | +20.8 | +4.3 |
| 2.2 | | +124.5 |
| 2.4 | +243.4 | +284.9 |
| 2.8 | | +605.6 |

The dummies are now 2.03 um. d moves by 0.6 to 0.8 uV per nm of their width
there, so their mismatch belongs to step_constant_mismatch, which samples
it. Three more changes came with the fix. The step bench now holds the
whole adc_core, comparator included, the step bench's controls and the
conversions' bridge have 150 ps edges, and convert_third fits the per-read
constant to its own residues (read_constant_uv, the row
convert_step_constant).

convert_third with the fix converted 1/3 to 342 at tt and 343 at ff_hot
(signoff sim). Its fit gave +35.3 uV for adds and +13.7 uV for subtracts at
tt and +4.8 and -8.0 uV at ff_hot. With half-width park dummies it had
given +13.3 and -6.3 uV at tt. Reading the residues 1 ns before each strobe
instead of 2 ns before its end moved the fit by under 1 uV.

The same fit applied to the step bench's own residues at tt gives +27.2 uV
for adds and +16.2 uV for subtracts, and +2.7 and -18.7 uV at ff_hot, so
the two benches agree within 11 uV and the difference from step_uv lies in
the step bench's figure. model.step fits one halving offset c, of one sign
on both pairs. On the step bench's waves at tt, the halved references of
bits 8 to 10 lie 2.6 to 5.8 uV above ref_gain Vr/2^k on the positive pair
and 20.5 to 23.2 uV below it on the negative pair, so each sign of read
carries its own offset, and step_uv at +8.6 uV lies between them. The model
takes the same single offset. convert_step_constant, which judges the
larger of the two, stays open at tt. No park dummy width brings it within
20 uV at tt while step_uv stays within 20 uV at ff_hot, because the
conversion at tt needs the dummies about 23 nm narrower.

## 40. Three results that the benches could not show

The README had given two rows as met that fail on the converter itself, and
the crossing runs held no conversion. Each came from a bench that leaves out
what sets the figure. The failures below were found in runs of the whole
converter outside the project's benches, and the project has no bench of
them yet.

- The read-loop phase margin came from opamp_loop, which closes the loop
  through a stand-in network. The read path's transmission gates, dummies,
  holder strays and the extracted halver's wiring put a pole near the
  crossover, and broken inside the converter's own read network the margin
  is below 60 degrees at tt with out near 0.7 V, at ss_cold and at tt,
  1.08 V, -20 C.
- The wake bench compares two conversions that are both the first after
  release and start from the same charge, so they agree even where the
  read does not work. At ss_cold a conversion in continuous operation lands
  far more than 2 LSB from the first one after release.
- make crossings runs block benches only (section 32), so no conversion was
  run at a crossing.

Fix. The README now gives the read-loop margin and the wake row at ss_cold
as failing, signoff/pending holds them as read_loop_margin and
wake_steady_state, and the corner_crossings row says that no conversion
was run at a crossing. A bench on the real read network is not built yet.
Section 41 gives the wake bench that follows a conversion and the
conversions at the crossings.

## 41. The wake bench compared two first conversions

The wake bench converted 1/3 once from 1 us after release and once from
5 us after release, in two runs. Both were the first conversion after a
release from the same charge on the network, so they agreed even where the
read does not work, and no conversion had been run at a crossing.

Fix. One run at each corner now converts 1/3 twice back to back from 1 us
after release. The wake row compares the first code with the second, which
follows a conversion as in continuous operation, and convert_third,
convert_seven and power take both conversions from the same run.
benches/crossings.toml adds tt at 1.08 V and -20 C, and
`make crossing_conversions` runs wake and convert_third there and at ff, 85
C, 1.08 V with bcs passives. The table gives the two codes of 1/3 (ideal
341) in signoff sim runs of wake and convert_third on commit bbc0001, with
the op-amp and halver extracted. At ss_cold and at the cold crossing ngspice
found no operating point, so those runs started from a power-up in
power-down.

| Corner | First code | Second code | Wake error (LSB) | Code error (LSB) | Read constant (uV) |
|---|---|---|---|---|---|
| tt | 342 | 342 | 0 | 1 | +35.5 |
| ss_cold | 405 | 313 | 92 | 64 | 2291 |
| ff_hot | 343 | 342 | 1 | 2 | -7.5 |
| tt, 1.08 V, -20 C | 350 | 344 | 6 | 9 | +16.2 |
| ff, 1.08 V, 85 C, bcs passives | 348 | 347 | 1 | 7 | +34.9 |

The wake row now fails at ss_cold, where the read does not work (sections
21 and 23). At the cold crossing the step bench inside convert_third gives
step_uv = -341 uV with a residue gain of 0.993 and a fit residual of 705 uV,
so the read there is already failing as at ss_cold, and the first
conversion after release lands 6 LSB from the next. At the fast crossing
both conversions land 6 to 7 LSB high while the model with that corner's
step terms agrees within 1 LSB. vg's stray from the references' midpoint
(section 32) is the likely cause there and is not proven. Neither cause is
mended yet.

## 42. CI ran past its two hours

The CI run of d53f446 took 133 minutes on eight cores, and a run must pass
within 120. The work was almost all ngspice. The step bench ran 40 times,
seven of them inside the model benches with the same deck at their corners,
and 1/3 was converted at tt in four benches with one deck. A 1 us wake and
a 5 us wake ran at every corner as two runs.

Fix. model/spice.py runs a deck once for every bench that asks for it with
the same files. The run is named by a digest of the deck in which each file
that it names stands for the digest of its content, with comment lines and
the kit's files left out, so the corner header and netlist that signoff
writes into each bench's folder give one name. The first bench runs it in
build/shared_runs under a lock, and the others wait and read its log and
waveforms. A failed run fails the later requests with its own log, which
the fallback to a power-up at ss_cold reads, except a time-out, which runs
again. With the two conversions of 1/3 in one run (section 41), a CI run
holds 36 step runs, six single conversions and one run of two conversions
at each corner, where it held 40 step runs and about eighteen conversions'
worth of transient. KLU in place of
Sparse 1.3 took a plain ngspice run of the step deck at tt from 879 to 765 s
but moved step_uv from +8.63 to +7.91 uV, so the solver is left as it is.

A CI run of commit 3d03b84, which held the shared runs, was ended after 21
minutes. By then signoff's eight jobs were all held by wake at its three
corners, power, convert_seven and convert_third at its three corners, most
of them waiting on a shared run, while seven ngspice runs worked and
neither the step bench nor its 30 seeds had started. make signoff now gives
signoff run half again as many jobs as cores, and the step, model_dnl,
pd_current and seq_flow benches have time limits that hold with that many
runs sharing the cores.

The CI run of commit 2363058 on a clean clone then passed in 112 minutes,
with 95 minutes for the converter's sign-off and 17 for the planted faults,
and gave every figure of the earlier runs. Two changes since take work off
that run without moving a figure. model_dnl runs its 31 halving runs beside
the step bench instead of after it, which shortens the pair_capacitor_size
fault, whose model_dnl runs at three corners after the sign-off. signoff's
own step bench is now the command `python3 -m model.step bench`, which runs
the same deck through the shared runs, so the model benches and the step
bench at one corner need one run. At tt it gave step_uv = 8.63205 uV, as in
that CI run. Neither change has been through a whole CI run.

A failed shared run stays failed in build/shared_runs for as long as the
deck and its files are unchanged, and the key holds neither the ngspice
environment nor its .spiceinit. A by-hand run of the step command without
signoff's model set-up left such a failure, which a later request of the
same deck would have returned at once. The folder was removed by hand. A
CI run starts from a fresh clone and cannot meet this, but after a change
to the environment build/shared_runs must be emptied (make clean).

## 43. CI ran past its two hours again

The submitted CI run of commit 9102206 was stopped at 7200 s, although the
CI run of 2363058 on this machine had passed in 112 minutes. The step
bench's 30 mismatch seeds held about half of the ngspice time of that run,
at about 15 minutes of one core each, and they started last, so their
final round set the end of the sign-off. A larger largest time step does
not help there. On the step deck at tt, 2, 5 and 10 ns took 865, 806 and
788 s against 1002 s at 1 ns, because most of the time is spent on
the edges of the controls, and they moved step_uv from +8.63 to +8.98,
+12.90 and +15.00 uV (signoff sim, four runs side by side).

Fix. The row step_constant_mismatch moved to benches/mismatch.toml, which
make step_mismatch runs at tt outside CI, as the specification asks of
longer sweeps. Its pending row keeps the figures of the CI run of 2363058,
since no circuit or bench has changed since. CI still samples mismatch in
comp_offset, with 30 seeds at each corner, and in model_dnl, with 30
sampled pair ratios at each corner.

The CI run of df3ac15, which held that change, passed in 102 minutes with
other runs beside it, 79 for the sign-off and 22 for the faults. Its
sign-off ended on convert_seven, whose six conversions began only after the
model's step bench at tt, about 45 minutes into the run. A CI run of
b80afe6, which started the conversions beside the step bench, showed why
the step bench took so long. With about twenty ngspice runs on eight cores
each step run passed the 30 minutes that model/spice.py allowed a shared
run, was ended, and the next bench that asked for it ran it again from the
start. That run was ended before its sign-off finished. The conversions
again follow the step bench, as in df3ac15, and the step run now has 90
minutes (model/step.py).

## 44. The read loop had less margin than the op-amp's bench showed

opamp_loop closes the op-amp's loop through a stand-in network, with 2 um
PMOS halves in its gates, no dummies or junction replicas, and no other
pair or holder on mid and G. It gives 79.8 degrees at tt. The bench
read_loop (model/read_loop.py) breaks the loop inside adc_core itself. It
cuts the op-amp's inverting input from inn in a copy of cells/adc.spice
made at run time, so the extracted op-amp and halver, the bias cell and
every switch behind its gate driver stay as the converter has them. The
switches stand as in the read of bit 2 of pass A, 100 ns before its
strobe. A servo through the network side of the break sets out, mid is
held at vg or 0.1 V from it, and the loop gain comes from a voltage and a
current injection at the break. Reads carry the reference of the read
capacitor on mid, so mid lies within 0.1 V of vg from the second bit on.

The table gives the lowest margin found at each corner (signoff sim). The
tt and cold crossing rows come from decks of one operating point each, with
mid at vg, vg +- 0.1 V and vg +- 0.2 V and out at 0.25 to 0.75 V in 0.1 V
steps. The ss_cold and ff_hot rows come from decks that step out through
0.25, 0.45, 0.55, 0.65 and 0.75 V with mid at vg or 0.1 V from it. At
ss_cold the two decks with mid 0.1 V from vg were ended after out = 0.55 V,
and at the cold crossing five points settled at a rail and three were
ended before they finished.

| Corner | Worst point | Crossover | Phase margin |
|---|---|---|---|
| tt | mid at vg, out 0.65 V | 13.1 MHz | 57.8 deg |
| ss_cold | mid at vg - 0.1 V, out 0.55 V | 5.6 MHz | 15.3 deg |
| ff_hot, out up to 0.55 V | mid at vg + 0.1 V, out 0.55 V | 16.2 MHz | 63.0 deg |
| tt, 1.08 V, -20 C | mid at vg - 0.1 V, out 0.55 V | 10.2 MHz | 34.7 deg |

The margin is lowest with mid near vg, where both halves of the read
path's transmission gates conduct least, and at ss_cold and the cold
crossing lowest near out = 0.55 V. At tt it is 69 degrees with mid 0.2 V
above vg and out at 0.25 V.

The bench's operating points failed in four ways before these figures.
With G and mid held by 1 GOhm, the switches' leakage at 85 C pulled mid
0.17 V off its level, so they are now held by 10 MOhm. A servo with a gain
of 1000 drove the op-amp's input out of its range and settled with out at
a rail, so the servo now has a gain of 100 and swings at most 0.3 V about
vbcm. A .nodeset of out and mid made some operating points take over ten
minutes, and the bench sets none. Some points still settle with the
op-amp saturated, and the bench then stops without a figure. At ss_cold
and at the cold crossing out sat at 1.08 V, and at ff_hot from out =
0.65 V on the loop gain was 3e-6 at 100 kHz. A clamp of
50 mV tried at one such point of the cold crossing lost every stepping
method of the operating point and was not finished. A deck for each point
took several minutes a point at the cold crossing, and one deck that steps
through the levels stalled at tt, so the bench runs outside CI in make
read_loop (benches/read_loop.toml), and make crossings holds it at the
crossings.

Not mended. The op-amp's compensation against the read path's gate
resistance and strays is unchanged, and the bench's rail states are not
removed.

## 45. The read path's gates set the read loop's margin

The read loop runs through four transmission gates in series, the holder's
bottom plate to out, its top plate to mid, and the read capacitor's top to
mid and bottom to G. switch_resistance gives a 1 um gate 3.9, 7.3 and 3.4
kOhm at 0.5, 0.7 and 0.9 V at tt, 15.5, 7.8 and 3.1 kOhm at tt, 1.08 V and
-20 C, and 47.2, 13.1 and 4.0 kOhm at ss_cold (signoff sim). A bootstrapped
1 um switch gives 0.9 to 1.3 kOhm at all three. Hand runs of the read-loop
deck at ss_cold, with out at 0.55 V and mid 0.1 V under vg, put a 200 Ohm
resistor in place of one class of gate at a time. The margin rose from 15.3
degrees to 37.8 with the bottom-plate gates replaced, 21.8 with the
holder's top gates, 22.3 with the read capacitor's top gates and 16.5 with
its bottom gates, and to 85.9 degrees with all four replaced.

Each attempt in the table was judged at tt, 1.08 V and -20 C with out at
0.55 V and mid 0.1 V under vg, the worst point there, and on the step bench
at tt and ff_hot (signoff sim). The first row's margin comes from the
earlier form of the read-loop bench, the others from its present form, in
signoff sim or by hand on an edited copy of its netlist. Rz is the op-amp's
nulling resistor, 6 kOhm in the network, and Cmill its Miller capacitor,
0.49 pF.

| Change | Margin (deg) | d at tt (uV) | g+ - g- at tt (ppm) | Residue gain at tt | d at ff_hot (uV) |
|---|---|---|---|---|---|
| None | 34.7 | +8.6 | +66 | 1.0001 | -11.7 |
| Both holder gates 4 um, Rz 15 kOhm | 64.4 | +5.7 | -485 | 0.99973 | -20.7 |
| Bottom gates 4 um, Rz 15 kOhm | 54.1 | +2.7 | +40 | 0.99972 | -16.8 |
| Rz 15 kOhm alone | | -0.7 | +56 | 0.99968 | |
| Bottom gates 4 um, Cmill 0.64 pF | 49.8 | -1.8 | -201 | 1.0000 | -18.8 |
| Bottom gates 4 um, Cmill 0.64 pF, Rz 15 kOhm | 63.9 | -24.1 | -203 | 0.99789 | |
| Bottom gates 4 um | 40.8 | +11.2 | +103 | 1.0001 | -14.2 |

The wider holder top gates take the read gains apart by 0.05%, above the
0.03% of the error budget, probably because their channel charge follows
mid's level, which differs between the pairs. The larger nulling resistor
pulls the residue gain 3e-4 under one, and with the larger Miller capacitor
2e-3, which points to a slow tail of the zero's pole-zero doublet; the
waveforms were not read. Widening every gate of the path fourfold gave 59.5
degrees at the cold crossing and 38.6 at ss_cold in hand runs of the earlier
form of the deck. A gate near vg at low supply and cold conducts little
whatever its width.

The bottom-plate gates of C1, C4 and C5 are now 4 um, since out is driven
and their junctions load only the op-amp. The read loop's margin is 60.5
degrees at tt (mid at vg, out at 0.65 V), 40.8 at tt, 1.08 V and -20 C and
22.3 at ss_cold (make read_loop's bench in signoff sim). At ff_hot 12 of
the 18 points gave 63.3 degrees or more, and the other six had found no
operating point when the bench's 30 minutes ran out, with both shunts
tried on some of them. The likely cause, not checked, is that at 85 C the
switches' leakage into the floating plates is of the order of the shunt's
current. Only bootstrapped gates on mid and G, whose gate level follows vg,
can meet 60 degrees at the cold crossing and at ss_cold, and those need
matched dummies first (pending bootstrap_network).

The wider bottom-plate gates also moved the rows judged in CI. At ss_cold
the per-read constant fell from 23337 to 314.5 uV and the model's DNL from
544 to 48.9 LSB (CI runs of 2363058 and 03cc44e), and the wake error from 92
to 4 LSB and the code of 1/3 from 64 to 14 LSB off (a signoff sim run
before, the CI run of 03cc44e after), all still over their limits. At tt the
DNL rose from 0.77 to 0.84 LSB and the constant fitted to the conversions'
adds from +35.5 to +36.9 uV.

The bench now builds one deck for each point, so a point's operating point
does not start from the last one's. The servo that set out was a gain of
100 through 2 MOhm and 1 F. Where ngspice's stepping failed, its fall-back
transient could not charge 1 F in 10 us and ended with out at a rail and
the network side of the break at -0.31 V. An inductor of 1 MH now closes
the op-amp as a follower of vbcm shifted by the level, which is open from
the sweep's start. rshunt of 10 GOhm in place of 1 TOhm let the stepping
converge where it had failed, and a point that still settles away from its
level runs again with 30 GOhm. The follower leaves out short of its level
by the op-amp's input offset, 5.9 mV at ss_cold and 21 mV at ff_hot, so the
first form of this change widened the bench's check on out's level from 5 to
30 mV. The check is back at 5 mV: each deck now runs a second operating
point with the follower's level moved by the first one's miss, which put
out within 1 uV of 0.55 V at ss_cold and of 0.75 V at ff_hot at one point
each, with margins 0.4 and 0.1 degrees from the first form's. At tt the
whole bench gives 60.5 degrees again on all 18 points (signoff sim); the
other corner figures above come from the first form. A hand run of this form of the deck on the
network before the change gives 55.9 degrees at tt with mid at vg, out at
0.65 V and capacitor d read, where the earlier form gave 57.8 with
capacitor b read.

## 46. vg strayed from the references' midpoint

The vg buffer made vg from its own PMOS diode reference through an NMOS
and a PMOS follower, so vg knew nothing of vrefp and vcm. Over tt, ss and
ff at 1.08 and 1.32 V and -20 and 85 C it spanned 0.635 V (ff, 1.08 V, -20
C) to 0.756 V (ss, 1.32 V, 85 C) against the midpoint of 0.700 V (vg_loop,
signoff sim on the previous circuit). make crossing_conversions' wake bench
on the previous circuit gave 354 and 354 for the two conversions of 1/3 at
ff, 1.08 V, -20 C and 351 and 351 at ff, 1.32 V, -20 C, both with bcs
passives, 13 and 10 LSB from 341 (signoff sim), about 0.2 LSB per mV of
stray. Its convert_third runs there did not finish, because the cells were
edited under them. The halving bench drives vg from an ideal 0.7 V, and vg
lay within 9 mV of 0.700 V at the three sign-off corners, so no CI row
showed the stray.

Fix. A divider of two equal 2 MOhm resistors from vrefp to vcm gives mid.
A two-stage amplifier holds a replica of the two followers at mid and
drives the reference, which still reaches the output's NMOS follower
through the 10 MOhm filter and the start-up window's bypass. The replica
PMOS follower and its source are a quarter of the output follower in whole
fingers, and the NMOS follower is an exact copy, so vg equals the replica
at every corner. The replica loop has its own pair of ports, and vg_loop
breaks it at the amplifier's gate as a third case of its margin row. The
bias cell and the vg buffer gain the ports vrefp and vcm.

Each attempt in the table was judged on vg_loop over tt, ss and ff at 1.08
and 1.32 V and -20 and 85 C, and on the start-up waveforms at ff_hot, in
signoff sim runs of vg_loop and of a scratch deck of the bias cell that is
not kept. The window's margin was taken with a 20 kOhm resistor in place of
the bypass.

| Change | Worst vg (V) | Held at the window's close at ff_hot |
|---|---|---|
| One stage, pair 10/2 um, mirror 2/2 um | 0.6865 at tt, 1.08 V, 85 C | |
| One stage, pair and mirror 4/4 um | 0.6936 at ss, 1.08 V, 85 C, 0.7040 at ff, 1.32 V, -20 C | |
| Two stages, sinks of L = 1 um | 0.6956 at ss, 1.08 V, 85 C | 8 mV short 40 ns after it |
| Two stages, long sinks, reference precharged to the supply | | 6 mV short after a 0.1 V undershoot |
| Same, Miller capacitor 0.5 pF | | deeper undershoot, 50 degrees with the window open |
| Same, second-stage sink through 1 MOhm | | 2.4 mV short at ff, 1.32 V, -20 C at 1.2 us |
| Reference and held precharged to vcm | | 1.3 mV over |
| Reference and held precharged to mid | 0.6997 | 0.15 mV short |

A single stage failed because its mirror's two drains part with the supply,
one at vdd less a PMOS gate voltage and the other at the reference's level,
and at 1.08 V and 85 C the pair's drains had only 70 mV. In two stages the
second stage's PMOS runs at the mirror's density, so both drains sit at one
level, but only while the sinks of both stages hold their ratio; at L = 1
um the second stage's sink, at 0.65 V, carried 13% more than its share. The
undershoot at release comes from the Miller capacitor. The second stage's
gate starts at the supply, and as it falls to its working level it drags the
reference down with it. Starting the reference and held at mid, which the
divider keeps in power-down, halves the distance.

A larger NMOS follower and replica (16/0.5 um) cut vg's mismatch sigma from
5.4 to 3.6 mV in a scratch run of 30 samples at tt, and longer sinks under
them to 2.8 mV. The sinks slowed the kick's recovery from 102 to 110 ns at
tt and to 123 ns at ss, 1.08 V, -20 C, and the larger follower stretched
vg's settling at ff_hot from 431 to 1108 ns, so neither is kept. The diode
reference gave 5.9 mV in the same kind of run. This sigma is a per-column
offset of vg and is not judged by any row.

The table gives the circuit as built in signoff sim runs of vg_loop and
bias_start, the window's margin again with the 20 kOhm stand-in.

| Figure | Result |
|---|---|
| vg over the twelve crossings and tt | 0.69966 to 0.69989 V |
| Replica loop margin after the window | 77.8 to 85.5 degrees, crossover 2.8 to 5.2 MHz |
| Replica loop margin with the window open, four corners | 73.6 to 79.7 degrees |
| Output follower margin, both loads | 80.6 to 87.3 degrees |
| vg within 0.1 mV after release, seven corners | 431 ns at ff_hot to 908 ns at ff, 1.32 V, -20 C |
| Bias currents within 2% after release | 68 to 140 ns |
| vg noise at tt, 100 kHz to 1 GHz | 74 uV, and about 250 uV with the bypass held on |

The divider draws 0.1 uA from vrefp into vcm, also in power-down, since a
switch would leave mid floating behind 1 MOhm at release. The amplifier and
replica draw 30 uA where the diode reference drew 5 uA (signoff sim at tt).

make crossing_conversions on this circuit converts 1/3 twice from 1 us
after release at four crossings, with the op-amp and halver extracted and
the other cells on their schematics (signoff sim runs of wake and
convert_third). The table gives the codes before the change, from the
runs of section 41 and the wake bench's runs above, and after it.

| Corner | Codes before | Codes after | Error after (LSB) | Wake after (LSB) | Read constant after (uV) |
|---|---|---|---|---|---|
| tt, 1.08 V, -20 C | 346, 346 | 342, 341 | 1 | 1 | +34.0 |
| ff, 1.08 V, 85 C, bcs passives | 348, 347 | 342, 342 | 1 | 0 | +42.6 |
| ff, 1.08 V, -20 C, bcs passives | 354, 354 | 345, 344 | 4 | 1 | +58.8 |
| ff, 1.32 V, -20 C, bcs passives | 351, 351 | 344, 344 | 3 | 0 | +69.2 |

The code of 1/3 now meets its 3 LSB at three of the four crossings and
misses by one code at ff, 1.08 V and -20 C. The step bench inside
convert_third gives a per-read constant of +37.2 uV there and +49.6 uV at
1.32 V, against 20 uV, and the model with those step terms agrees with the
transistor codes within 1 LSB, so the rest of the error follows the read
constant at fast and cold, not vg. The read constant fitted to the
conversions' residues rose by about 9 uV at the two crossings that were run
before; that cause is not located.

The CI run of a156cd6 kept every row that held before at tt and ff_hot.
The code of 1/3 is 2 LSB off at tt (343 and 342) and 0 at ff_hot, where it
was 1 and 2, the wake error 1 and 0 LSB, where it was 0 and 1, the step
bench's constant +9.3 and -14.6 uV, and active power 0.42 mW against 0.39
mW. hold_leakage's ss_cold figure rose from 44.9 to 860.8 uV. ngspice finds
no operating point of that bench's network at ss_cold, before the change
as well, and its default transient fall-back of 10 us now left vg 3.9 mV
short of its level, so vg drifted 0.23 mV per us through the measuring
window and its currents into the network read as leakage. The bench and
bias_start, whose power-down operating point at ss_cold also falls back,
now run the fall-back for 100 us, and a signoff sim run of hold_leakage at
ss_cold gives 4.3 uV.

bias_start's operating point in power-down converged at ss_cold before the
change and now falls back to a transient one, because power-down leaves
the amplifier's inner nodes and the replica floating. Two attempts to
define them were tried on bias_start at ss_cold, tt and ff_hot and not
kept. Pulling the tail to vss made a path from the second stage's pull-up
through the pair, 34 to 84 uA in power-down. Pulling it to vdd, with the
mirror and the replica also tied off, still fell back at ss_cold and
stretched vg's settling at ff_hot from 429 to 900 ns. The bench runs its
fall-back for 100 us instead, which changed its ss_cold figures by under 1%
(settling 122 ns either way), and the cause stays open. The waveforms of
the CI run of d3c7379 at tt, read as numbers, give a last-bit residue of
-0.036 mV on out against vcm in the first conversion's second pass,
decided high, so that pass gives 343 and the other three 342 (dout 685 and
684); every other decision of the 40 follows its residue's sign.
