* opamp_ac: open-loop gain of the op-amp with a DC servo
*==============================================================================
* opamp_ac.sp: op-amp open-loop gain and unity-gain frequency
*==============================================================================

.param vset = 0.5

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
* Op-amp and its read-phase load
*------------------------------------------------------------------------------
Xamp   vdda 0 inn vbcm out nbias pbias ncas pcas pd opamp
Cload  out    0      2.13p

*------------------------------------------------------------------------------
* DC servo
*------------------------------------------------------------------------------
* The servo holds out at vset to within the offset over 1000. Through 1 TOhm
* against 1 F its loop closes below 0.1 mHz, so the analysis sees the open loop.
Vset   target 0      {vset}
Bservo servo  0      V = v(vbcm) + 1000*(v(out) - v(target))
Rservo servo  inn    1e12
Cac    inn    drive  1
Vac    drive  0      dc 0 ac 1
.nodeset v(inn)=0.35 v(out)=0.5

.control
set num_threads=1
option gmin=1e-15

* gain at the three output levels
foreach level 0.25 0.75 0.5
  alterparam vset=$level
  reset
  ac dec 10 0.01 1e9
  let gain = -1
  meas ac gain find vdb(out) at=0.1
  if gain < 0
    echo "gain measure failed at out = $level"
    quit 1
  end
  if $level = 0.25
    set gain_low = $&gain
  end
  if $level = 0.75
    set gain_high = $&gain
  end
  if $level = 0.5
    set gain_mid = $&gain
  end
end

* unity-gain frequency with the 2.13 pF load at out = 0.5 V
let ugf = -1
meas ac ugf when vdb(out)=0 fall=1
if ugf < 0
  echo "unity-gain frequency not found"
  quit 1
end
let ugf_mhz = ugf/1e6
set ugf_mhz = $&ugf_mhz

* Supply currents, and the gate leakage at inn, which is all that flows
* through the servo resistor at DC. Across 1 TOhm one volt is one pA.
op
let idd_opamp = -i(vdda)*1e6
let idd_bias = -i(vdd)*1e6
let leak_pa = abs(v(servo) - v(inn))

echo "gain_db = $gain_mid"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "ugf_mhz = $ugf_mhz"
echo "opamp_idd_ua = $&idd_opamp"
echo "bias_idd_ua = $&idd_bias"
echo "out_v = $&v(out)"
echo "vbcm_v = $&v(vbcm)"
echo "inn_leak_pa = $&leak_pa"
.endc

.end
