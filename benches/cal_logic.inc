* Calibration logic in Icarus through d_cosim
* Build the image first: iverilog -g2012 -s cal_logic_cosim -o build/cosim/cal_logic.vvp rtl/cal_logic_cosim.sv rtl/cal_logic.sv
.subckt cal_logic_cosim vddd clk rst_n cmp code5 code4 code3 code2 code1 code0 swap cmp_en done clip
+ restore_en

* The bridge levels follow the vddd parameter, because the defaults would read a 1.2 V high as unknown.
Ainputs [clk rst_n cmp] [clk_d rst_n_d cmp_d] cal_logic_in
Alogic [clk_d rst_n_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d swap_d cmp_en_d done_d clip_d restore_en_d] cal_logic_image
Aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d swap_d cmp_en_d done_d clip_d restore_en_d]
+ [code5 code4 code3 code2 code1 code0 swap cmp_en done clip restore_en] cal_logic_out

.model cal_logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=20p fall_delay=20p
.model cal_logic_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_logic.vvp"] delay=100p
.model cal_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p

.ends cal_logic_cosim
