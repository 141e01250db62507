comp_offset: comparator threshold after auto-zero, bisection on the input
*==============================================================================
* comp_offset.sp: comparator threshold after auto-zero
*==============================================================================

.param x       = 0
.param vos     = 2m
.param tfall   = 150n
.param tread   = 200n
.param tstrobe = 400n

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
* out sits at vcm plus the op-amp offset through auto-zero and until the read,
* then settles to vcm + x.
Vcm      vcms  0     0.5
Rcm      vcms  vcm   1k
Vout     outs  0     pwl(0 {0.5+vos} {tread} {0.5+vos} {tread+20n} {0.5+x})
Rout     outs  out   1k

*------------------------------------------------------------------------------
* Controls with real edges
*------------------------------------------------------------------------------
* Auto-zero ends at 150 ns, out moves 50 ns later and the strobe comes 250 ns
* after auto-zero, less than the switch sequence allows. q is read 5 ns before
* the strobe ends.
Vaz      azs   0     pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
Raz      azs   az    500
Vazb     azbs  0     pwl(0 0 {tfall} 0 {tfall+1n} {vdd})
Razb     azbs  azb   500
Vclk     clks  0     pwl(0 0 {tstrobe} 0 {tstrobe+1n} {vdd})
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

* bisection over +-2 mV, 10 steps
* Each step is one auto-zero, read and strobe. The final interval is 3.9 uV
* wide and the threshold is taken at its middle.
let low     = -2m
let high    = 2m
let invalid = 0
let step    = 0
while step < 10
  let middle = (low + high)/2
  alterparam x = $&middle
  reset
  tran 0.5n 445n
  let last  = length(time) - 1
  let swing = abs(v(q)[last] - v(qb)[last])
  if swing < 0.8*v(vdd)[last]
    let invalid = invalid + 1
  end
  if time[last] < 444n
    let invalid = invalid + 1
  end
  if v(q)[last] > v(vdd)[last]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* report
let threshold = 1000*(low + high)/2
if invalid > 0
  echo "comp_offset: $&invalid strobes ended short or without a full-swing decision"
else
  echo "offset_mv = $&threshold"
end
.endc
.end
