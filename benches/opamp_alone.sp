* opamp_alone: open-loop gain of the op-amp on a bench bias of its own
*==============================================================================
* opamp_alone.sp: op-amp open-loop gain without the bias cell
*==============================================================================

.param vset = 0.5

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vpd    pd     0      0

*------------------------------------------------------------------------------
* Bench bias
*------------------------------------------------------------------------------
* The bias cell's branches with ideal currents in place of its beta
* multiplier, so that this bench needs no cell but the op-amp. Each branch
* keeps the devices and rppd resistors of the bias cell, which set the
* levels over the corners.
Inb    vdd    nbias  10u
XMn1   nbias  nbias  0      0      sg13_lv_nmos w=2u   l=1u
Ipb    pbias  0      10u
XMp1   pbias  pbias  vdd    vdd    sg13_lv_pmos w=6u   l=1u

* ncas = nbias + 1 uA x 120 kOhm
Inc    vdd    ncas   1u
XRnc   ncas   ncasd  0      rppd w=0.5u l=230u
XMnc2  ncasd  ncasd  0      0      sg13_lv_nmos w=0.2u l=1u

* pcas = pbias - 2 uA x 150 kOhm
Ipc    pcas   0      2u
XRpc   pcasd  pcas   0      rppd w=0.5u l=288u
XMpc2  pcasd  pcasd  vdd    vdd    sg13_lv_pmos w=1.2u l=1u

* vbcm from the replica diode, resistor and follower
Ivb    vdd    rgate  4u
XMrn   rgate  rgate  rsrc   0      sg13_lv_nmos w=1.6u l=1u
XRb    rsrc   0      0      rppd w=0.5u l=144u
XMfol  vdd    rgate  vbcm   0      sg13_lv_nmos w=12u  l=1u
Ifsk   vbcm   0      30u

*------------------------------------------------------------------------------
* Op-amp and its read-phase load
*------------------------------------------------------------------------------
Vdda   vdda   0      {vdd}
Xamp   vdda 0 inn vbcm out nbias pbias ncas pcas pd opamp
Cload  out    0      2.13p

*------------------------------------------------------------------------------
* DC servo
*------------------------------------------------------------------------------
* As in opamp_ac.sp: through 1 TOhm against 1 F the servo loop closes below
* 0.1 mHz, so the analysis sees the open loop.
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

op
let idd_opamp = -i(vdda)*1e6

echo "gain_db = $gain_mid"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "ugf_mhz = $ugf_mhz"
echo "opamp_idd_ua = $&idd_opamp"
echo "out_v = $&v(out)"
echo "vbcm_v = $&v(vbcm)"
.endc

.end
