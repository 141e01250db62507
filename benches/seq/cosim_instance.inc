*==============================================================================
* cosim_instance.inc: sequencer in d_cosim with its bridges
*==============================================================================
* The inputs are clk, pd, start and d. The outputs are controls_0 to
* controls_41, released, done, dout_0 to dout_10 and code_0 to code_9.
* signoff supplies vdd and puts the project root for $ROOT, as make
* seq_cosim does for a hand run. make seq_cosim also compiles the RTL
* that d_cosim loads.

* Logic levels in
Aseq_in [clk pd start d] [seq_clk seq_pd seq_start seq_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Sequencer, both vectors most significant bit first
Aseq [seq_d seq_start seq_pd seq_clk]
+ [seq_code_9 seq_code_8 seq_code_7 seq_code_6 seq_code_5 seq_code_4 seq_code_3
+ seq_code_2 seq_code_1 seq_code_0 seq_dout_10 seq_dout_9 seq_dout_8 seq_dout_7
+ seq_dout_6 seq_dout_5 seq_dout_4 seq_dout_3 seq_dout_2 seq_dout_1 seq_dout_0
+ seq_done seq_released seq_controls_41 seq_controls_40 seq_controls_39
+ seq_controls_38 seq_controls_37 seq_controls_36 seq_controls_35
+ seq_controls_34 seq_controls_33 seq_controls_32 seq_controls_31
+ seq_controls_30 seq_controls_29 seq_controls_28 seq_controls_27
+ seq_controls_26 seq_controls_25 seq_controls_24 seq_controls_23
+ seq_controls_22 seq_controls_21 seq_controls_20 seq_controls_19
+ seq_controls_18 seq_controls_17 seq_controls_16 seq_controls_15
+ seq_controls_14 seq_controls_13 seq_controls_12 seq_controls_11
+ seq_controls_10 seq_controls_9 seq_controls_8 seq_controls_7 seq_controls_6
+ seq_controls_5 seq_controls_4 seq_controls_3 seq_controls_2 seq_controls_1
+ seq_controls_0]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim.vvp"]

* Logic levels out, with the 150 ps edges of the sequencer's standard cells
Aseq_out
+ [seq_code_9 seq_code_8 seq_code_7 seq_code_6 seq_code_5 seq_code_4 seq_code_3
+ seq_code_2 seq_code_1 seq_code_0 seq_dout_10 seq_dout_9 seq_dout_8 seq_dout_7
+ seq_dout_6 seq_dout_5 seq_dout_4 seq_dout_3 seq_dout_2 seq_dout_1 seq_dout_0
+ seq_done seq_released seq_controls_41 seq_controls_40 seq_controls_39
+ seq_controls_38 seq_controls_37 seq_controls_36 seq_controls_35
+ seq_controls_34 seq_controls_33 seq_controls_32 seq_controls_31
+ seq_controls_30 seq_controls_29 seq_controls_28 seq_controls_27
+ seq_controls_26 seq_controls_25 seq_controls_24 seq_controls_23
+ seq_controls_22 seq_controls_21 seq_controls_20 seq_controls_19
+ seq_controls_18 seq_controls_17 seq_controls_16 seq_controls_15
+ seq_controls_14 seq_controls_13 seq_controls_12 seq_controls_11
+ seq_controls_10 seq_controls_9 seq_controls_8 seq_controls_7 seq_controls_6
+ seq_controls_5 seq_controls_4 seq_controls_3 seq_controls_2 seq_controls_1
+ seq_controls_0]
+ [code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 dout_10
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 done
+ released controls_41 controls_40 controls_39 controls_38 controls_37
+ controls_36 controls_35 controls_34 controls_33 controls_32 controls_31
+ controls_30 controls_29 controls_28 controls_27 controls_26 controls_25
+ controls_24 controls_23 controls_22 controls_21 controls_20 controls_19
+ controls_18 controls_17 controls_16 controls_15 controls_14 controls_13
+ controls_12 controls_11 controls_10 controls_9 controls_8 controls_7
+ controls_6 controls_5 controls_4 controls_3 controls_2 controls_1 controls_0]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
