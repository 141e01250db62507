*==============================================================================
* bias.spice: constant-gm reference, vg buffer and vbcm
*==============================================================================

*------------------------------------------------------------------------------
* vg buffer
*------------------------------------------------------------------------------
* A PMOS source follower drives vg, so the decoupling sees the noise of one
* device and no loop. Its gate comes from a filtered reference through an
* NMOS follower. The reference is set by a replica of both followers held
* by an amplifier at the midpoint of vrefp and vcm, so vg follows that
* midpoint at every corner. The follower's source, the replica's output and
* the amplifier's input are ports of their own so that the loop bench can
* break both loops.
.subckt vg_buffer vdd vss pd nbias pbias vrefp vcm sense replica feedback out

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
XMpdbp pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u
XMpdbn pdb    pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMoff1 out    pd     vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMoff3 gate   pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMoff4 rgate  pd     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
* keeps the second stage off, which would otherwise feed mid from vdd
XMoff5 second pdb    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
* Hold the reference and the filtered reference at mid, so that the loop
* wakes within 60 mV of its level. Started from the supply, as the diode
* reference was, held was still 6 mV off when the window closed at ff_hot.
* Once pd falls the gates sit 0.4 V above both ends, so they leak nothing
* into the 10 MOhm filter.
XMpre  held   pdb    mid    vdd    sg13_lv_pmos w=0.3u l=0.13u
XMpref ref    pdb    mid    vdd    sg13_lv_pmos w=0.3u l=0.13u

*------------------------------------------------------------------------------
* Midpoint of the references
*------------------------------------------------------------------------------
* Two equal 2 MOhm resistors, 0.1 uA from vrefp into vcm. They stay
* connected in power-down, because a switch would leave mid floating and
* its 1 MOhm source would then slow the wake by hundreds of nanoseconds.
XRtop  vrefp  mid    vss    rhigh  w=0.5u l=67.5u b=9
XRbot  mid    vcm    vss    rhigh  w=0.5u l=67.5u b=9

*------------------------------------------------------------------------------
* Reference amplifier
*------------------------------------------------------------------------------
* NMOS pair, since mid at 0.7 V leaves a PMOS pair no headroom at 1.08 V.
* A single stage left the replica 6 mV under mid at 1.08 V and 4 mV over
* it at 1.32 V, as its mirror's two drains part with the supply. The second
* stage's PMOS runs at the mirror's density, so both drains sit at one
* level at every supply. Both sinks are long units of one size, because at
* L = 1 um their unequal drain levels spoiled that density by 13%.
XMtail atail  nbias  vss    vss    sg13_lv_nmos w=4u   l=4u  ng=4
* 16 um2 each, about 1 mV of offset per device (one sigma)
XMa1   amirror sense atail  vss    sg13_lv_nmos w=4u   l=4u
XMa2   second mid    atail  vss    sg13_lv_nmos w=4u   l=4u
* wide, so that their low Vsg leaves the pair's drains room at 1.08 V
XMam1  amirror amirror vdd  vdd    sg13_lv_pmos w=8u   l=1u
XMam2  second amirror vdd   vdd    sg13_lv_pmos w=8u   l=1u

* second stage, eight sink units, the current of four mirror devices
XMb    ref    second vdd    vdd    sg13_lv_pmos w=32u  l=1u  ng=4
XMbk   ref    nbias  vss    vss    sg13_lv_nmos w=8u   l=4u  ng=8

* Miller compensation, 1 pF for a crossover near 4 MHz and 74 to 80 degrees
* with the window open; the resistor moves the zero into the left half plane
XCc    second zero   cap_cmim w=26u l=26u
XRz    zero   ref    vss    rppd   w=0.5u l=15u

*------------------------------------------------------------------------------
* Replica followers
*------------------------------------------------------------------------------
* The NMOS follower is an exact copy; the PMOS follower and its source are
* a quarter of the output follower, each in whole fingers of it.
XMrn   pdb    ref    rgate  vss    sg13_lv_nmos w=8u   l=0.25u ng=2
XMrk   rgate  nbias  vss    vss    sg13_lv_nmos w=0.5u l=1u
XMrs   replica pbias vdd    vdd    sg13_lv_pmos w=3.6u l=1u
XMrf   vss    rgate  replica replica sg13_lv_pmos w=40u l=0.25u ng=8

*------------------------------------------------------------------------------
* Reference filter
*------------------------------------------------------------------------------
* After the start-up window the reference reaches held only through 10 MOhm
* on 0.6 pF (27 kHz), which takes the amplifier's and the divider's noise on
* vg from about 250 uV to 74 uV at tt (vg_noise, 100 kHz to 1 GHz). During
* the window the bypass settles held with the loop.
XRslow ref    held   vss    rhigh  w=0.5u l=73.5u b=49
* Bypass, PMOS because held sits at 0.65 V, with a half-size dummy. A 1 um
* switch with a sharp dummy edge moved vg by 0.13 mV at the window's end,
* so both are small and holdb follows hold through long devices.
XMbyp  ref    hold   held   held   sg13_lv_pmos w=0.5u l=0.13u
XMdum  held   holdb  held   held   sg13_lv_pmos w=0.25u l=0.13u
XCheld held   vss    cap_cmim w=20u l=20u

*------------------------------------------------------------------------------
* Start-up window
*------------------------------------------------------------------------------
* 0.5 pF precharged in power-down and discharged through 1 MOhm; the bypass
* stays on until timer falls through the NAND's threshold, 580 ns after
* release at tt, 360 ns at ff_hot and 820 ns at ss_cold. The capacitor hangs
* from vdd so that a supply ramp with pd low also starts the window.
XMtp   timer  pdb    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XRt    timer  tail   vss    rhigh  w=0.5u l=37u b=9
XMtn   tail   pdb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XCt    timer  vdd    cap_cmim w=18u   l=18u
* hold = NAND(timer, pdb); long devices on the slow timer input limit the
* crossing current
XMh1   hold   timer  vdd    vdd    sg13_lv_pmos w=0.3u l=0.5u
XMh2   hold   pdb    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XMh3   hold   timer  stack  vss    sg13_lv_nmos w=0.3u l=0.5u
XMh4   stack  pdb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMhbp  holdb  hold   vdd    vdd    sg13_lv_pmos w=0.3u l=0.5u
XMhbn  holdb  hold   vss    vss    sg13_lv_nmos w=0.15u l=0.5u

*------------------------------------------------------------------------------
* Level shift
*------------------------------------------------------------------------------
* NMOS follower at 2.5 uA, L=0.25u like the output follower so that the two
* gate-source voltages track; its drain on pdb sees no voltage in power-down
XMn    pdb    held   gate   vss    sg13_lv_nmos w=8u   l=0.25u ng=2
XMk    gate   nbias  vss    vss    sg13_lv_nmos w=0.5u l=1u
* Only 0.15 pF on gate. The kick couples about 100 fF of the follower into
* gate, which then clears through the NMOS follower; 0.6 pF there stretched
* the recovery to 10 uV from 99 ns to 124 ns.
XCgate gate   vss    cap_cmim w=10u l=10u

*------------------------------------------------------------------------------
* Output follower
*------------------------------------------------------------------------------
* 24 uA for 0.64 mS, weak inversion, body on its source, so the 0.4 pC kick
* clears to 10 uV in about 100 ns at tt. 5 um fingers, since the model
* loses the current of a single finger wider than about 10 um. The source
* has four fingers so that the replica's source is one of them.
XMs    out    pbias  vdd    vdd    sg13_lv_pmos w=14.4u l=1u ng=4
XMf    vss    gate   feedback feedback sg13_lv_pmos w=160u l=0.25u ng=32
* Decoupling, 7.6 pF, an NMOS in inversion at 0.7 V; vg is pulled to vss in
* power-down, so its oxide then sees no voltage
XCvg   vss    out    vss    vss    sg13_lv_nmos w=250u l=2.5u ng=25

*------------------------------------------------------------------------------
* Estimated wire load
*------------------------------------------------------------------------------
* 5 fF on each local net
Cwref   ref    vss 5f
Cwheld  held   vss 5f
Cwgate  gate   vss 5f
Cwtimer timer  vss 5f
Cwtail  tail   vss 5f
Cwhold  hold   vss 5f
Cwholdb holdb  vss 5f
Cwstack stack  vss 5f
Cwpdb   pdb    vss 5f
Cwmid   mid    vss 5f
Cwatail atail  vss 5f
Cwamir  amirror vss 5f
Cwsec   second vss 5f
Cwzero  zero   vss 5f
Cwrgate rgate  vss 5f
Cwrep   replica vss 5f

.ends vg_buffer

*------------------------------------------------------------------------------
* Bias cell
*------------------------------------------------------------------------------
.subckt bias vdd vss pd vrefp vcm nbias pbias ncas pcas vg vbcm

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
* pdb also supplies the vbcm follower, so its PMOS is wide
XMpdbp pdb   pd    vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
XMpdbn pdb   pd    vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMoff1 nbias pd    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMoff2 pbias pdb   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XMoff3 ncas  pd    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMoff4 pcas  pdb   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XMoff5 vbcm  pd    vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMoff6 rgate pd    vss  vss  sg13_lv_nmos w=0.5u l=0.13u

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------
* The two diodes are the nbias and pbias devices of the convention, so the
* core runs at exactly the 10 uA that every mirror assumes.
XMn1   nbias nbias vss  vss  sg13_lv_nmos w=2u   l=1u
* four times XMn1; Rs, about 12 kOhm, sets 10 uA at tt
XMn2   pbias nbias degen vss sg13_lv_nmos w=8u   l=1u
XRs    degen foot  vss  rppd w=1u l=47u
* Footer, off in power-down. An L=1u NMOS at ff_hot leaks about 14 nA per um
* with its gate at 0 V, and this one sees the whole supply from pbias.
XMfoot foot  pdb   vss  vss  sg13_lv_nmos w=10u  l=0.13u
XMp1   pbias pbias vdd  vdd  sg13_lv_pmos w=6u   l=1u
XMp2   nbias pbias vdd  vdd  sg13_lv_pmos w=6u   l=1u

* Start-up. The weak pull-up, two of the longest devices in series, draws
* 0.3 uA while running; the sense device then holds start near 5 mV.
XMup1  supull pd   vdd  vdd  sg13_lv_pmos w=0.15u l=10u
XMup2  start pd    supull vdd sg13_lv_pmos w=0.15u l=10u
XMsense start nbias vss vss  sg13_lv_nmos w=1u   l=1u
XMkick pbias start vss  vss  sg13_lv_nmos w=0.5u l=0.5u
XMsuoff start pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

*------------------------------------------------------------------------------
* Cascode biases
*------------------------------------------------------------------------------
* ncas = nbias + 1 uA x 120 kOhm, so the folding sinks keep about 0.2 V;
* the diode has the nbias density
XMnc1  ncas  pbias vdd  vdd  sg13_lv_pmos w=0.6u l=1u
XRnc   ncas  ncasd vss  rppd w=0.5u l=230u
XMnc2  ncasd ncasd vss  vss  sg13_lv_nmos w=0.2u l=1u
* pcas = pbias - 2 uA x 150 kOhm, so the op-amp's mirror devices keep 0.2 V
* even at ss_cold, where the pbias diode takes most of the 1.08 V
XMpc1  pcas  nbias vss  vss  sg13_lv_nmos w=0.4u l=1u
XRpc   pcasd pcas  vss  rppd w=0.5u l=288u
XMpc2  pcasd pcasd vdd  vdd  sg13_lv_pmos w=1.2u l=1u

*------------------------------------------------------------------------------
* vbcm
*------------------------------------------------------------------------------
* Replica: 4 uA through a diode and 75 kOhm, 0.3 V at tt and rising with
* temperature, which leaves the input pair's tail its headroom at ss_cold.
* The gate is left unfiltered, because a filter slow enough to quieten it
* would leave vbcm drifting for microseconds after release.
XMrp   rgate pbias vdd  vdd  sg13_lv_pmos w=2.4u l=1u
XMrn   rgate rgate rsrc vss  sg13_lv_nmos w=1.6u l=1u
XRb    rsrc  vss   vss  rppd w=0.5u l=144u
* Follower at the replica density gives vbcm near rsrc. Its 30 uA set how
* fast vbcm recovers from the charge that the op-amp's input pair couples in
* at each read, which at 6 uA still held G 1.6 mV off at the strobe. Its
* drain sits on pdb so that it sees no voltage in power-down.
XMfol  pdb   rgate vbcm vss  sg13_lv_nmos w=12u  l=1u
XMfsk  vbcm  nbias vss  vss  sg13_lv_nmos w=6u   l=1u
* vbcm decoupling, about 10 pF, an NMOS like the one on vg
XCbcm  vss   vbcm  vss  vss  sg13_lv_nmos w=400u l=2.5u ng=40

*------------------------------------------------------------------------------
* vg buffer
*------------------------------------------------------------------------------
Xvgbuf vdd   vss   pd   nbias pbias vrefp vcm replica replica vg vg vg_buffer

*------------------------------------------------------------------------------
* Estimated wire load
*------------------------------------------------------------------------------
* 10 fF on the long bias lines, 5 fF on the local nets
Cwnb    nbias  vss 10f
Cwpb    pbias  vss 10f
Cwnc    ncas   vss 10f
Cwpc    pcas   vss 10f
Cwdeg   degen  vss 5f
Cwfoot  foot   vss 5f
Cwst    start  vss 5f
Cwsp    supull vss 5f
Cwrg    rgate  vss 5f
Cwrs    rsrc   vss 5f
Cwncd   ncasd  vss 5f
Cwpcd   pcasd  vss 5f
Cwpdb   pdb    vss 5f

.ends bias
