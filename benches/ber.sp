haber-lume bit-error run, PRBS7 through the 5 MHz channel
* The ber driver picks the code whose fitted zero lies nearest the channel pole,
* runs this deck and counts errors over the second PRBS7 period.

.param code=0 bitrate=100e6 fchan=5e6
.param vpp=0.1 tedge=1n tbit={1/bitrate}
.param tramp=0 tdelay=0
.param input_offset=0 ; static differential offset at the source, inp above inn
.param rsource=50 rchannel=950
.param cchannel={1/(6.283185307*(rsource+rchannel)*fchan)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param tstop={tdelay+2*127*tbit+16*tbit} tmax=200p

.include circuits/haber_lume.spice

* SUPPLIES
* tramp above zero starts the chain from a supply ramp instead of its operating point
Vdd vdd 0 pwl(0 {vdd*(tramp<=0)} {max(tramp,1e-12)} {vdd})
Vlogic vlogic 0 {vdd}

* PRBS7 SOURCE AND RC CHANNEL
.include prbs7.inc
Rsp sp chp {rsource}
Rsn sn chn {rsource}
Rchp chp inp {rchannel}
Rchn chn inn {rchannel}
Cchp inp 0 {cchannel}
Cchn inn 0 {cchannel}

* CODE PINS THROUGH LOGIC
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Xg0 code0 b0 vlogic 0 sg13g2_buf_1
Xg1 code1 b1 vlogic 0 sg13g2_buf_1
Xg2 code2 b2 vlogic 0 sg13g2_buf_1

.include benches/trim_pins.inc

* DEVICE AND ITS LOAD
Xdut inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

* The step and reltol come from a comparison at every corner against 50 ps and
* 1e-4 (Simulation cost). 200 ps still gives ten points a cycle at 500 MHz.
.option reltol=1e-3
.tran {tmax} {tstop} 0 {tmax} ; 200 ps, ten points a cycle to 500 MHz

.control
save dout vdd#branch xdut.op xdut.on
run
rusage time
let slicer_in = v(xdut.op) - v(xdut.on)
write ber.raw v(dout) i(vdd) slicer_in
.endc
.end
