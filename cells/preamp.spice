*==============================================================================
* preamp.spice: auto-zeroed comparator preamplifier stage
*==============================================================================

.subckt preamp vdd vss inp inn outp outn az azb nbias pd
Xstage vdd vss inp inn outp outn az azb nbias pd aop aon aon aop preamp_open
.ends preamp

*------------------------------------------------------------------------------
* Stage with its auto-zero loop brought out
*------------------------------------------------------------------------------
* fbp and fbn are the far ends of the auto-zero switches. The preamp joins
* them to aon and aop, and the loop bench breaks them there.

.subckt preamp_open vdd vss inp inn outp outn az azb nbias pd aop aon fbp fbn

* power-down gates
XMpdp    pdb   pd    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMpdn    pdb   pd    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMbias   nbias pdb   ntail vss   sg13_lv_nmos w=1u   l=0.13u   $ passes nbias, no current
XMbiasz  ntail pd    vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ holds the mirrors off
XMpcz    pcm   pdb   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ holds the loads off
* Tail footer. In power-down the input gates float up to the outputs, which
* the load resistors hold at the supply, and the tail device alone leaked
* 57 nA at ff_hot. The footer stacks a second off device under it.
XMfoot   foot  pdb   vss   vss   sg13_lv_nmos w=10u  l=0.13u   $ wide, for a small drop in the tail

* output release, about 50 ns after az falls
* A 1 uA sink slows only the falling edge of azs, and the low-threshold
* inverter fires near its end. The outputs stay clamped while the gain stage
* settles from the auto-zero switch charge, with both plates still on inn.
XMi1p    azi   az    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMi1n    azi   az    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMs1p    azs   azi   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ fast rise at az
XMs1n    azs   azi   sinks vss   sg13_lv_nmos w=0.3u l=0.13u   $ switch for the sink
XMsinks  sinks ntail vss   vss   sg13_lv_nmos w=0.2u l=1u      $ 1 uA, a tenth of the bias unit
XCdelay  azs   vss   cap_cmim w=5u l=5u                        $ 37 fF, about 35 ns to the threshold
XMt1p    azt   azs   vdd   vdd   sg13_lv_pmos w=0.3u l=0.5u    $ weak, threshold near 0.35 V
XMt1n    azt   azs   vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ strong, threshold near 0.35 V

* clamp gate ramp
* A second 1 uA sink ramps the clamp gate down at about 20 mV/ns, so the
* clamp charge drains to the tail rather than onto the outputs.
XMc0p    azc   azt   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ fast rise at az
XMc0n    azc   azt   sinkc vss   sg13_lv_nmos w=0.3u l=0.13u   $ switch for the sink
XMsinkc  sinkc ntail vss   vss   sg13_lv_nmos w=0.2u l=1u      $ 1 uA, a tenth of the bias unit
XCramp   azc   vss   cap_cmim w=5.2u l=5.2u                    $ 40 fF, sets the ramp

* plate break, after the release
* The low-threshold inverter switches only when the clamps are off, so the
* plates never float while the outputs are clamped. Three more gates give the
* break a sharp edge, so the plates leave inn at one instant.
XMb1p    azbr0 azc   vdd   vdd   sg13_lv_pmos w=0.3u l=0.5u    $ weak, threshold near 0.35 V
XMb1n    azbr0 azc   vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ strong, threshold near 0.35 V
XMb2p    azr0  azbr0 vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMb2n    azr0  azbr0 vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMb3p    azbr  azr0  vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMb3n    azbr  azr0  vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMb4p    azr   azbr  vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ drives six switch gates
XMb4n    azr   azbr  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ drives six switch gates

* plate make, nor(az, azr)
* The plates close on their inputs one gate after the break, and open again
* one gate after az rises.
XMn1p    ncmp  az    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ series pair, twice the width
XMn2p    cmp   azr   ncmp  vdd   sg13_lv_pmos w=1u   l=0.13u   $ series pair, twice the width
XMn1n    cmp   az    vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMn2n    cmp   azr   vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMc1p    cmpb  cmp   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMc1n    cmpb  cmp   vss   vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic

* input plates
* Both plates sit on inn during auto-zero. Transmission gates pass the 0.25
* to 0.75 V input range, the break switches see inn only.
XMsap    pp    cmp   inp   vss   sg13_lv_nmos w=0.5u l=0.13u   $ plate is 45 fF, a few ns
XMsapp   pp    cmpb  inp   vdd   sg13_lv_pmos w=1u   l=0.13u   $ plate is 45 fF, a few ns
XMsan    pn    cmp   inn   vss   sg13_lv_nmos w=0.5u l=0.13u   $ as XMsap
XMsanp   pn    cmpb  inn   vdd   sg13_lv_pmos w=1u   l=0.13u   $ as XMsapp
XMsbp    pp    azr   inn   vss   sg13_lv_nmos w=0.5u l=0.13u   $ holds the plate on inn
XMsbn    pn    azr   inn   vss   sg13_lv_nmos w=0.5u l=0.13u   $ holds the plate on inn

* replica plates
* A mirror image of the plates and their switches, with the inputs swapped,
* so inp and inn carry equal capacitance and take equal switch charge in
* every phase.
XMrap    rp    cmp   inn   vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsap
XMrapp   rp    cmpb  inn   vdd   sg13_lv_pmos w=1u   l=0.13u   $ copy of XMsapp
XMran    rn    cmp   inp   vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsan
XMranp   rn    cmpb  inp   vdd   sg13_lv_pmos w=1u   l=0.13u   $ copy of XMsanp
XMrbp    rp    azr   inp   vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsbp
XMrbn    rn    azr   inp   vss   sg13_lv_nmos w=0.5u l=0.13u   $ copy of XMsbn
XCrp     rp    vss   cap_cmim w=5.5u l=5.5u                    $ 45 fF, as a plate
XCrn     rn    vss   cap_cmim w=5.5u l=5.5u                    $ 45 fF, as a plate

* kick replica on inp
* When the auto-zero switches open, their charge lifts the gates, and the
* plates pass that step to inn. These half-size devices give inp a like step.
XMkn     inp   az    inp   vss   sg13_lv_nmos w=0.5u l=0.13u   $ half of XMfpn
XMkp     inp   azb   inp   vdd   sg13_lv_pmos w=2u   l=0.13u   $ half of XMfpp

* input storage capacitors
XCinp    xp    pp    cap_cmim w=18.3u l=18.3u                  $ 0.5 pF, ten times the gate
XCinn    xn    pn    cap_cmim w=18.3u l=18.3u                  $ 0.5 pF, ten times the gate

* gain stage
* The pmos loads take their gate from the centre of the load resistors. They
* set the output common mode by their own gate voltage, and carry a fixed
* current for the difference, which only the resistors and the output
* resistances load. The gain is about 10 at tt.
XMtail   tail  ntail foot  vss   sg13_lv_nmos w=4u   l=1u      $ 20 uA, twice the bias unit
XM1      aon   xp    tail  vss   sg13_lv_nmos w=10u  l=0.3u    $ weak inversion, gm/id near 20
XM2      aop   xn    tail  vss   sg13_lv_nmos w=10u  l=0.3u    $ weak inversion, gm/id near 20
XMlp     aon   pcm   vdd   vdd   sg13_lv_pmos w=10u  l=0.5u    $ low gate voltage for headroom
XMln     aop   pcm   vdd   vdd   sg13_lv_pmos w=10u  l=0.5u    $ low gate voltage for headroom
XR1      aon   pcm   vss   rhigh w=0.5u l=50u                  $ 150 kOhm, above the output resistances
XR2      aop   pcm   vss   rhigh w=0.5u l=50u                  $ 150 kOhm, above the output resistances

* auto-zero switches
* At ss_cold the gates sit near 0.56 V, where both halves are weak. The wide
* pmos keeps the switch pole above the loop's crossover there.
XMfpn    xp    az    fbp   vss   sg13_lv_nmos w=1u   l=0.13u   $ 70 deg at ss_cold with XMfpp
XMfpp    xp    azb   fbp   vdd   sg13_lv_pmos w=4u   l=0.13u   $ 70 deg at ss_cold with XMfpn
XMfnn    xn    az    fbn   vss   sg13_lv_nmos w=1u   l=0.13u   $ as XMfpn
XMfnp    xn    azb   fbn   vdd   sg13_lv_pmos w=4u   l=0.13u   $ as XMfpp

* output storage capacitors
XCop     outp  aop   cap_cmim w=25.8u l=25.8u                  $ 1 pF, drives the next plates or the latch
XCon     outn  aon   cap_cmim w=25.8u l=25.8u                  $ 1 pF, drives the next plates or the latch

* output clamp to the tail node
XMrp     outp  azc   tail  vss   sg13_lv_nmos w=0.5u l=0.13u   $ 1 pF in a few ns
XMrn     outn  azc   tail  vss   sg13_lv_nmos w=0.5u l=0.13u   $ 1 pF in a few ns

* power-down clamps
XMzp     outp  pd    vss   vss   sg13_lv_nmos w=0.3u l=0.5u    $ long, for low leakage
XMzn     outn  pd    vss   vss   sg13_lv_nmos w=0.3u l=0.5u    $ long, for low leakage

* estimated wire loads
* 2 fF on short logic nets, up to 8 fF on the routing to the capacitors
Cwxp     xp    vss   3f
Cwxn     xn    vss   3f
Cwpp     pp    vss   5f
Cwpn     pn    vss   5f
Cwrp     rp    vss   5f
Cwrn     rn    vss   5f
Cwaop    aop   vss   8f
Cwaon    aon   vss   8f
Cwoutp   outp  vss   8f
Cwoutn   outn  vss   8f
Cwtail   tail  vss   5f
Cwfoot   foot  vss   2f
Cwpcm    pcm   vss   5f
Cwazi    azi   vss   2f
Cwazs    azs   vss   2f
Cwazt    azt   vss   2f
Cwazc    azc   vss   5f
Cwazr    azr   vss   2f
Cwazbr   azbr  vss   2f
Cwazr0   azr0  vss   2f
Cwazbr0  azbr0 vss   2f
Cwcmp    cmp   vss   2f
Cwcmpb   cmpb  vss   2f
.ends preamp_open
