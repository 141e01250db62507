* opamp_zero_loop: auto-zero loop of the op-amp, phase margin
*==============================================================================
* opamp_zero_loop.sp: auto-zero phase margin of the op-amp
*==============================================================================

.param vcm = 0.5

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
* Loop break at inn: network side ret, op-amp side inn
Xamp   vdda 0 inn vbcm out nbias pbias ncas pcas pd opamp
Vbreak ret    inn    dc 0 ac 1
Ibreak 0      inn    dc 0 ac 0

*------------------------------------------------------------------------------
* Auto-zero network
*------------------------------------------------------------------------------
* Cls from out to inn, a transmission gate on the out side and an NMOS
* switch on the inn side. The out-side gate is twice the read-network size:
* at ss_cold the standard gate measures 45 kOhm at 0.5 V, and with Cls and Cos
* in series it puts a pole at 2.7 MHz that costs this loop its margin.
XNlo   out    vdd    lsout  0    sg13_lv_nmos w=2u l=0.13u
XPlo   out    0      lsout  vdd  sg13_lv_pmos w=4u l=0.13u
XCls   lsin   lsout  cap_cmim w=36.5u l=36.5u
XNli   lsin   vdd    ret    0    sg13_lv_nmos w=1u l=0.13u
* Cos from inn to G, G to vg
XCos   ret    g      cap_cmim w=51.6u l=51.6u
XNgv   g      vdd    vg     0    sg13_lv_nmos w=1u l=0.13u

* comparator input, wiring and the estimated node loads
Ccomp  out    0      30f
Cwout  out    0      100f
Cwg    g      0      20f
Cwinn  inn    0      10f

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* Cls was precharged to vcm - vbcm, so out sits at vcm. The servo stands in
* for that charge: through 1 GOhm into 1 F its loop closes far below 1 Hz.
Vset   target 0      {vcm}
Bservo servo  0      V = v(vbcm) + 1000*(v(out) - v(target))
Rhold  servo  hold   1e9
Chold  hold   0      1
Rservo hold   ret    1e9
.nodeset v(out)=0.5 v(ret)=0.35 v(inn)=0.35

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

echo "pm_deg = $&pm"
echo "crossover_mhz = $&fc_mhz"
.endc

.end
