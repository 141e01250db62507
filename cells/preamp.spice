*==============================================================================
* preamp.spice: auto-zeroed comparator preamplifier stage
*==============================================================================

.subckt preamp vdd vss inp inn outp outn az azb clamp hold plate plate_b nbias pd
Xstage   vdd vss inp inn outp outn az azb clamp hold plate plate_b nbias pd
+        aop aon aon aop preamp_open
.ends preamp

*------------------------------------------------------------------------------
* Stage with its auto-zero loop brought out
*------------------------------------------------------------------------------
* fbp and fbn are the far ends of the auto-zero switches. The preamp joins
* them to aon and aop, and the loop bench breaks them there.

.subckt preamp_open vdd vss inp inn outp outn az azb clamp hold plate plate_b nbias pd
+ aop aon fbp fbn

* power-down gates
XMpdp    pdb      pd       vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMpdn    pdb      pd       vss      vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMbias   nbias    pdb      ntail    vss   sg13_lv_nmos w=1u   l=0.13u   $ passes nbias, no current
XMbiasz  ntail    pd       vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ holds the mirror off
XMpcz    pcm      pdb      vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ holds the loads off
* Tail footer. In power-down the input gates float up to the outputs, which
* the load resistors hold at the supply, and the tail device alone leaked
* 57 nA at ff_hot. The footer stacks a second off device under it.
XMfoot   foot     pdb      vss      vss   sg13_lv_nmos w=10u  l=0.13u   $ wide, for a small drop in the tail

* input plates
* Both plates sit on inn during auto-zero. Transmission gates pass the 0.25
* to 0.75 V input range, the hold switches see inn only. The holds must bring
* both plates to inn within the auto-zero, from the last input and from the
* kick of the gates as the loop closes. A common level left on the plates
* reaches the two gates unequally when they join the inputs, and at ss_cold
* 40 mV of it came back as 1 mV of threshold.
XMsap    pp       plate    inp      vss   sg13_lv_nmos w=0.5u l=0.13u   $ plate is 45 fF, a few ns
XMsapp   pp       plate_b  inp      vdd   sg13_lv_pmos w=1u   l=0.13u   $ plate is 45 fF, a few ns
XMsan    pn       plate    inn      vss   sg13_lv_nmos w=0.5u l=0.13u   $ as XMsap
XMsanp   pn       plate_b  inn      vdd   sg13_lv_pmos w=1u   l=0.13u   $ as XMsapp
XMsbp    pp       hold     inn      vss   sg13_lv_nmos w=4u   l=0.13u   $ 0.5 pF to inn in 25 ns at ss_cold
XMsbn    pn       hold     inn      vss   sg13_lv_nmos w=4u   l=0.13u   $ 0.5 pF to inn in 25 ns at ss_cold
* Plate tie. The auto-zero switches' charge reaches the plates through the
* 0.5 pF capacitors, and the tie keeps the plates equal while they return to
* inn. Its own charge at the break divides between them.
XMeq     pp       hold     pn       vss   sg13_lv_nmos w=4u   l=0.13u   $ as a hold

* replica plates
* A mirror image of the plates and their switches, with the inputs swapped,
* so inp and inn carry equal capacitance and take equal switch charge in
* every phase.
XMrap    rp       plate    inn      vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsap
XMrapp   rp       plate_b  inn      vdd   sg13_lv_pmos w=1u   l=0.13u   $ copy of XMsapp
XMran    rn       plate    inp      vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsan
XMranp   rn       plate_b  inp      vdd   sg13_lv_pmos w=1u   l=0.13u   $ copy of XMsanp
XMrbp    rp       hold     inp      vss   sg13_lv_nmos w=4u   l=0.13u   $ copy of XMsbp
XMrbn    rn       hold     inp      vss   sg13_lv_nmos w=4u   l=0.13u   $ copy of XMsbn
XMrq     rp       hold     rn       vss   sg13_lv_nmos w=4u   l=0.13u   $ copy of XMeq
XCrp     rp       vss      cap_cmim w=5.5u l=5.5u                       $ 45 fF, as a plate
XCrn     rn       vss      cap_cmim w=5.5u l=5.5u                       $ 45 fF, as a plate

* kick replica on inp
* When the auto-zero switches open, their charge lifts the gates, and the
* plates pass that step to inn. These half-size devices give inp a like step.
XMkn     inp      az       inp      vss   sg13_lv_nmos w=2u   l=0.13u   $ half of XMfpn
XMkp     inp      azb      inp      vdd   sg13_lv_pmos w=1u   l=0.13u   $ half of XMfpp

* input storage capacitors
XCinp    xp       pp       cap_cmim w=18.3u l=18.3u                     $ 0.5 pF, ten times the gate
XCinn    xn       pn       cap_cmim w=18.3u l=18.3u                     $ 0.5 pF, ten times the gate

* gain stage
* The pmos loads take their gate from the centre of the load resistors. They
* set the output common mode by their own gate voltage, and carry a fixed
* current for the difference, which only the resistors and the output
* resistances load. The gain is about 10 at tt.
XMtail   tail     ntail    foot     vss   sg13_lv_nmos w=4u   l=1u      $ 20 uA, twice the bias unit
XM1      aon      xp       tail     vss   sg13_lv_nmos w=10u  l=0.3u    $ weak inversion, gm/id near 20
XM2      aop      xn       tail     vss   sg13_lv_nmos w=10u  l=0.3u    $ weak inversion, gm/id near 20
XMlp     aon      pcm      vdd      vdd   sg13_lv_pmos w=10u  l=0.5u    $ low gate voltage for headroom
XMln     aop      pcm      vdd      vdd   sg13_lv_pmos w=10u  l=0.5u    $ low gate voltage for headroom
XR1      aon      pcm      vss      rhigh w=0.5u l=50u                  $ 150 kOhm, above the output resistances
XR2      aop      pcm      vss      rhigh w=0.5u l=50u                  $ 150 kOhm, above the output resistances

* auto-zero switches
* At ss_cold the gates sit near 0.56 V, where both halves are weak, and the
* nmos carries more of the loop there. At ff_hot the gates sit near 0.93 V,
* where the pmos is strong and its channel charge sets the kick that the
* outputs must settle before the clamps release, so the pmos is the narrow
* half.
XMfpn    xp       az       fbp      vss   sg13_lv_nmos w=4u   l=0.13u   $ 72 deg at ss_cold with XMfpp
XMfpp    xp       azb      fbp      vdd   sg13_lv_pmos w=2u   l=0.13u   $ small charge at ff_hot
XMfnn    xn       az       fbn      vss   sg13_lv_nmos w=4u   l=0.13u   $ as XMfpn
XMfnp    xn       azb      fbn      vdd   sg13_lv_pmos w=2u   l=0.13u   $ as XMfpp

* output storage capacitors
XCop     outp     aop      cap_cmim w=25.8u l=25.8u                     $ 1 pF, drives the next plates or the latch
XCon     outn     aon      cap_cmim w=25.8u l=25.8u                     $ 1 pF, drives the next plates or the latch

* output clamp to the tail node
XMrp     outp     clamp    tail     vss   sg13_lv_nmos w=0.5u l=0.13u   $ 1 pF in a few ns
XMrn     outn     clamp    tail     vss   sg13_lv_nmos w=0.5u l=0.13u   $ 1 pF in a few ns

* power-down clamps
* Each is a stack of two, since a single 0.3/0.5 um device leaks
* nanoamperes into the floating 1 pF output at ff_hot, unequally on the two
* sides, and the outputs drift apart between the release and the strobe.
XMzp     outp     pd       zsp      vss   sg13_lv_nmos w=0.3u l=0.5u    $ long, for low leakage
XMzps    zsp      pd       vss      vss   sg13_lv_nmos w=0.3u l=0.5u    $ stacked, for low leakage
XMzn     outn     pd       zsn      vss   sg13_lv_nmos w=0.3u l=0.5u    $ long, for low leakage
XMzns    zsn      pd       vss      vss   sg13_lv_nmos w=0.3u l=0.5u    $ stacked, for low leakage

* estimated wire loads
* 2 fF on short logic nets, up to 8 fF on the routing to the capacitors, and
* 5 fF on the timing lines from the timing cell
Cwxp     xp       vss      3f
Cwxn     xn       vss      3f
Cwpp     pp       vss      5f
Cwpn     pn       vss      5f
Cwrp     rp       vss      5f
Cwrn     rn       vss      5f
Cwaop    aop      vss      8f
Cwaon    aon      vss      8f
Cwoutp   outp     vss      8f
Cwoutn   outn     vss      8f
Cwtail   tail     vss      5f
Cwfoot   foot     vss      2f
Cwpcm    pcm      vss      5f
Cwzsp    zsp      vss      1f
Cwzsn    zsn      vss      1f
Cwclamp  clamp    vss      5f
Cwhold   hold     vss      5f
Cwplate  plate    vss      5f
Cwplateb plate_b  vss      5f
.ends preamp_open
