step bench of the read network
*==============================================================================
* step.sp: per-step constant, read gains and pair loss
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and references
*------------------------------------------------------------------------------
Vdd    vdd     0       {vdd}
Vrp    vrp_src 0       0.9
Rrp    vrp_src vrefp   100
Crp    vrefp   0       20p
Vcm    vcm_src 0       0.5
Rcm    vcm_src vcm     100
Ccm    vcm     0       20p

* column input at vcm + Vr/2, so bit 1 of each pass reads a zero residue
Vin    vin_src 0       0.7
Rin    vin_src vin     1k
Cin    vin     0       1p

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------
.include $ROOT/benches/step/step_controls.inc

*------------------------------------------------------------------------------
* Converter
*------------------------------------------------------------------------------
* The whole analog core, comparator included, so that out carries the load
* and the edges of the top level. Its decisions are not fed back, as the
* controls follow a fixed pattern.
.include $ROOT/cells/adc.spice

Xadc vdd 0 vddd vin vcm vrefp pd released decision
+ logic_load_a logic_refbottom_a logic_vgbottom_a logic_short_a logic_read_a
+ logic_load_b logic_refbottom_b logic_vgbottom_b logic_short_b logic_read_b
+ logic_load_c logic_refbottom_c logic_vgbottom_c logic_short_c logic_read_c
+ logic_load_d logic_refbottom_d logic_vgbottom_d logic_short_d logic_read_d
+ logic_share_pos logic_share_neg logic_sample_top logic_sample_bottom logic_read_c1
+ logic_park_top_c4 logic_read_top_c4 logic_out_c4 logic_park_top_c5 logic_read_top_c5
+ logic_out_c5 logic_mid_reset logic_zero_g logic_zero_loop logic_shift_charge
+ logic_comp_zero logic_comp_strobe logic_zero_inn
+ logic_mid_a logic_mid_b logic_mid_c logic_mid_d
+ adc_core

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.options gear reltol=1e-4 method=gear
.control
set num_threads=1
save v(xadc.out) v(vcm) v(vin) v(vrefp) v(xadc.vg) v(xadc.g) v(xadc.mid) v(xadc.inn)
+ v(xadc.xhalver.top_a) v(xadc.xhalver.bottom_a) v(xadc.xhalver.top_b) v(xadc.xhalver.bottom_b)
+ v(xadc.xhalver.top_c) v(xadc.xhalver.bottom_c) v(xadc.xhalver.top_d) v(xadc.xhalver.bottom_d)
+ v(xadc.xholders.top_1) v(xadc.xholders.bottom_1)
tran 1n 14.3u
wrdata step_waves.txt v(xadc.out) v(vcm) v(vin) v(vrefp) v(xadc.vg) v(xadc.g) v(xadc.mid) v(xadc.inn)
+ v(xadc.xhalver.top_a) v(xadc.xhalver.bottom_a) v(xadc.xhalver.top_b) v(xadc.xhalver.bottom_b)
+ v(xadc.xhalver.top_c) v(xadc.xhalver.bottom_c) v(xadc.xhalver.top_d) v(xadc.xhalver.bottom_d)
+ v(xadc.xholders.top_1) v(xadc.xholders.bottom_1)
rusage all
.endc
.end
