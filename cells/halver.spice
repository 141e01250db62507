*==============================================================================
* halver.spice: reference pairs CA/CB and CC/CD with their switches
*==============================================================================
* Every top plate carries the same gates, dummies and wire, so the strays of
* the two capacitors of a pair, and of the two pairs, match.

.subckt halver vdd vss vrefp vcm vg g mid
+ load_a load_a_b refbottom_a refbottom_a_b vgbottom_a vgbottom_a_b short_a short_a_b read_a read_a_b mid_a mid_a_b
+ load_b load_b_b refbottom_b refbottom_b_b vgbottom_b vgbottom_b_b short_b short_b_b read_b read_b_b mid_b mid_b_b
+ load_c load_c_b refbottom_c refbottom_c_b vgbottom_c vgbottom_c_b short_c short_c_b read_c read_c_b mid_c mid_c_b
+ load_d load_d_b refbottom_d refbottom_d_b vgbottom_d vgbottom_d_b short_d short_d_b read_d read_d_b mid_d mid_d_b
+ share_pos share_pos_b share_neg share_neg_b

*------------------------------------------------------------------------------
* Capacitors
*------------------------------------------------------------------------------
* 2 pF each: kT/C of a halving 45 uV at 85 C, mismatch 0.03% in 1332 um2
XCA top_a bottom_a cap_cmim w=36.5u l=36.5u
XCB top_b bottom_b cap_cmim w=36.5u l=36.5u
XCC top_c bottom_c cap_cmim w=36.5u l=36.5u
XCD top_d bottom_d cap_cmim w=36.5u l=36.5u

*------------------------------------------------------------------------------
* Positive pair CA
*------------------------------------------------------------------------------
* top to vrefp, 2 um to load 2 pF within the 150 ns of setup; the dummies
* cancel its charge, which differs between the pairs at 0.9 and 0.5 V
XLAN   top_a        load_a           vrefp        vss sg13_lv_nmos w=2u l=0.13u
XLAP   top_a        load_a_b         vrefp        vdd sg13_lv_pmos w=2u l=0.13u
XLADN  top_a        load_a_b         top_a        vss sg13_lv_nmos w=1u l=0.13u
XLADP  top_a        load_a           top_a        vdd sg13_lv_pmos w=1u l=0.13u
* bottom to vcm, 4 um for the 50 ns first halving at the references
XRAN   bottom_a     refbottom_a      vcm          vss sg13_lv_nmos w=4u l=0.13u
XRAP   bottom_a     refbottom_a_b    vcm          vdd sg13_lv_pmos w=4u l=0.13u
* bottom to vg at 0.7 V, 8 um so the bottom plates follow a 50 ns halving;
* PMOS alone, because an NMOS conducts little at 0.7 V. Its charge at
* turn-off drains through zero_g, which still holds G and the joined bottom
* plate, and the half-width dummy takes back most of it.
XVAP   bottom_a     vgbottom_a_b     vg           vdd sg13_lv_pmos w=8u l=0.13u
XVADP  bottom_a     vgbottom_a       bottom_a     vdd sg13_lv_pmos w=4u l=0.13u
* top to bottom, 4 um to reset in 50 ns with the bottom plate on vg; PMOS
* alone, since an NMOS at 0.7 V left its charge past its dummy and put
* 13 uV on every halving, which reached each later read like d
XSAP   top_a        short_a_b        bottom_a     vdd sg13_lv_pmos w=4u l=0.13u
XSADP  top_a        short_a          top_a        vdd sg13_lv_pmos w=2u l=0.13u
* read, top to mid and bottom to G while both are still held at vg; both
* ends of each gate join one floating node, so full-width dummies return
* its channel charge
XGAN   bottom_a     read_a           g            vss sg13_lv_nmos w=1u l=0.13u
XGAP   bottom_a     read_a_b         g            vdd sg13_lv_pmos w=1u l=0.13u
XGADN  bottom_a     read_a_b         bottom_a     vss sg13_lv_nmos w=1u l=0.13u
XGADP  bottom_a     read_a           bottom_a     vdd sg13_lv_pmos w=1u l=0.13u
XMAN   top_a        mid_a            mid          vss sg13_lv_nmos w=1u l=0.13u
XMAP   top_a        mid_a_b          mid          vdd sg13_lv_pmos w=1u l=0.13u
XMADN  top_a        mid_a_b          top_a        vss sg13_lv_nmos w=1u l=0.13u
XMADP  top_a        mid_a            top_a        vdd sg13_lv_pmos w=1u l=0.13u

*------------------------------------------------------------------------------
* Positive pair CB
*------------------------------------------------------------------------------
XLBN   top_b        load_b           vrefp        vss sg13_lv_nmos w=2u l=0.13u
XLBP   top_b        load_b_b         vrefp        vdd sg13_lv_pmos w=2u l=0.13u
XLBDN  top_b        load_b_b         top_b        vss sg13_lv_nmos w=1u l=0.13u
XLBDP  top_b        load_b           top_b        vdd sg13_lv_pmos w=1u l=0.13u
XRBN   bottom_b     refbottom_b      vcm          vss sg13_lv_nmos w=4u l=0.13u
XRBP   bottom_b     refbottom_b_b    vcm          vdd sg13_lv_pmos w=4u l=0.13u
XVBP   bottom_b     vgbottom_b_b     vg           vdd sg13_lv_pmos w=8u l=0.13u
XVBDP  bottom_b     vgbottom_b       bottom_b     vdd sg13_lv_pmos w=4u l=0.13u
XSBP   top_b        short_b_b        bottom_b     vdd sg13_lv_pmos w=4u l=0.13u
XSBDP  top_b        short_b          top_b        vdd sg13_lv_pmos w=2u l=0.13u
XGBN   bottom_b     read_b           g            vss sg13_lv_nmos w=1u l=0.13u
XGBP   bottom_b     read_b_b         g            vdd sg13_lv_pmos w=1u l=0.13u
XGBDN  bottom_b     read_b_b         bottom_b     vss sg13_lv_nmos w=1u l=0.13u
XGBDP  bottom_b     read_b           bottom_b     vdd sg13_lv_pmos w=1u l=0.13u
XMBN   top_b        mid_b            mid          vss sg13_lv_nmos w=1u l=0.13u
XMBP   top_b        mid_b_b          mid          vdd sg13_lv_pmos w=1u l=0.13u
XMBDN  top_b        mid_b_b          top_b        vss sg13_lv_nmos w=1u l=0.13u
XMBDP  top_b        mid_b            top_b        vdd sg13_lv_pmos w=1u l=0.13u

*------------------------------------------------------------------------------
* Negative pair CC
*------------------------------------------------------------------------------
* top to vcm and bottom to vrefp, so the pair holds -Vr
XLCN   top_c        load_c           vcm          vss sg13_lv_nmos w=2u l=0.13u
XLCP   top_c        load_c_b         vcm          vdd sg13_lv_pmos w=2u l=0.13u
XLCDN  top_c        load_c_b         top_c        vss sg13_lv_nmos w=1u l=0.13u
XLCDP  top_c        load_c           top_c        vdd sg13_lv_pmos w=1u l=0.13u
XRCN   bottom_c     refbottom_c      vrefp        vss sg13_lv_nmos w=4u l=0.13u
XRCP   bottom_c     refbottom_c_b    vrefp        vdd sg13_lv_pmos w=4u l=0.13u
XVCP   bottom_c     vgbottom_c_b     vg           vdd sg13_lv_pmos w=8u l=0.13u
XVCDP  bottom_c     vgbottom_c       bottom_c     vdd sg13_lv_pmos w=4u l=0.13u
XSCP   top_c        short_c_b        bottom_c     vdd sg13_lv_pmos w=4u l=0.13u
XSCDP  top_c        short_c          top_c        vdd sg13_lv_pmos w=2u l=0.13u
XGCN   bottom_c     read_c           g            vss sg13_lv_nmos w=1u l=0.13u
XGCP   bottom_c     read_c_b         g            vdd sg13_lv_pmos w=1u l=0.13u
XGCDN  bottom_c     read_c_b         bottom_c     vss sg13_lv_nmos w=1u l=0.13u
XGCDP  bottom_c     read_c           bottom_c     vdd sg13_lv_pmos w=1u l=0.13u
XMCN   top_c        mid_c            mid          vss sg13_lv_nmos w=1u l=0.13u
XMCP   top_c        mid_c_b          mid          vdd sg13_lv_pmos w=1u l=0.13u
XMCDN  top_c        mid_c_b          top_c        vss sg13_lv_nmos w=1u l=0.13u
XMCDP  top_c        mid_c            top_c        vdd sg13_lv_pmos w=1u l=0.13u

*------------------------------------------------------------------------------
* Negative pair CD
*------------------------------------------------------------------------------
XLDN   top_d        load_d           vcm          vss sg13_lv_nmos w=2u l=0.13u
XLDP   top_d        load_d_b         vcm          vdd sg13_lv_pmos w=2u l=0.13u
XLDDN  top_d        load_d_b         top_d        vss sg13_lv_nmos w=1u l=0.13u
XLDDP  top_d        load_d           top_d        vdd sg13_lv_pmos w=1u l=0.13u
XRDN   bottom_d     refbottom_d      vrefp        vss sg13_lv_nmos w=4u l=0.13u
XRDP   bottom_d     refbottom_d_b    vrefp        vdd sg13_lv_pmos w=4u l=0.13u
XVDP   bottom_d     vgbottom_d_b     vg           vdd sg13_lv_pmos w=8u l=0.13u
XVDDP  bottom_d     vgbottom_d       bottom_d     vdd sg13_lv_pmos w=4u l=0.13u
XSDP   top_d        short_d_b        bottom_d     vdd sg13_lv_pmos w=4u l=0.13u
XSDDP  top_d        short_d          top_d        vdd sg13_lv_pmos w=2u l=0.13u
XGDN   bottom_d     read_d           g            vss sg13_lv_nmos w=1u l=0.13u
XGDP   bottom_d     read_d_b         g            vdd sg13_lv_pmos w=1u l=0.13u
XGDDN  bottom_d     read_d_b         bottom_d     vss sg13_lv_nmos w=1u l=0.13u
XGDDP  bottom_d     read_d           bottom_d     vdd sg13_lv_pmos w=1u l=0.13u
XMDN   top_d        mid_d            mid          vss sg13_lv_nmos w=1u l=0.13u
XMDP   top_d        mid_d_b          mid          vdd sg13_lv_pmos w=1u l=0.13u
XMDDN  top_d        mid_d_b          top_d        vss sg13_lv_nmos w=1u l=0.13u
XMDDP  top_d        mid_d            top_d        vdd sg13_lv_pmos w=1u l=0.13u

*------------------------------------------------------------------------------
* Halving
*------------------------------------------------------------------------------
* Top plates sit at 0.5 to 0.9 V, where a PMOS alone conducts at tt and
* ff_hot. PMOS alone, because the NMOS half of a gate left a charge past its
* dummy and made the adds and subtracts read 0.06% apart.
XHPP   top_a        share_pos_b      top_b        vdd sg13_lv_pmos w=4u l=0.13u
XHNP   top_c        share_neg_b      top_d        vdd sg13_lv_pmos w=4u l=0.13u
* dummies of half width on each top plate, which gets half of the channel
XHADP  top_a        share_pos        top_a        vdd sg13_lv_pmos w=2u l=0.13u
XHBDP  top_b        share_pos        top_b        vdd sg13_lv_pmos w=2u l=0.13u
XHCDP  top_c        share_neg        top_c        vdd sg13_lv_pmos w=2u l=0.13u
XHDDP  top_d        share_neg        top_d        vdd sg13_lv_pmos w=2u l=0.13u

.ends halver
