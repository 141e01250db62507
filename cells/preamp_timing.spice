*==============================================================================
* preamp_timing.spice: release timing of both preamplifier stages
*==============================================================================
* One chain releases both stages, since a 1 uA sink of 0.2 um2 in each stage
* would release the two stages up to 20 ns apart at ss_cold with mismatch.
* The second stage's plates stay on the first stage's outputs, which the
* clamps hold equal during auto-zero, so only the first stage's plates move.

.subckt preamp_timing vdd vss az clamp hold plate plate_b second_az second_az_b nbias pd

* power-down gates
XMpdp    pdb      pd       vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMpdn    pdb      pd       vss      vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMbias   nbias    pdb      ntail    vss   sg13_lv_nmos w=1u   l=0.13u   $ passes nbias, no current
XMbiasz  ntail    pd       vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ holds the sinks off

* second stage's auto-zero, a few ns late
* The second stage's auto-zero switches kick its plates, and with them the
* first stage's outputs. Opening them after the first stage's switches keeps
* that kick out of the first stage's stored gates, where it would leave
* 0.18 mV at ff_hot. Like the switch drivers, the complement leads.
XMa1p    az1      az       vdd      vdd   sg13_lv_pmos w=0.5u l=0.5u    $ slow, for the delay
XMa1n    az1      az       vss      vss   sg13_lv_nmos w=0.3u l=0.5u    $ slow, for the delay
XCa1     az1      vss      cap_cmim w=3u l=3u                           $ 14 fF, about 1 ns at tt
XMa2p    az2      az1      vdd      vdd   sg13_lv_pmos w=0.5u l=0.5u    $ slow, for the delay
XMa2n    az2      az1      vss      vss   sg13_lv_nmos w=0.3u l=0.5u    $ slow, for the delay
XCa2     az2      vss      cap_cmim w=3u l=3u                           $ 14 fF, about 1 ns at tt
XMa3p    second_az_b az2   vdd      vdd   sg13_lv_pmos w=2u   l=0.13u   $ 5 um of pmos switch gates
XMa3n    second_az_b az2   vss      vss   sg13_lv_nmos w=1u   l=0.13u   $ 5 um of pmos switch gates
XMa4p    second_az second_az_b vdd  vdd   sg13_lv_pmos w=2u   l=0.13u   $ 10 um of nmos switch gates
XMa4n    second_az second_az_b vss  vss   sg13_lv_nmos w=1u   l=0.13u   $ 10 um of nmos switch gates

* clamp release, about 50 ns after az falls
* A 1 uA sink slows only the falling edge of azs, and the low-threshold
* inverter fires near its end. The outputs stay clamped while the gain stages
* settle from the auto-zero switch charge, with the plates still on inn.
XMi1p    azi      az       vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMi1n    azi      az       vss      vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMs1p    azs      azi      vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ fast rise at az
XMs1n    azs      azi      sinks    vss   sg13_lv_nmos w=0.3u l=0.13u   $ switch for the sink
XMsinks  sinks    ntail    vss      vss   sg13_lv_nmos w=0.2u l=1u      $ 1 uA, a tenth of the bias unit
XCdelay  azs      vss      cap_cmim w=5u l=5u                           $ 37 fF, about 35 ns to the threshold
XMt1p    azt      azs      vdd      vdd   sg13_lv_pmos w=0.3u l=0.5u    $ weak, threshold near 0.35 V
XMt1n    azt      azs      vss      vss   sg13_lv_nmos w=1u   l=0.13u   $ strong, threshold near 0.35 V

* clamp gate ramp
* A second 1 uA sink ramps the clamp gates down at about 20 mV/ns, so the
* clamp charge drains to the tails rather than onto the outputs.
XMc0p    clamp    azt      vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ fast rise at az
XMc0n    clamp    azt      sinkc    vss   sg13_lv_nmos w=0.3u l=0.13u   $ switch for the sink
XMsinkc  sinkc    ntail    vss      vss   sg13_lv_nmos w=0.2u l=1u      $ 1 uA, a tenth of the bias unit
XCramp   clamp    vss      cap_cmim w=5.2u l=5.2u                       $ 40 fF, sets the ramp

* plates leave inn, after the release
* The low-threshold inverter switches only when the clamps are off, so the
* plates never float while the outputs are clamped. Three more gates give the
* break a sharp edge, so the plates leave inn at one instant.
XMb1p    azbr0    clamp    vdd      vdd   sg13_lv_pmos w=0.3u l=0.5u    $ weak, threshold near 0.35 V
XMb1n    azbr0    clamp    vss      vss   sg13_lv_nmos w=1u   l=0.13u   $ strong, threshold near 0.35 V
XMb2p    azr0     azbr0    vdd      vdd   sg13_lv_pmos w=0.5u l=0.13u   $ logic
XMb2n    azr0     azbr0    vss      vss   sg13_lv_nmos w=0.3u l=0.13u   $ logic
XMb3p    azbr     azr0     vdd      vdd   sg13_lv_pmos w=1u   l=0.13u   $ drives the last stage
XMb3n    azbr     azr0     vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ drives the last stage
XMb4p    hold     azbr     vdd      vdd   sg13_lv_pmos w=6u   l=0.13u   $ four holds and two ties, 24 um
XMb4n    hold     azbr     vss      vss   sg13_lv_nmos w=3u   l=0.13u   $ four holds and two ties, 24 um

* plates join their inputs, nor(az, hold)
* The plates close on their inputs one gate after they leave inn, and open
* again one gate after az rises.
XMn1p    nsp      az       vdd      vdd   sg13_lv_pmos w=2u   l=0.13u   $ series pair, four switch gates
XMn2p    plate    hold     nsp      vdd   sg13_lv_pmos w=2u   l=0.13u   $ series pair, four switch gates
XMn1n    plate    az       vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ four switch gates
XMn2n    plate    hold     vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ four switch gates
XMc1p    plate_b  plate    vdd      vdd   sg13_lv_pmos w=1u   l=0.13u   $ four switch gates
XMc1n    plate_b  plate    vss      vss   sg13_lv_nmos w=0.5u l=0.13u   $ four switch gates

* estimated wire loads
Cwazi    azi      vss      2f
Cwazs    azs      vss      2f
Cwazt    azt      vss      2f
Cwazbr0  azbr0    vss      2f
Cwazr0   azr0     vss      2f
Cwazbr   azbr     vss      2f
Cwnsp    nsp      vss      1f
Cwaz1    az1      vss      2f
Cwaz2    az2      vss      2f
.ends preamp_timing
