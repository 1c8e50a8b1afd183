erdel-sense offset split: untrimmed offset and comparator threshold of one mismatch draw
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm 0
* comparator alone, in reset, inputs driven: its threshold against VREF
xbc ibc pbc AVDD 0 bias_dist
Ibc avdd_src ibc 10u
xcs cin VREF ckc dpc dnc pbc AVDD 0 cmp_strongarm
Vcin cin 0 0.4
Vckc ckc 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let off_mv = (v(out) - 0.4)/5*1e3
echo "off_mv = $&off_mv"
* second preamp balanced: the threshold at the comparator's input (at OUT)
dc vcin 0.39 0.41 0.0001
let dif = v(xcs.ep) - v(xcs.en)
meas dc vth when dif=0 cross=1
let thr_mv = (vth - 0.4)*1e3
echo "thr_mv = $&thr_mv"
.endc
.end
