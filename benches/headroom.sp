haber-lume input common-mode headroom of the Gm units and the slicer preamp
* The chain gives the operating common modes. Separate fixtures sweep the
* input common mode of one gm_unit and of the slicer; an edge of the input
* range is where the small-signal gain has fallen 10% below its peak.
* haber_lume.headroom runs this deck and reviews Vds above Vdsat of every
* device of the chain at its operating point.

.param vdiff=2m cmsweep=0.6

* SCHEMATIC SUBCIRCUITS OF GM_CORE
* gm_core itself may be the extracted layout, which has none of these inside.
.include circuits/gm_unit.spice
.include circuits/gm_cmfb.spice
.include circuits/bias_gen.spice

.include circuits/haber_lume.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

.include benches/trim_pins.inc

* CHAIN AT ITS OPERATING POINT
Vsp sp 0 {vcm_in}
Vsn sn 0 {vcm_in}
Rsp sp inp 1k
Rsn sn inn 1k
Xdut inp inn 0 0 0 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 haber_lume
Xload sink dout vlogic 0 sg13g2_buf_1
Cwire dout 0 20f

* GM UNIT FIXTURE
* Two units with opposite differential inputs cancel each other's systematic
* offset; outputs are held at the CMFB level, whose sense amplifier sets vcm.
Vcm cm 0 {cmsweep}
Bup up 0 v = v(cm) + {vdiff/2}
Bdn dn 0 v = v(cm) - {vdiff/2}
Xbias ib_sf ib_amp ib_slc vbp vbnf vcp vcn vref vdd 0 bias_gen
Rsf ib_sf 0 20k
Ramp vdd ib_amp 50k
Rslc vdd ib_slc 50k
Voa outa 0 0.4
Vob outb 0 0.4
Voc outc 0 0.4
Vod outd 0 0.4
Xsense outa outb vref vcmfb vbp vdd 0 gm_cmfb
Xunita up dn outa outb vbp vcp vcn vbnf vcmfb vdd 0 gm_unit
Xunitb dn up outc outd vbp vcp vcn vbnf vcmfb vdd 0 gm_unit

* SLICER FIXTURE
Bsup sup 0 v = v(cm) + {vdiff/2}
Bsdn sdn 0 v = v(cm) - {vdiff/2}
Isa ibsa 0 10u
Isb ibsb 0 10u
Xslicea sup sdn douta ibsa vdd 0 slicer
Xsliceb sdn sup doutb ibsb vdd 0 slicer

.control
echo "netlist: operating points from the chain with the listed gm_core (extracted once drawn), input ranges from schematic fixtures of gm_unit and gm_cmfb"
op
let cm_a = (v(xdut.ap) + v(xdut.an)) / 2
let cm_eq = (v(xdut.eqp) + v(xdut.eqn)) / 2
let cm_o = (v(xdut.op) + v(xdut.on)) / 2
let show_a = 1000 * cm_a
let show_eq = 1000 * cm_eq
let show_o = 1000 * cm_o
echo "cm_ap_mv = $&show_a"
echo "cm_eqp_mv = $&show_eq"
echo "cm_op_mv = $&show_o"
set cma = $&cm_a
set cmeq = $&cm_eq
set cmo = $&cm_o

* DEVICE REVIEW
* haber_lume.headroom writes a line a device here, before the sweep replaces the operating point.

dc Vcm 0 $&v(vdd) 0.002
let sweep = v(cm)
let top = vecmax(sweep)

* unit gm from the differential output current, both units
let gm_unit = abs((i(voa) - i(vob)) - (i(voc) - i(vod))) / (2 * 2m)
let unit_level = gm_unit / vecmax(gm_unit) - 0.9
* slicer preamp gain from its two output nodes
let gain_slicer = abs((v(xslicea.d1) - v(xslicea.d2)) - (v(xsliceb.d1) - v(xsliceb.d2))) / (2 * 2m)
let slicer_level = gain_slicer / vecmax(gain_slicer) - 0.9

* nearest edges either side of each operating point; the sweep ends count as edges
let low_mask = (unit_level lt 0) * (sweep lt $cma)
let high_mask = (unit_level lt 0) * (sweep gt $cma)
let edge_low = vecmax(sweep * low_mask)
let edge_high = vecmin(sweep + (top - sweep) * (1 - high_mask))
let margin_mv = 1000 * min($cma - edge_low, edge_high - $cma)
echo "edges $&edge_low $&edge_high"
echo "margin_mv = $&margin_mv"

let low_mask = (unit_level lt 0) * (sweep lt $cmeq)
let high_mask = (unit_level lt 0) * (sweep gt $cmeq)
let edge_low = vecmax(sweep * low_mask)
let edge_high = vecmin(sweep + (top - sweep) * (1 - high_mask))
let margin_mv = 1000 * min($cmeq - edge_low, edge_high - $cmeq)
echo "edges $&edge_low $&edge_high"
echo "margin_mv = $&margin_mv"

let low_mask = (slicer_level lt 0) * (sweep lt $cmo)
let high_mask = (slicer_level lt 0) * (sweep gt $cmo)
let edge_low = vecmax(sweep * low_mask)
let edge_high = vecmin(sweep + (top - sweep) * (1 - high_mask))
let margin_mv = 1000 * min($cmo - edge_low, edge_high - $cmo)
echo "edges $&edge_low $&edge_high"
echo "margin_mv = $&margin_mv"
.endc
.end
