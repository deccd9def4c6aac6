* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* DIFFERENTIAL SOURCE
Vdiff diff 0 0
Bsp sp 0 v = {vcm_in} + v(diff)/2
Bsn sn 0 v = {vcm_in} - v(diff)/2
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}

* CODE PINS THROUGH LOGIC
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vlogic 0 sg13g2_buf_1
Xg1 code1 b1 vlogic 0 sg13g2_buf_1
Xg2 code2 b2 vlogic 0 sg13g2_buf_1

* DEVICE AND ITS LOAD
Xdut inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f
