* CONTROLLER THROUGH D_COSIM, DIGITAL BIT CLOCK
* The bridges of ctrl_cosim.inc with the bit clock made by d_osc. The corners of a
* pulse source are analog breakpoints, and each edge then cost about 16 steps of
* the whole chain, most of a noiseless run. d_osc's edges are events, which the
* analog steps only land on. The clock rises at tbit/2 in every bit.
* tb/ctrl_cosim.sv compiled by Icarus into ctrl_cosim in the run folder (haber_lume.cosim).
.param tpin=100p tx_low=0 tx_high=1 tx_edge=1n
Ain [tx_clk code_in2 code_in1 code_in0 train_req cal_req dout rst_n]
+ [d_tx_clk d_code_in2 d_code_in1 d_code_in0 d_train_req d_cal_req d_dout d_rst_n] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Vclock_rate clock_rate 0 0
Aclk clock_rate d_clk ctrl_clock
.model ctrl_clock d_osc cntl_array=[-1 1] freq_array=[{bitrate} {bitrate}] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
Actrl [d_tx_clk d_code_in2 d_code_in1 d_code_in0 d_train_req d_cal_req d_dout d_rst_n d_clk]
+ [d_tx_n d_tx d_eye7 d_eye6 d_eye5 d_eye4 d_eye3 d_eye2 d_eye1 d_eye0 d_clamped d_fail d_done d_busy
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_sign d_cal d_code2 d_code1 d_code0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim"]
Apins [d_code0 d_code1 d_code2 d_cal d_trim_sign d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6
+ d_busy d_done d_fail d_clamped d_eye0 d_eye1 d_eye2 d_eye3 d_eye4 d_eye5 d_eye6 d_eye7]
+ [code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ busy done fail clamped eye0 eye1 eye2 eye3 eye4 eye5 eye6 eye7] ctrl_pins
.model ctrl_pins dac_bridge out_low=0 out_high={vdd} t_rise={tpin} t_fall={tpin}
Atx [d_tx d_tx_n] [tx_p tx_n] ctrl_tx
.model ctrl_tx dac_bridge out_low={tx_low} out_high={tx_high} t_rise={tx_edge} t_fall={tx_edge}
