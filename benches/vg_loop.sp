* vg_loop: vg buffer stability and recovery
*==============================================================================
* vg_loop.sp: vg follower phase margin, recovery and level
*==============================================================================

.param holders = 0
.param break_output = 1

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vpd    pdsrc  0      0
Rpd    pdsrc  pd     1k
* references, for the midpoint that vg follows
Vrp    vrefp  0      0.9
Vcm    vcm    0      0.5
Xbias  vdd 0 pd vrefp vcm nbias pbias ncas pcas vg vbcm bias

*------------------------------------------------------------------------------
* Buffer under test
*------------------------------------------------------------------------------
* A second copy of the buffer, fed from the bias cell. The output follower
* has no loop around it, only the feedback of its own source, which is
* broken between the source (fb) and the output node (ret) that carries the
* decoupling and the load. The source is both the sensing and the driving
* terminal, so a current injection there returns the inverse of the voltage
* ratio and Tian's combination collapses to zero. The voltage ratio alone,
* gm times the load impedance, is the loop gain.
Xtest  vdd 0 pd nbias pbias vrefp vcm sense replica fb ret vg_buffer
Vbreak ret    fb     dc 0 ac {break_output}

* The replica loop is broken at the amplifier's gate, which draws no
* current, so the voltage ratio is its loop gain as well.
Vrbreak replica sense dc 0 ac {1 - break_output}

* Largest load: two parked holders, each through a bootstrapped NMOS switch
* (gate at vg plus the supply, about 1 kOhm), their bottom plates on a
* low-impedance node. The switch gates follow the holders parameter.
Vhold  hgate  0      {holders*(vdd + 0.7)}
XNs1   ret    hgate  top1   0    sg13_lv_nmos w=1u l=0.13u
XC1    top1   bot    cap_cmim w=36.5u l=36.5u
XNs2   ret    hgate  top2   0    sg13_lv_nmos w=1u l=0.13u
XC2    top2   bot    cap_cmim w=36.5u l=36.5u
Vbot   bot    0      0.5
Cwret  ret    0      100f

*------------------------------------------------------------------------------
* Kick on the bias cell's own vg
*------------------------------------------------------------------------------
* A parked holder's bottom plate follows out by 0.2 V within 10 ns while its
* top plate sits on vg through its bootstrapped switch, 0.4 pC in all.
Vkick  kick   0      pwl(0 0.4 100n 0.4 110n 0.6)
Rkick  kick   kbot   100
XCk    ktop   kbot   cap_cmim w=36.5u l=36.5u
Vboot  kgate  0      {vdd + 0.7}
XNk    ktop   kgate  vg     0    sg13_lv_nmos w=1u l=0.13u
Cwvg   vg     0      100f

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* The parked holders' top plates float behind their off switches, so 1 GOhm
* resistors give them the output level on which they were parked. Against
* 2 pF their corner lies near 80 Hz, below the sweep.
Rdc1   top1   ret    1e9
Rdc2   top2   ret    1e9
* held reaches the reference only through the 10 MOhm filter, and Newton
* steps from zero do not converge on it at every corner. Both copies start
* near the reference level.
.nodeset v(xbias.xvgbuf.held)=0.65 v(xtest.held)=0.65

.control
set num_threads=1
option gmin=1e-15
set pm_worst = 1000

* phase margin of the output follower at the smallest and the largest
* load, and of the replica loop
foreach case 0 1 2
  if $case = 2
    alterparam holders=0
    alterparam break_output=0
  else
    alterparam holders=$case
    alterparam break_output=1
  end
  reset

  ac dec 20 1k 10g
  if $case = 2
    let loop = -v(replica)/v(sense)
  else
    let loop = -v(ret)/v(fb)
  end
  let loop_db = db(loop)
  let loop_deg = ph(loop)*180/pi
  let fc = -1
  meas ac fc when loop_db=0 fall=1
  if fc < 0
    echo "vg loop crossover not found in case $case"
    quit 1
  end
  meas ac phase_at_fc find loop_deg at=fc
  let pm = 180 + phase_at_fc
  echo "case $case: crossover $&fc Hz, margin $&pm deg"
  if pm < $pm_worst
    set pm_worst = $&pm
  end
  destroy all
end

* Recovery of vg after the kick, to 10 uV. The error is taken against a
* second run without the kick, so it holds the kick's response alone.
alterparam holders=0
alterparam break_output=1
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
tran 0.05n 1u 0 0.2n
linearize v(vg)
set kick_run = "$curplot"
alter vkick pwl = [ 0 0.4 1 0.4 ]
tran 0.05n 1u 0 0.2n
linearize v(vg)
let final = -1
meas tran final find v(vg) at=990n
if final < 0
  echo "vg level not found"
  quit 1
end
let error = abs({$kick_run}.v(vg) - v(vg))
meas tran peak max error from=100n to=300n
let trec = -1
meas tran trec when error=10e-6 fall=last
if trec < 100n
  echo "vg recovery not found"
  quit 1
end
let recover_ns = (trec - 100n)*1e9
let kick_mv = peak*1e3
set recover_ns = $&recover_ns
set kick_mv = $&kick_mv
set vg_v = $&final

echo "pm_deg = $pm_worst"
echo "recover_ns = $recover_ns"
echo "kick_mv = $kick_mv"
echo "vg_v = $vg_v"
.endc

.end
