*==============================================================================
* latch.spice: StrongARM latch with NAND set-reset latch
*==============================================================================

.subckt latch vdd vss inp inn clk q qb

* clock inverter
XMckp    clkb  clk   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u   $ drives the tail and four resets
XMckn    clkb  clk   vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ drives the tail and four resets

* tail and input pair
* The inputs rest near 0.4 V, the preamplifier's tail level, which suits pmos.
* A weak tail stretches the integration, so the input pair and not the
* regeneration devices sets the offset.
XMtail   tail  clkb  vdd   vdd   sg13_lv_pmos w=0.3u l=1u      $ starved, offset 3.4 down to 1.2 mV
* The input pair is drawn as four fingers of 10 um, since a single
* sg13_lv_pmos finger wider than about 10 um carries far less than its
* current in the kit's model.
XM1      p1    inp   tail  vdd   sg13_lv_pmos w=40u  l=1u ng=4 $ 40 um2, 0.35 mV per device
XM2      p2    inn   tail  vdd   sg13_lv_pmos w=40u  l=1u ng=4 $ 40 um2, 0.35 mV per device

* regeneration
XM3      x1    x2    p1    vdd   sg13_lv_pmos w=2u   l=0.13u   $ fast regeneration
XM4      x2    x1    p2    vdd   sg13_lv_pmos w=2u   l=0.13u   $ fast regeneration
XM5      x1    x2    vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ fast regeneration
XM6      x2    x1    vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ fast regeneration

* reset low while clk is low
XMr1     p1    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ resets in well under 50 ns
XMr2     p2    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ resets in well under 50 ns
XMr3     x1    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ resets in well under 50 ns
XMr4     x2    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ resets in well under 50 ns

* output inverters
* They keep the state-dependent load of the set-reset latch off x1 and x2.
XMi1p    rb    x1    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ small load on x1
XMi1n    rb    x1    vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ small load on x1
XMi2p    sb    x2    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ small load on x2
XMi2n    sb    x2    vss   vss   sg13_lv_nmos w=0.5u l=0.13u   $ small load on x2

* set-reset latch, q = nand(sb, qb), qb = nand(rb, q)
XMq1p    q     sb    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ drives the sequencer input
XMq2p    q     qb    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ drives the sequencer input
XMq1n    q     sb    nq    vss   sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMq2n    nq    qb    vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMb1p    qb    rb    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ as XMq1p
XMb2p    qb    q     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u   $ as XMq2p
XMb1n    qb    rb    nqb   vss   sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMb2n    nqb   q     vss   vss   sg13_lv_nmos w=1u   l=0.13u   $ series pair

* estimated wire loads
* 3 fF on the internal nodes, 5 fF on the outputs
Cwtail   tail  vss   3f
Cwp1     p1    vss   3f
Cwp2     p2    vss   3f
Cwx1     x1    vss   3f
Cwx2     x2    vss   3f
Cwclkb   clkb  vss   3f
Cwq      q     vss   5f
Cwqb     qb    vss   5f
.ends latch
