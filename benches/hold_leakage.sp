hold leakage of the floating read nodes
*==============================================================================
* hold_leakage.sp: leakage into G, inn, mid and a parked plate
*==============================================================================
* The network stands in the read of an even bit at its strobe (c3b): CA is
* read, C4 is the old holder and C5 has just parked a residue. Each floating
* node is held at its read level by a source, whose current is the node's
* leakage. That current over the node's hold time gives its share of d.

*------------------------------------------------------------------------------
* Supplies and references
*------------------------------------------------------------------------------
Vdd    vdd     0       {vdd}
Vpd    pd      0       0
Vrp    vrp_src 0       0.9
Rrp    vrp_src vrefp   100
Vcm    vcm_src 0       0.5
Rcm    vcm_src vcm     100
Vin    vin_src 0       0.7
Rin    vin_src vin     1k

* switch gate levels
Von    on      0       {vdd}
Voff   off     0       0

*------------------------------------------------------------------------------
* Read network
*------------------------------------------------------------------------------
Xbias    vdd 0 pd vrefp vcm nbias pbias ncas pcas vg vbcm bias
Xopamp   vdd 0 inn vbcm out nbias pbias ncas pcas pd opamp

* CA read, top on mid and bottom on G. The other capacitors stand shorted on
* vg in place of their held references, which no held node touches.
Xhalver  vdd 0 vrefp vcm vg g mid
+ off on  off on  off on  off on  on off  on off
+ off on  off on  on off  on off  off on  off on
+ off on  off on  on off  on off  off on  off on
+ off on  off on  on off  on off  off on  off on
+ off on  off on
+ halver

* C4 read, C5 parked with its bottom still on out, shift_charge on
Xholders vdd 0 vin vcm vbcm vg g mid out inn
+ off on  off on  off on
+ off on  on off  on off
+ off on  off on  on off
+ off on  off on  off on  off on
+ on off
+ holders

* first preamplifier's input, which the read drives
Cfirst out 0 40f

*------------------------------------------------------------------------------
* Held nodes
*------------------------------------------------------------------------------
* G and the parked top plate at vg, mid one read step R(2) above it
Eg     g_level    0 vg 0 1
Vg     g_level    g  0
Emid   mid_level  0 vg 0 1
Vstep  mid_step   mid_level 0.1
Vmid   mid_step   mid 0
Epark  park_level 0 vg 0 1
Vpark  park_level xholders.top_5 0

* inn follows out so that the op-amp stands in its read with out at vcm plus
* the parked residue of 100 mV, and inn near vbcm
Einn   inn_level  0 out residue 1
Vres   residue    res_shift 0.1
Eres   res_shift  0 vcm vbcm 1
Vinn   inn_level  inn 0

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.options gear reltol=1e-4
.control
set num_threads=1
* ngspice finds no operating point of this network at ss_cold and falls
* back to a transient one, by default 10 us long. held then still crept
* toward its level through the 6 us filter, and vg's drift into the
* network's capacitors read as leakage, 861 uV of drift where 100 us gives
* 4.3 uV.
optran 1 1 1 100n 100u 0
save i(Vg) i(Vmid) i(Vpark) i(Vinn) v(out) v(inn) v(vg)
tran 1n 3u

* current into each node from the network, held off by its source
meas tran g_amp    avg i(Vg)    from=2u to=3u
meas tran mid_amp  avg i(Vmid)  from=2u to=3u
meas tran park_amp avg i(Vpark) from=2u to=3u
meas tran inn_amp  avg i(Vinn)  from=2u to=3u
meas tran out_v    avg v(out)   from=2u to=3u

* Hold times: inn and mid from c0a to the strobe, G from c1b, the parked
* plate from the strobe to c1b of the next bit
let half      = 50e-9
let hold_inn  = 7 * half
let hold_g    = 4 * half
let hold_mid  = 7 * half
let hold_park = 8 * half

* Capacitors XCA, XC4 and XCOS at 1.5 fF/um2. A charge q into mid moves out
* by -q/C4 at the strobe, on G by -q(1/CA + 1/C4), on inn by
* -q(1/Cos + 1/CA + 1/C4), and on the parked plate its next read by -q/C4.
let c_pair   = 1.5e-3 * 36.5 * 36.5 * 1e-12
let c_holder = 1.5e-3 * 36.5 * 36.5 * 1e-12
let c_os     = 1.5e-3 * 51.6 * 51.6 * 1e-12

let g_leak_pa    = -1e12 * g_amp
let mid_leak_pa  = -1e12 * mid_amp
let park_leak_pa = -1e12 * park_amp
let inn_leak_pa  = -1e12 * inn_amp

let g_drift_uv    = 1e6 * g_amp * hold_g * (1 / c_pair + 1 / c_holder)
let mid_drift_uv  = 1e6 * mid_amp * hold_mid / c_holder
let park_drift_uv = 1e6 * park_amp * hold_park / c_holder
let inn_drift_uv  = 1e6 * inn_amp * hold_inn * (1 / c_os + 1 / c_pair + 1 / c_holder)

* The row takes the magnitudes, the model the signed sum
let drift_d_uv = g_drift_uv + mid_drift_uv + park_drift_uv + inn_drift_uv
let drift_uv   = abs(g_drift_uv) + abs(mid_drift_uv) + abs(park_drift_uv) + abs(inn_drift_uv)

echo "g_leak_pa = $&g_leak_pa"
echo "mid_leak_pa = $&mid_leak_pa"
echo "park_leak_pa = $&park_leak_pa"
echo "inn_leak_pa = $&inn_leak_pa"
echo "g_drift_uv = $&g_drift_uv"
echo "mid_drift_uv = $&mid_drift_uv"
echo "park_drift_uv = $&park_drift_uv"
echo "inn_drift_uv = $&inn_drift_uv"
echo "drift_d_uv = $&drift_d_uv"
echo "drift_uv = $&drift_uv"
echo "out_v = $&out_v"
.endc
.end
