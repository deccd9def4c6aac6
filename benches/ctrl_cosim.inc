* CONTROLLER THROUGH D_COSIM
* tb/ctrl_cosim.sv compiled by Icarus into ctrl_cosim in the run folder (haber_lume.cosim).
* Both vectors are listed from their highest bit down, as d_cosim maps them.
* Inputs: rst_n dout cal_req train_req code_in0..2, read at vdd/2. The bit clocks run inside
* the logic, from the compile's parameters.
* Outputs: code0..2 cal trim_sign trim0..6 to the chain's pins, status and eye_lsb0..7,
* and tx_p, tx_n, the transmitter's bit, between tx_low and tx_high for the channel.
* Bridges switch in 10 ps, a thousandth of a bit, and the pins rise in tpin.
.param tpin=100p tx_low=0 tx_high=1 tx_edge=1n
Ain [code_in2 code_in1 code_in0 train_req cal_req dout rst_n]
+ [d_code_in2 d_code_in1 d_code_in0 d_train_req d_cal_req d_dout d_rst_n] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Actrl [d_code_in2 d_code_in1 d_code_in0 d_train_req d_cal_req d_dout d_rst_n]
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
