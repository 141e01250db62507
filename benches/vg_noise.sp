* vg_noise: vg and vbcm output noise
*==============================================================================
* vg_noise.sp: integrated noise on vg and vbcm
*==============================================================================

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
Cwvg   vg     0      100f

* input reference for .noise only; nothing is driven from it
Vnref  nref   0      dc 0 ac 1
Rnref  nref   0      1k

.control
set num_threads=1

* The figures are estimates from .noise, integrated from 100 kHz to 1 GHz
* around the operating point with the start-up window closed. The
* transient devices are silent, and the auto-zero 150 ns before each read
* removes most of what lies below 100 kHz.
op
noise v(vg) Vnref dec 20 100k 1g
setplot noise2
let noise_uv = onoise_total*1e6
set vg_noise_uv = $&noise_uv
destroy all
noise v(vbcm) Vnref dec 20 100k 1g
setplot noise2
let noise_uv = onoise_total*1e6
set vbcm_noise_uv = $&noise_uv
destroy all

echo "vg_noise_uv = $vg_noise_uv"
echo "vbcm_noise_uv = $vbcm_noise_uv"
.endc

.end
