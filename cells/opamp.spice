*==============================================================================
* opamp.spice: folded-cascode two-stage op-amp
*==============================================================================

.subckt opamp vdd vss inn inp out nbias pbias ncas pcas pd

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
XMpdbp  pdb    pd     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
XMpdbn  pdb    pd     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMoff1  out1   pd     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMoff2  boost  pd     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMoff3  mirror pdb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMoff4  out    pd     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMoff5  plocal pdb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u

*------------------------------------------------------------------------------
* Input pair and tail
*------------------------------------------------------------------------------
* tail 10 uA, the pbias device itself
XMtail  tail   pbias  vdd   vdd  sg13_lv_pmos w=6u   l=1u
* 1 um2 gates keep the gate leakage into inn near 5 pA at ff_hot
XMinn   foldl  inn    tail  tail sg13_lv_pmos w=3u   l=0.35u
XMinp   foldr  inp    tail  tail sg13_lv_pmos w=3u   l=0.35u

*------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
*------------------------------------------------------------------------------
* sinks 10 uA each, the nbias device itself
XMsinkl foldl  nbias  vss   vss  sg13_lv_nmos w=2u   l=1u
XMsinkr foldr  nbias  vss   vss  sg13_lv_nmos w=2u   l=1u
* cascodes 5 uA each in weak inversion, for a low saturation voltage
XMcasl  mirror ncas   foldl vss  sg13_lv_nmos w=4u   l=1u
XMcasr  out1   boost  foldr vss  sg13_lv_nmos w=4u   l=1u

* Regulated cascode on the output side. The kit NMOS gives gm/gds of only
* 25 to 35, and a plain cascode leaves the gain at 75 dB at tt. The booster
* runs at 1 uA in weak inversion, so that foldr sits low enough for out1.
XMboost boost  foldr  vss   vss  sg13_lv_nmos w=4u   l=1u
XMbload boost  pbias  vdd   vdd  sg13_lv_pmos w=0.6u l=1u

*------------------------------------------------------------------------------
* PMOS cascode mirror
*------------------------------------------------------------------------------
* 5 uA at the pbias density
XMtopl  topl   mirror vdd   vdd  sg13_lv_pmos w=3u   l=1u
XMtopr  topr   mirror vdd   vdd  sg13_lv_pmos w=3u   l=1u
* wide cascodes for a low gate-source voltage, the headroom at ss_cold
XMtcasl mirror pcas   topl  vdd  sg13_lv_pmos w=8u   l=0.5u
XMtcasr out1   pcas   topr  vdd  sg13_lv_pmos w=8u   l=0.5u

*------------------------------------------------------------------------------
* Second stage and compensation
*------------------------------------------------------------------------------
* The load mirrors a local 5 uA diode, not pbias. Its gate-drain capacitance
* then returns the charge of each output step to vdd, instead of kicking the
* shared pbias line and, through the replica, vbcm and vg.
XMlocn  plocal nbias  vss   vss  sg13_lv_nmos w=1u   l=1u
XMlocp  plocal plocal vdd   vdd  sg13_lv_pmos w=3u   l=1u
* 120 uA for gm near 1.2 mS, which keeps the second pole above 3 times the
* crossover with 2.2 pF at out
XMdrive out    out1   vss   vss  sg13_lv_nmos w=24u  l=1u ng=4
XMload  out    plocal vdd   vdd  sg13_lv_pmos w=72u  l=1u ng=6
* Miller capacitor of 0.49 pF for a read-loop crossover near 14 MHz at tt;
* the 6 kOhm nulling resistor puts the zero near the second pole
XRzero  out1   zero   vss   rppd w=1u l=24u
XCmill  zero   out    cap_cmim w=18u l=18u

.ends opamp
