* jesquad rb_check: the bulk-path resistor RB, res_high_po against res_xhigh_po, one resistor each
* Each strip is about 30 MOhm at tt: res_high_po 0.35 x 30000 um, res_xhigh_po 0.35 x 4070 um.
* Its far end sits at VDD - 0.13 V (the bulk's level), its body on VSS; the near end takes a
* test current. Printed: the resistance, the noise ngspice gives at 1 Hz against sqrt(4kTR),
* and the end capacitance at the driven end (the kit lumps half the strip's oxide capacitance
* at each end).

vb far 0 {vdd-0.13}
ihp 0 nhp dc 0 ac 1
xhp nhp far 0 sky130_fd_pr__res_high_po w=0.35 l=30000
ixh 0 nxh dc 0 ac 1
xxh nxh far 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4070
* the absolute temperature, for kT
btk tk 0 v = temper + 273.15
rtk tk 0 1

.control
set wr_singlescale
* RESISTANCE: 10 nA through each strip
alter ihp dc = 10n
alter ixh dc = 10n
op
let rhp = (v(nhp) - v(far))/10n
let rxh = (v(nxh) - v(far))/10n
let rb_high_po_mohm = rhp/1e6
let rb_xhigh_po_mohm = rxh/1e6
set rhp = $&rhp
set rxh = $&rxh
let tk = v(tk)
set tk = $&tk
echo "rb_high_po_mohm = $&rb_high_po_mohm"
echo "rb_xhigh_po_mohm = $&rb_xhigh_po_mohm"
alter ihp dc = 0
alter ixh dc = 0
op
* END CAPACITANCE at the driven end, from the admittance at 1 Hz
ac lin 1 1 1
let chp = imag(1/v(nhp))/(2*pi*1)
let cxh = imag(1/v(nxh))/(2*pi*1)
let rb_high_po_cend_ff = chp*1e15
let rb_xhigh_po_cend_ff = cxh*1e15
echo "rb_high_po_cend_ff = $&rb_high_po_cend_ff"
echo "rb_xhigh_po_cend_ff = $&rb_xhigh_po_cend_ff"
* NOISE at 1 Hz against sqrt(4kTR)
let kt = 1.380649e-23*$tk
let rb_high_po_4ktr_nv = sqrt(4*kt*$rhp)*1e9
let rb_xhigh_po_4ktr_nv = sqrt(4*kt*$rxh)*1e9
echo "rb_high_po_4ktr_nv = $&rb_high_po_4ktr_nv"
echo "rb_xhigh_po_4ktr_nv = $&rb_xhigh_po_4ktr_nv"
noise v(nhp) ihp dec 1 1 10
setplot previous
let rb_high_po_noise_nv = onoise_spectrum[0]*1e9
echo "rb_high_po_noise_nv = $&rb_high_po_noise_nv"
noise v(nxh) ixh dec 1 1 10
setplot previous
let rb_xhigh_po_noise_nv = onoise_spectrum[0]*1e9
echo "rb_xhigh_po_noise_nv = $&rb_xhigh_po_noise_nv"
.endc
.end
