comp_speed: comparator decision time at 40 uV overdrive
*==============================================================================
* comp_speed.sp: comparator decision time and kickback
*==============================================================================
* Two bits per run. The first sets the latch against the overdrive of the
* second, so the second strobe must flip q.

.param x       = 40u
.param vos     = 2m

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd      vdd   0     {vdd}
Ibias    vdd   nbias 10u
XMbias   nbias nbias 0     0     sg13_lv_nmos w=2u l=1u
* The bias cell's mirror gates and wiring, about 18 um2 of gate, load nbias.
Cnbias   nbias 0     100f
Vpd      pds   0     0
Rpd      pds   pd    1k

*------------------------------------------------------------------------------
* Inputs through their source impedances
*------------------------------------------------------------------------------
Vcm      vcms  0     0.5
Rcm      vcms  vcm   1k
Vout     outs  0     pwl(0 {0.5+vos} 200n {0.5+vos} 220n {0.5-100*x} 500n {0.5-100*x}
+                        501n {0.5+vos} 700n {0.5+vos} 720n {0.5+x})
Rout     outs  out   1k

*------------------------------------------------------------------------------
* Controls with real edges, bits of 500 ns
*------------------------------------------------------------------------------
* Auto-zero lasts 150 ns and ends 250 ns before the strobe, less than the
* switch sequence allows. The second bit's strobe ends at 950 ns.
Vaz      azs   0     pwl(0 {vdd} 150n {vdd} 151n 0 500n 0 501n {vdd} 650n {vdd} 651n 0)
Raz      azs   az    500
Vazb     azbs  0     pwl(0 0 150n 0 151n {vdd} 500n {vdd} 501n 0 650n 0 651n {vdd})
Razb     azbs  azb   500
Vclk     clks  0     pwl(0 0 400n 0 401n {vdd} 450n {vdd} 451n 0 900n 0 901n {vdd} 950n {vdd} 951n 0)
Rclk     clks  clk   500

*------------------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------------------
Xtiming  vdd 0 az clamp hold plate plateb az2 az2b nbias pd preamp_timing
Xpre1    vdd 0 out  vcm  o1p o1n az  azb  clamp hold plate plateb nbias pd preamp
Xpre2    vdd 0 o1p  o1n  o2p o2n az2 az2b clamp 0    vdd   0      nbias pd preamp
Xlatch   vdd 0 o2p  o2n  clk q qb latch

.options method=gear reltol=1e-4

.control
set num_threads=1
let wrong = 0
let slowest = 0
let kick = 0
let supply = 0
let runs = 0

* positive then negative overdrive
foreach sign 1 -1
  alterparam x = $sign*40u
  reset
  tran 0.1n 945n
  let half = v(vdd)[0]/2
  let last = length(time) - 1

  * A failed measure leaves these limits in place.
  let tclk = 0
  let tout = 1
  let outlevel = 0
  let outmax = 1
  let outmin = -1
  let iavg = 0

  meas tran tclk when v(clk)=half rise=2
  if $sign > 0
    meas tran tout when v(q)=half rise=1 from=850n
    if v(q)[last] < half
      let wrong = wrong + 1
    end
  else
    meas tran tout when v(qb)=half rise=1 from=850n
    if v(qb)[last] < half
      let wrong = wrong + 1
    end
  end
  let delay = tout - tclk
  if delay > slowest
    let slowest = delay
  end

  meas tran outlevel find v(out) at=899n
  meas tran outmax max v(out) from=900n to=945n
  meas tran outmin min v(out) from=900n to=945n
  let bump = 1e6*max(abs(outmax - outlevel), abs(outmin - outlevel))
  if bump > kick
    let kick = bump
  end

  meas tran iavg avg i(Vdd) from=450n to=945n
  let supply = supply - 1e6*iavg - 10
  let runs = runs + 1
end

* report
* The bench bias branch (10 uA) is taken out of the supply current.
let decision = 1e9*slowest
let current = supply/runs
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision"
echo "kickback_uv = $&kick"
echo "supply_ua = $&current"
.endc
.end
