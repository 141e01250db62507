preamp_loop: phase margin of the preamplifier auto-zero loops
*==============================================================================
* preamp_loop.sp: preamplifier auto-zero loop phase margin
*==============================================================================
* Each chain holds one stage open at its auto-zero switches, with Middlebrook
* voltage and current injection on both sides in antiphase. Everything else
* is the comparator as built, held in auto-zero.

*------------------------------------------------------------------------------
* Supplies, bias and auto-zero state
*------------------------------------------------------------------------------
Vdd      vdd   0     {vdd}
Ibias    vdd   nbias 10u
XMbias   nbias nbias 0     0     sg13_lv_nmos w=2u l=1u
Vpd      pds   0     0
Rpd      pds   pd    1k
Vaz      azs   0     {vdd}
Raz      azs   az    500
Vazb     azbs  0     0
Razb     azbs  azb   500
Vclk     clks  0     0
Rclk     clks  clk   500
Vcm      vcms  0     0.5
Rcm      vcms  vcm   1k
Vout     outs  0     0.5
Rout     outs  out   1k

*------------------------------------------------------------------------------
* Chain 1, first stage open
*------------------------------------------------------------------------------
Xtiming1 vdd 0 az clamp1 hold1 plate1 plate1b az12 az12b nbias pd preamp_timing
Xopen1   vdd 0 out vcm a1p a1n az azb clamp1 hold1 plate1 plate1b nbias pd ap1 an1 fp1 fn1
+        preamp_open
Vmyp1    jp1   an1   0
Vinjp1   fp1   jp1   dc 0 ac 1
Iinjp1   0     jp1   dc 0 ac 0
Vmyn1    jn1   ap1   0
Vinjn1   fn1   jn1   dc 0 ac 1 180
Iinjn1   0     jn1   dc 0 ac 0 180
Xnext1   vdd 0 a1p a1n a2p a2n az12 az12b clamp1 0 vdd 0 nbias pd preamp
Xlatch1  vdd 0 a2p a2n clk q1 qb1 latch

*------------------------------------------------------------------------------
* Chain 2, second stage open
*------------------------------------------------------------------------------
Xtiming2 vdd 0 az clamp2 hold2 plate2 plate2b az22 az22b nbias pd preamp_timing
Xfirst2  vdd 0 out vcm b1p b1n az azb clamp2 hold2 plate2 plate2b nbias pd preamp
Xopen2   vdd 0 b1p b1n b2p b2n az22 az22b clamp2 0 vdd 0 nbias pd bp2 bn2 gp2 gn2
+        preamp_open
Vmyp2    kp2   bn2   0
Vinjp2   gp2   kp2   dc 0 ac 1
Iinjp2   0     kp2   dc 0 ac 0
Vmyn2    kn2   bp2   0
Vinjn2   gn2   kn2   dc 0 ac 1 180
Iinjn2   0     kn2   dc 0 ac 0 180
Xlatch2  vdd 0 b2p b2n clk q2 qb2 latch

.control
set num_threads=1

* voltage injection
ac dec 40 1k 10g
let tv1 = -(v(jp1) - v(jn1))/(v(fp1) - v(fn1))
let tv2 = -(v(kp2) - v(kn2))/(v(gp2) - v(gn2))
let freq1 = frequency

* current injection
alter @Vinjp1[acmag] = 0
alter @Vinjn1[acmag] = 0
alter @Vinjp2[acmag] = 0
alter @Vinjn2[acmag] = 0
alter @Iinjp1[acmag] = 1
alter @Iinjn1[acmag] = 1
alter @Iinjp2[acmag] = 1
alter @Iinjn2[acmag] = 1
ac dec 40 1k 10g
let ti1 = -(i(Vmyp1) - i(Vmyn1))/(i(Vinjp1) - i(Vinjn1))
let ti2 = -(i(Vmyp2) - i(Vmyn2))/(i(Vinjp2) - i(Vinjn2))

* loop gains
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let mag1 = abs(t1)
let mag2 = abs(t2)
let ph1  = 180/pi*cph(t1)
let ph2  = 180/pi*cph(t2)

* crossover by interpolation, bounded by the sweep length
let points = length(frequency)
let found1 = 0
let found2 = 0
let k = 1
while k < points
  if found1 = 0
    if mag1[k-1] >= 1
      if mag1[k] < 1
        let r = (mag1[k-1] - 1)/(mag1[k-1] - mag1[k])
        let fc1 = frequency[k-1] + r*(frequency[k] - frequency[k-1])
        let pm1 = 180 + ph1[k-1] + r*(ph1[k] - ph1[k-1])
        let dc1 = mag1[0]
        let found1 = 1
      end
    end
  end
  if found2 = 0
    if mag2[k-1] >= 1
      if mag2[k] < 1
        let r = (mag2[k-1] - 1)/(mag2[k-1] - mag2[k])
        let fc2 = frequency[k-1] + r*(frequency[k] - frequency[k-1])
        let pm2 = 180 + ph2[k-1] + r*(ph2[k] - ph2[k-1])
        let dc2 = mag2[0]
        let found2 = 1
      end
    end
  end
  let k = k + 1
end

* report
if found1*found2 = 1
  let worst = pm1
  if pm2 < pm1
    let worst = pm2
  end
  let ugf1 = fc1/1e6
  let ugf2 = fc2/1e6
  echo "stage1_gain = $&dc1"
  echo "stage1_ugf_mhz = $&ugf1"
  echo "stage1_pm_deg = $&pm1"
  echo "stage2_gain = $&dc2"
  echo "stage2_ugf_mhz = $&ugf2"
  echo "stage2_pm_deg = $&pm2"
  echo "pm_deg = $&worst"
else
  echo "preamp_loop: no unity-gain crossing found"
end
.endc
.end
