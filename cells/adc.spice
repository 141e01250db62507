*==============================================================================
* adc.spice: analog core of the cyclic converter
*==============================================================================
* The sequencer joins in the benches, through d_cosim or as gates on vddd.

.subckt adc_core vdd vss vddd vin vcm vrefp pd released decision
+ logic_load_a logic_refbottom_a logic_vgbottom_a logic_short_a logic_read_a
+ logic_load_b logic_refbottom_b logic_vgbottom_b logic_short_b logic_read_b
+ logic_load_c logic_refbottom_c logic_vgbottom_c logic_short_c logic_read_c
+ logic_load_d logic_refbottom_d logic_vgbottom_d logic_short_d logic_read_d
+ logic_share_pos logic_share_neg logic_sample_top logic_sample_bottom logic_read_c1
+ logic_park_top_c4 logic_read_top_c4 logic_out_c4 logic_park_top_c5 logic_read_top_c5
+ logic_out_c5 logic_mid_reset logic_zero_g logic_zero_loop logic_shift_charge
+ logic_comp_zero logic_comp_strobe logic_zero_inn
+ logic_mid_a logic_mid_b logic_mid_c logic_mid_d

*------------------------------------------------------------------------------
* Bias and op-amp
*------------------------------------------------------------------------------
Xbias    vdd vss pd vrefp vcm nbias pbias ncas pcas vg vbcm bias
Xopamp   vdd vss inn vbcm out nbias pbias ncas pcas pd opamp

*------------------------------------------------------------------------------
* Capacitor network
*------------------------------------------------------------------------------
Xhalver  vdd vss vrefp vcm vg g mid
+ load_a load_a_b refbottom_a refbottom_a_b vgbottom_a vgbottom_a_b short_a short_a_b read_a read_a_b mid_a mid_a_b
+ load_b load_b_b refbottom_b refbottom_b_b vgbottom_b vgbottom_b_b short_b short_b_b read_b read_b_b mid_b mid_b_b
+ load_c load_c_b refbottom_c refbottom_c_b vgbottom_c vgbottom_c_b short_c short_c_b read_c read_c_b mid_c mid_c_b
+ load_d load_d_b refbottom_d refbottom_d_b vgbottom_d vgbottom_d_b short_d short_d_b read_d read_d_b mid_d mid_d_b
+ share_pos share_pos_b share_neg share_neg_b
+ halver

Xholders vdd vss vin vcm vbcm vg g mid out inn
+ sample_top sample_top_b sample_bottom sample_bottom_b read_c1 read_c1_b
+ park_top_c4 park_top_c4_b read_top_c4 read_top_c4_b out_c4 out_c4_b
+ park_top_c5 park_top_c5_b read_top_c5 read_top_c5_b out_c5 out_c5_b
+ mid_reset mid_reset_b zero_g zero_g_b zero_loop zero_loop_b zero_inn zero_inn_b
+ shift_charge shift_charge_b
+ holders

*------------------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------------------
* The second stage's plates stay on the first stage's outputs.
Xtiming  vdd vss comp_zero comp_clamp comp_hold comp_plate comp_plate_b
+ second_zero second_zero_b nbias pd preamp_timing
Xfirst   vdd vss out vcm first_p first_n comp_zero comp_zero_b
+ comp_clamp comp_hold comp_plate comp_plate_b nbias pd preamp
Xsecond  vdd vss first_p first_n second_p second_n second_zero second_zero_b
+ comp_clamp vss vdd vss nbias pd preamp
Xlatch   vdd vss second_p second_n comp_strobe decision decision_b latch

*------------------------------------------------------------------------------
* Switch drivers
*------------------------------------------------------------------------------
Xdrivers vdd vss vddd pd released
+ logic_load_a logic_refbottom_a logic_vgbottom_a logic_short_a logic_read_a
+ logic_load_b logic_refbottom_b logic_vgbottom_b logic_short_b logic_read_b
+ logic_load_c logic_refbottom_c logic_vgbottom_c logic_short_c logic_read_c
+ logic_load_d logic_refbottom_d logic_vgbottom_d logic_short_d logic_read_d
+ logic_share_pos logic_share_neg logic_sample_top logic_sample_bottom logic_read_c1
+ logic_park_top_c4 logic_read_top_c4 logic_out_c4 logic_park_top_c5 logic_read_top_c5
+ logic_out_c5 logic_mid_reset logic_zero_g logic_zero_loop logic_shift_charge
+ logic_comp_zero logic_comp_strobe logic_zero_inn
+ logic_mid_a logic_mid_b logic_mid_c logic_mid_d
+ load_a load_a_b refbottom_a refbottom_a_b vgbottom_a vgbottom_a_b short_a short_a_b
+ read_a read_a_b load_b load_b_b refbottom_b refbottom_b_b vgbottom_b vgbottom_b_b
+ short_b short_b_b read_b read_b_b load_c load_c_b refbottom_c refbottom_c_b
+ vgbottom_c vgbottom_c_b short_c short_c_b read_c read_c_b load_d load_d_b
+ refbottom_d refbottom_d_b vgbottom_d vgbottom_d_b short_d short_d_b read_d read_d_b
+ share_pos share_pos_b share_neg share_neg_b sample_top sample_top_b sample_bottom sample_bottom_b
+ read_c1 read_c1_b park_top_c4 park_top_c4_b read_top_c4 read_top_c4_b out_c4 out_c4_b
+ park_top_c5 park_top_c5_b read_top_c5 read_top_c5_b out_c5 out_c5_b mid_reset mid_reset_b
+ zero_g zero_g_b zero_loop zero_loop_b shift_charge shift_charge_b comp_zero comp_zero_b
+ comp_strobe comp_strobe_b zero_inn zero_inn_b
+ mid_a mid_a_b mid_b mid_b_b mid_c mid_c_b mid_d mid_d_b
+ drivers
.ends adc_core
