* bias_start: bias start-up after power-down release and after a supply ramp
*==============================================================================
* bias_start.sp: bias start-up time, release and supply ramp
*==============================================================================

*------------------------------------------------------------------------------
* References
*------------------------------------------------------------------------------
* present throughout, as the column's shared references are
Vrp    vrefp  0      0.9
Vcm    vcm    0      0.5

*------------------------------------------------------------------------------
* Release from power-down
*------------------------------------------------------------------------------
* pd falls at 200 ns with a 2 ns edge through 1 kOhm
Vdda   vdda   0      {vdd}
Vpda   pdsrca 0      pwl(0 {vdd} 200n {vdd} 202n 0)
Rpda   pdsrca pda    1k
Xbiasa vdda 0 pda vrefp vcm nbiasa pbiasa ncasa pcasa vga vbcma bias
* op-amp as a unity-gain follower, so that its output stays put
Xampa  vdda 0 outa vbcma outa nbiasa pbiasa ncasa pcasa pda opamp
Cloada outa   0      2.13p

* mirrors of nbias and pbias, each read through a sense source
XMna   sna    nbiasa 0      0    sg13_lv_nmos w=2u l=1u
Vsna   vdda   sna    0
XMpa   spa    pbiasa vdda   vdda sg13_lv_pmos w=6u l=1u
Vspa   spa    0      0

*------------------------------------------------------------------------------
* Supply ramp with pd low
*------------------------------------------------------------------------------
* vdd rises from 0 to its full value between 100 ns and 1.1 us
Vddb   vddb   0      pwl(0 0 100n 0 1.1u {vdd})
Vpdb   pdsrcb 0      0
Rpdb   pdsrcb pdb    1k
Xbiasb vddb 0 pdb vrefp vcm nbiasb pbiasb ncasb pcasb vgb vbcmb bias
Xampb  vddb 0 outb vbcmb outb nbiasb pbiasb ncasb pcasb pdb opamp
Cloadb outb   0      2.13p

XMnb   snb    nbiasb 0      0    sg13_lv_nmos w=2u l=1u
Vsnb   vddb   snb    0
XMpb   spb    pbiasb vddb   vddb sg13_lv_pmos w=6u l=1u
Vspb   spb    0      0

.control
set num_threads=1
* At ss_cold the operating point in power-down falls back to a transient
* one. 100 us in place of the default 10 us lets the nodes that power-down
* leaves floating settle.
optran 1 1 1 100n 100u 0
option method=gear reltol=1e-5
tran 0.2n 2.6u 0 1n

* power-down current of the bias cell and the op-amp before release
meas tran pd_current avg i(vdda) from=100n to=190n
let pd_na = -pd_current*1e9

* Each mirror current is held against its value at 2.59 us. Its settling time
* is the last time its error leaves the 2% band, counted from the release or
* from the end of the ramp; a current already inside the band then counts 0.
* case 1 is the release, case 2 the ramp
set worst = 0
foreach case 1 2
  if $case = 1
    set probes = ( vsna vspa )
    let start = 202n
  else
    set probes = ( vsnb vspb )
    let start = 1.1u
  end
  foreach probe $probes
    let current = abs(i($probe))
    let final = -1
    meas tran final find current at=2.59u
    if final <= 0
      echo "no final current for $probe"
      quit 1
    end
    let error = abs(current - final)/final
    let tlast = -1
    meas tran tlast when error=0.02 fall=last
    if tlast < 0
      echo "no settling found for $probe"
      quit 1
    end
    let settle_ns = (tlast - start)*1e9
    if settle_ns < 0
      let settle_ns = 0
    end
    echo "case $case, $probe settles in $&settle_ns ns to $&final A"
    if settle_ns > $worst
      set worst = $&settle_ns
    end
  end
end

* vg and vbcm after the release, to 0.1 mV
foreach level vga vbcma
  let final = -1
  meas tran final find v($level) at=2.59u
  if final <= 0
    echo "no final level for $level"
    quit 1
  end
  let error = abs(v($level) - final)
  let tlast = -1
  meas tran tlast when error=1e-4 fall=last
  if tlast < 0
    echo "no settling found for $level"
    quit 1
  end
  let level_ns = (tlast - 202n)*1e9
  set settle_$level = $&level_ns
end

echo "settle_ns = $worst"
echo "pd_idd_na = $&pd_na"
echo "vg_settle_ns = $settle_vga"
echo "vbcm_settle_ns = $settle_vbcma"
.endc

.end
