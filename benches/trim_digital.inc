* TRIM LOGIC IN ICARUS
* signoff replaces $ROOT in a deck bench. ngspice lowers the case of this path, so a command bench
* links the .vvp into its own folder and replaces $ROOT/build/rtl/ by ./ in its copy of this file.
.model ramrail_trim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramrail_trim.vvp"]
atrim [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d]
+ [strobe_d c4_d c3_d c2_d c1_d c0_d done_d] ramrail_trim_rtl

* INPUT BRIDGES
.model trim_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
atrim_in [clk rst_n trim load code_in4 code_in3 code_in2 code_in1 code_in0 cmp]
+ [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d] trim_in

* OUTPUT BRIDGES
.model trim_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1.5n t_fall=1.5n
atrim_out [strobe_d c4_d c3_d c2_d c1_d c0_d done_d]
+ [strobe_b c4_b c3_b c2_b c1_b c0_b done_b] trim_out

* Drive every output through 1 kohm so that the next stage sees a real source.
rtrim_strobe strobe_b strobe 1k
rtrim_c4 c4_b c4 1k
rtrim_c3 c3_b c3 1k
rtrim_c2 c2_b c2 1k
rtrim_c1 c1_b c1 1k
rtrim_c0 c0_b c0 1k
rtrim_done done_b done 1k
