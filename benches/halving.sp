halving of the reference pairs
*==============================================================================
* halving.sp: reference pair loading, first halving and settling
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and references
*------------------------------------------------------------------------------
Vdd   vdd     0      {vdd}
Vrp   vrp_src 0      0.9
Rrp   vrp_src vrefp  100
Crp   vrefp   0      20p
Vcm   vcm_src 0      0.5
Rcm   vcm_src vcm    100
Ccm   vcm     0      20p
Vvg   vg_src  0      0.7
Rvg   vg_src  vg     200
Cvg   vg      0      10p
Rg    g       vg     1G

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------
.param e=1n
Vsa  short_a     0 pwl(0 {vdd} 50n {vdd} {50n+e} 0 60n 0 {60n+e} 0 480n 0 {480n+e} {vdd} 680n {vdd} {680n+e} 0)
Vsb  short_b     0 pwl(0 {vdd} 50n {vdd} {50n+e} 0 60n 0 {60n+e} {vdd} 260n {vdd} {260n+e} 0)
Vsc  short_c     0 pwl(0 {vdd} 50n {vdd} {50n+e} 0 60n 0 {60n+e} 0 480n 0 {480n+e} {vdd} 680n {vdd} {680n+e} 0)
Vsd  short_d     0 pwl(0 {vdd} 50n {vdd} {50n+e} 0 60n 0 {60n+e} {vdd} 260n {vdd} {260n+e} 0)
Vvb  vgbottom    0 pwl(0 {vdd} 50n {vdd} {50n+e} 0 380n 0 {380n+e} {vdd})
Bvbb vgbottom_b  0 v={vdd}-v(vgbottom)
Vrb  refbottom   0 pwl(0 0 60n 0 {60n+e} {vdd} 375n {vdd} {375n+e} 0)
Vla  load_a      0 pwl(0 0 60n 0 {60n+e} {vdd} 260n {vdd} {260n+e} 0)
Vlc  load_c      0 pwl(0 0 60n 0 {60n+e} {vdd} 260n {vdd} {260n+e} 0)
Vsh  share       0 pwl(0 0 270n 0 {270n+e} {vdd} 370n {vdd} {370n+e} 0 690n 0 {690n+e} {vdd} 890n {vdd} {890n+e} 0)
Voff off         0 0
Bsab short_a_b   0 v={vdd}-v(short_a)
Bsbb short_b_b   0 v={vdd}-v(short_b)
Bscb short_c_b   0 v={vdd}-v(short_c)
Bsdb short_d_b   0 v={vdd}-v(short_d)
Brbb refbottom_b 0 v={vdd}-v(refbottom)
Blab load_a_b    0 v={vdd}-v(load_a)
Blcb load_c_b    0 v={vdd}-v(load_c)
Bshb share_b     0 v={vdd}-v(share)
Von  on          0 {vdd}

*------------------------------------------------------------------------------
* Pairs
*------------------------------------------------------------------------------
XH vdd 0 vrefp vcm vg g mid
+ load_a load_a_b   refbottom refbottom_b vgbottom vgbottom_b short_a short_a_b off on off on
+ off    on         refbottom refbottom_b vgbottom vgbottom_b short_b short_b_b off on off on
+ load_c load_c_b   refbottom refbottom_b vgbottom vgbottom_b short_c short_c_b off on off on
+ off    on         refbottom refbottom_b vgbottom vgbottom_b short_d short_d_b off on off on
+ share share_b share share_b halver
Cmid mid 0 30f
Rmid mid vg 1G

.options gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 900n
let rpos = v(xh.top_a) - v(xh.bottom_a)
let rneg = v(xh.top_c) - v(xh.bottom_c)
meas tran pos1   find rpos at=470n
meas tran neg1   find rneg at=470n
meas tran pos0   find rpos at=365n
meas tran neg0   find rneg at=365n
meas tran pos00  find rpos at=255n
meas tran neg00  find rneg at=255n
meas tran early  find v(xh.top_b) at=735n
meas tran final  find v(xh.top_b) at=885n
meas tran bottom find v(xh.bottom_b) at=885n
let rpos2 = v(xh.top_b) - v(xh.bottom_b)
let rneg2 = v(xh.top_d) - v(xh.bottom_d)
meas tran pos2   find rpos2 at=885n
meas tran neg2   find rneg2 at=885n
let asymmetry = -neg1/pos1 - 1
let halving_error = abs(early - final) / abs(final - bottom)
let pos_mv = 1000 * pos1
let neg_mv = 1000 * neg1
echo "r_pos_mv = $&pos_mv"
echo "r_neg_mv = $&neg_mv"
echo "pair_asymmetry = $&asymmetry"
echo "halving_error = $&halving_error"

* Ratio of each pair from its second halving, in which the second capacitor
* is the source: 1 - 2 R2/R1 = (CA - CB) / (CA + CB) plus the share of the
* top-plate strays, which is the same in every mismatch sample.
let epsilon_pos = 1 - 2 * pos2 / pos1
let epsilon_neg = 1 - 2 * neg2 / neg1
echo "epsilon_pos = $&epsilon_pos"
echo "epsilon_neg = $&epsilon_neg"
.endc
.end
