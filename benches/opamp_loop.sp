* opamp_loop: read-phase loop of the op-amp, phase margin and step settling
*==============================================================================
* opamp_loop.sp: read-phase phase margin and step settling
*==============================================================================

.param vstart = 0.375
.param vstep  = 0.25

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vdda   vdda   0      {vdd}
Vpd    pdsrc  0      0
Rpd    pdsrc  pd     1k
* references, for the midpoint that vg follows
Vrp    vrefp  0      0.9
Vcm    vcm    0      0.5
Xbias  vdd 0 pd vrefp vcm nbias pbias ncas pcas vg vbcm bias

*------------------------------------------------------------------------------
* Op-amp
*------------------------------------------------------------------------------
* Loop break at inn: network side ret, op-amp side inn. Vbreak carries the
* voltage injection and Ibreak the current injection of the two-run method.
Xamp   vdda 0 inn vbcm out nbias pbias ncas pcas pd opamp
Vbreak ret    inn    dc 0 ac 1
Ibreak 0      inn    dc 0 ac 0

*------------------------------------------------------------------------------
* Stand-in read network
*------------------------------------------------------------------------------
* out to the holder bottom plate
XNho   out    vdd    hbot   0    sg13_lv_nmos w=1u l=0.13u
XPho   out    0      hbot   vdd  sg13_lv_pmos w=2u l=0.13u
XCh    htop   hbot   cap_cmim w=36.5u l=36.5u
* The step source sits in series with the holder top plate. A 0.25 V step
* there moves out by 0.25 V with no charge moved, as a read does.
Vstep  htop   hstep  dc 0 pwl(0 0 50n 0 51n {vstep})
XNhm   hstep  vdd    mid    0    sg13_lv_nmos w=1u l=0.13u
XPhm   hstep  0      mid    vdd  sg13_lv_pmos w=2u l=0.13u
* mid to the reference capacitor top plate
XNrm   mid    vdd    rtop   0    sg13_lv_nmos w=1u l=0.13u
XPrm   mid    0      rtop   vdd  sg13_lv_pmos w=2u l=0.13u
XCr    rtop   rbot   cap_cmim w=36.5u l=36.5u
* reference bottom plate to G
XNrg   rbot   vdd    g      0    sg13_lv_nmos w=1u l=0.13u
XPrg   rbot   0      g      vdd  sg13_lv_pmos w=1u l=0.13u
* Cos, bottom plate on G
XCos   ret    g      cap_cmim w=51.6u l=51.6u

* parked holder, bottom plate on out and top plate on vg
XNpo   out    vdd    pbot   0    sg13_lv_nmos w=1u l=0.13u
XPpo   out    0      pbot   vdd  sg13_lv_pmos w=2u l=0.13u
XCp    ptop   pbot   cap_cmim w=36.5u l=36.5u
XNpv   ptop   vdd    vg     0    sg13_lv_nmos w=1u l=0.13u
XPpv   ptop   0      vg     vdd  sg13_lv_pmos w=1u l=0.13u

* comparator input, wiring and the estimated node loads
Ccomp  out    0      30f
Cwout  out    0      100f
Cwg    g      0      20f
Cwmid  mid    0      30f
Cwinn  inn    0      10f

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* Floating islands get their DC level through 1 GOhm resistors. Against the
* 2 pF capacitors their corner lies near 100 Hz, five decades under the
* crossover. G sits at vg and mid 0.2 V above it, the top of the positive
* pair's range. Switch leakage through Rmiddc holds mid 6 mV (ss_cold) to
* 59 mV (ff_hot) below that level.
* The servo on the network side of the break sets out to vstart. Chold keeps
* its level through the transient, where it must not pull the step back.
Rgdc   g      vg     1e9
Bmid   middc  0      V = v(vg) + 0.2
Rmiddc mid    middc  1e9
Vset   target 0      {vstart}
Bservo servo  0      V = v(vbcm) + 1000*(v(out) - v(target))
Rhold  servo  hold   1e9
Chold  hold   0      1
Rservo hold   ret    1e9
* start near the converged levels
.nodeset v(g)=0.7 v(rbot)=0.7 v(mid)=0.88 v(out)={vstart} v(ret)=0.34 v(inn)=0.34

.control
set num_threads=1
option gmin=1e-15

* voltage injection
ac dec 20 1 1e10
set voltage_run = "$curplot"

* current injection, then the loop gain from both runs
alter @vbreak[acmag]=0
alter @ibreak[acmag]=1
ac dec 20 1 1e10
let ibr2 = i(vbreak)
let tv = -{$voltage_run}.v(ret)/{$voltage_run}.v(inn)
let ti = -ibr2/(ibr2 + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = ph(loop)*180/pi

let fc = -1
meas ac fc when loop_db=0 fall=1
if fc < 0
  echo "loop crossover not found"
  quit 1
end
meas ac phase_at_fc find loop_deg at=fc
let pm = 180 + phase_at_fc
let fc_mhz = fc/1e6
set pm = $&pm
set fc_mhz = $&fc_mhz

* step settling to 2e-5 of the step
option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
tran 0.05n 1u 0 0.2n
let final = -1
let initial = -1
meas tran final find v(out) at=1u
meas tran initial find v(out) at=40n
if final < 0
  echo "step levels not found"
  quit 1
end
let band = 2e-5*abs(final - initial)
let error = abs(v(out) - final)
let tsettle = -1
meas tran tsettle when error=$&band fall=last
if tsettle < 50n
  echo "settling not found"
  quit 1
end
let settle_ns = (tsettle - 50n)*1e9
let moved = final - initial

echo "pm_deg = $pm"
echo "crossover_mhz = $fc_mhz"
echo "settle_ns = $&settle_ns"
echo "step_v = $&moved"
.endc

.end
