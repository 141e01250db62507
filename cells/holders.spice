*==============================================================================
* holders.spice: sample, residue holders and auto-zero capacitors
*==============================================================================
* The top plate of every holder is the one parked on vg and moved to mid,
* because it carries the smaller stray. Every switch on vg is PMOS alone:
* at 0.7 V an NMOS conducts little, and its channel charge at turn-off
* escapes its dummy, which the gate driver turns on first.

.subckt holders vdd vss vin vcm vbcm vg g mid out inn
+ sample_top sample_top_b sample_bottom sample_bottom_b read_c1 read_c1_b
+ park_top_c4 park_top_c4_b read_top_c4 read_top_c4_b out_c4 out_c4_b
+ park_top_c5 park_top_c5_b read_top_c5 read_top_c5_b out_c5 out_c5_b
+ mid_reset mid_reset_b zero_g zero_g_b zero_loop zero_loop_b zero_inn zero_inn_b shift_charge shift_charge_b

*------------------------------------------------------------------------------
* Capacitors
*------------------------------------------------------------------------------
* C1, C4, C5 2 pF: kT/C 45 uV at 85 C, ratios never enter the code
XC1  top_1     bottom_1  cap_cmim w=36.5u l=36.5u
XC4  top_4     bottom_4  cap_cmim w=36.5u l=36.5u
XC5  top_5     bottom_5  cap_cmim w=36.5u l=36.5u
* Cos 4 pF: auto-zero kT/C 32 uV at 85 C, top plate on the op-amp input
XCOS inn       g         cap_cmim w=51.6u l=51.6u
* Cls 2 pF: keeps the auto-zero feedback factor near 1/3
XCLS shift_top shift_bottom cap_cmim w=36.5u l=36.5u

*------------------------------------------------------------------------------
* Sample C1
*------------------------------------------------------------------------------
* top to vg opens first and sets the charge, PMOS with a half-width dummy
* like the park switches
XSTP   top_1        sample_top_b     vg           vdd sg13_lv_pmos w=1u l=0.13u
XSTDP  top_1        sample_top       top_1        vdd sg13_lv_pmos w=0.5u l=0.13u
* bottom to vin, 0.5 to 0.9 V
XSBN   bottom_1     sample_bottom    vin          vss sg13_lv_nmos w=1u l=0.13u
XSBP   bottom_1     sample_bottom_b  vin          vdd sg13_lv_pmos w=1u l=0.13u
* first read of each pass
XR1N   top_1        read_c1          mid          vss sg13_lv_nmos w=1u l=0.13u
XR1P   top_1        read_c1_b        mid          vdd sg13_lv_pmos w=1u l=0.13u
XR1DN  top_1        read_c1_b        top_1        vss sg13_lv_nmos w=1u l=0.13u
XR1DP  top_1        read_c1          top_1        vdd sg13_lv_pmos w=1u l=0.13u
* bottom on out, 4 um like C4's for the read loop's margin
XO1N   bottom_1     read_c1          out          vss sg13_lv_nmos w=4u l=0.13u
XO1P   bottom_1     read_c1_b        out          vdd sg13_lv_pmos w=4u l=0.13u

*------------------------------------------------------------------------------
* Holder C4
*------------------------------------------------------------------------------
* The park dummies are 2.03 um, a little over half of 4 um. With the 150 ps
* edges of the sequencer's cells, half-width dummies left d at -36 uV at
* ff_hot, and d moves by 0.6 to 0.8 uV per nm of their width.
* top to vg, opens first; 4 um so the plate settles from its read level
* to 1 uV within the park, PMOS alone with a dummy
XP4P   top_4        park_top_c4_b    vg           vdd sg13_lv_pmos w=4u l=0.13u
XP4DP  top_4        park_top_c4      top_4        vdd sg13_lv_pmos w=2.03u l=0.13u
XR4N   top_4        read_top_c4      mid          vss sg13_lv_nmos w=1u l=0.13u
XR4P   top_4        read_top_c4_b    mid          vdd sg13_lv_pmos w=1u l=0.13u
XR4DN  top_4        read_top_c4_b    top_4        vss sg13_lv_nmos w=1u l=0.13u
XR4DP  top_4        read_top_c4      top_4        vdd sg13_lv_pmos w=1u l=0.13u
* Bottom on out for both park and read, 0.25 to 0.75 V. A 1 um gate there is
* up to 47 kOhm at ss_cold, the largest of the read path's series resistances
* and a pole near the read loop's crossover.
XO4N   bottom_4     out_c4           out          vss sg13_lv_nmos w=4u l=0.13u
XO4P   bottom_4     out_c4_b         out          vdd sg13_lv_pmos w=4u l=0.13u

*------------------------------------------------------------------------------
* Holder C5
*------------------------------------------------------------------------------
* top to vg, opens first; 4 um so the plate settles from its read level
* to 1 uV within the park, PMOS alone with a dummy
XP5P   top_5        park_top_c5_b    vg           vdd sg13_lv_pmos w=4u l=0.13u
XP5DP  top_5        park_top_c5      top_5        vdd sg13_lv_pmos w=2.03u l=0.13u
XR5N   top_5        read_top_c5      mid          vss sg13_lv_nmos w=1u l=0.13u
XR5P   top_5        read_top_c5_b    mid          vdd sg13_lv_pmos w=1u l=0.13u
XR5DN  top_5        read_top_c5_b    top_5        vss sg13_lv_nmos w=1u l=0.13u
XR5DP  top_5        read_top_c5      top_5        vdd sg13_lv_pmos w=1u l=0.13u
* bottom on out, 4 um like C4's
XO5N   bottom_5     out_c5           out          vss sg13_lv_nmos w=4u l=0.13u
XO5P   bottom_5     out_c5_b         out          vdd sg13_lv_pmos w=4u l=0.13u

*------------------------------------------------------------------------------
* Reset and auto-zero
*------------------------------------------------------------------------------
* mid to vg, minimum width because its charge stays on mid for the read
XMRP   mid          mid_reset_b      vg           vdd sg13_lv_pmos w=0.3u l=0.13u
XMRDP  mid          mid_reset        mid          vdd sg13_lv_pmos w=0.15u l=0.13u
* G to vg through a wide gate on mid_reset and a narrow one that opens last,
* at c1b, after the read capacitor's bottom plate has joined G
XZCP   g            mid_reset_b      vg           vdd sg13_lv_pmos w=4u l=0.13u
XZGP   g            zero_g_b         vg           vdd sg13_lv_pmos w=0.3u l=0.13u
XZGDP  g            zero_g           g            vdd sg13_lv_pmos w=0.15u l=0.13u
* Cls to out, wide because out sits at 0.5 V in auto-zero, where a 1 um gate
* is 45 kOhm at ss_cold
XZLN   shift_bottom zero_loop        out          vss sg13_lv_nmos w=2u l=0.13u
XZLP   shift_bottom zero_loop_b      out          vdd sg13_lv_pmos w=4u l=0.13u
* inn side on its own control, which also holds inn at vbcm while idle; its
* charge on inn shifts G for every read, so it is small and has a dummy,
* whose driver turns it on only after the switch has opened
XZIN   shift_top    zero_inn         inn          vss sg13_lv_nmos w=0.3u l=0.13u
XZID   inn          zero_inn_b       inn          vss sg13_lv_nmos w=0.15u l=0.13u
* Cls precharged to vcm - vbcm during each read
XSHN   shift_bottom shift_charge     vcm          vss sg13_lv_nmos w=1u l=0.13u
XSHP   shift_bottom shift_charge_b   vcm          vdd sg13_lv_pmos w=1u l=0.13u
XSVN   shift_top    shift_charge     vbcm         vss sg13_lv_nmos w=1u l=0.13u

*------------------------------------------------------------------------------
* Top-plate stray matching
*------------------------------------------------------------------------------
* Each top plate carries the stray of mid: six more switch drains, off, and
* a small MIM for the longer wiring of mid. Its step then grows by the share
* that the read capacitor loses to mid.
*
* On top of that, each top plate carries a replica of the junctions on a pair
* capacitor's top plate, 7 um of NMOS and 23 um of PMOS drain (both ends of
* each replica device sit on the plate). The pairs lose 1.6% of R to those
* junctions when their bottom plates move from the references to vg, and the
* replica raises the read gain by the same share with the same junctions at
* every corner. The MIM is 6.6 um square, not 3.3 um, because the drawn
* halver's wiring on mid and on the top plates took a further 2.3% of read
* gain. It tracks the pair capacitors over the corners.
XD1N1  top_1        vss              top_1        vss sg13_lv_nmos w=1u l=0.13u
XD1N2  top_1        vss              top_1        vss sg13_lv_nmos w=1u l=0.13u
XD1N3  top_1        vss              top_1        vss sg13_lv_nmos w=1u l=0.13u
XD1P1  top_1        vdd              top_1        vdd sg13_lv_pmos w=1u l=0.13u
XD1P2  top_1        vdd              top_1        vdd sg13_lv_pmos w=1u l=0.13u
XD1P3  top_1        vdd              top_1        vdd sg13_lv_pmos w=1u l=0.13u
XD1C   top_1        vss              cap_cmim     w=6.6u l=6.6u
XD1NR  top_1        vss              top_1        vss sg13_lv_nmos w=3.5u l=0.13u
XD1PR  top_1        vdd              top_1        vdd sg13_lv_pmos w=11.5u l=0.13u
XD4N1  top_4        vss              top_4        vss sg13_lv_nmos w=1u l=0.13u
XD4N2  top_4        vss              top_4        vss sg13_lv_nmos w=1u l=0.13u
XD4N3  top_4        vss              top_4        vss sg13_lv_nmos w=1u l=0.13u
XD4P1  top_4        vdd              top_4        vdd sg13_lv_pmos w=1u l=0.13u
XD4P2  top_4        vdd              top_4        vdd sg13_lv_pmos w=1u l=0.13u
XD4P3  top_4        vdd              top_4        vdd sg13_lv_pmos w=1u l=0.13u
XD4C   top_4        vss              cap_cmim     w=6.6u l=6.6u
XD4NR  top_4        vss              top_4        vss sg13_lv_nmos w=3.5u l=0.13u
XD4PR  top_4        vdd              top_4        vdd sg13_lv_pmos w=11.5u l=0.13u
XD5N1  top_5        vss              top_5        vss sg13_lv_nmos w=1u l=0.13u
XD5N2  top_5        vss              top_5        vss sg13_lv_nmos w=1u l=0.13u
XD5N3  top_5        vss              top_5        vss sg13_lv_nmos w=1u l=0.13u
XD5P1  top_5        vdd              top_5        vdd sg13_lv_pmos w=1u l=0.13u
XD5P2  top_5        vdd              top_5        vdd sg13_lv_pmos w=1u l=0.13u
XD5P3  top_5        vdd              top_5        vdd sg13_lv_pmos w=1u l=0.13u
XD5C   top_5        vss              cap_cmim     w=6.6u l=6.6u
XD5NR  top_5        vss              top_5        vss sg13_lv_nmos w=3.5u l=0.13u
XD5PR  top_5        vdd              top_5        vdd sg13_lv_pmos w=11.5u l=0.13u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* mid and G run across the array, out also reaches the comparator
CWMID mid      vss 20f
CWG   g        vss 20f
CWOUT out      vss 50f
CWINN inn      vss 5f
CWT1  top_1    vss 5f
CWT4  top_4    vss 5f
CWT5  top_5    vss 5f
CWB1  bottom_1 vss 10f
CWB4  bottom_4 vss 10f
CWB5  bottom_5 vss 10f
.ends holders
