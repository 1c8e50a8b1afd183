erdel-sense net match: the gain network alone, its 5R/R ratio and its AP, AN capacitance
* pins at their levels in the trim (inputs near 0 V, VREF and OUT at 0.4 V);
* a linear network: tight tolerances so that 0.01% of ratio reads true
xnet SNSP SNSN VREF OUT AP AN 0 gain_net
Vsp SNSP 0 0.1
Vsn SNSN 0 0.1
Vvr VREF 0 0.4
Vo  OUT 0 0.4
Vap ap_drv 0 0.15
Van an_drv 0 0.15
Rap ap_drv AP 1e12
Ran an_drv AN 1e12
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
set num_threads=1
* ratio: AP divides SNSP - VREF as 5R : R, AN divides SNSN - OUT
op
let rp = (v(ap) - v(vref))/(v(snsp) - v(ap))
let rn = (v(an) - v(out))/(v(snsn) - v(an))
let ep = (rp/5 - 1)*100
let en = (rn/5 - 1)*100
echo "ratio_p = $&rp"
echo "ratio_n = $&rn"
* the worse side, signed
let ratio_err_pct = ep
if abs(en) gt abs(ep)
  let ratio_err_pct = en
end
echo "ratio_err_pct = $&ratio_err_pct"
* capacitance at AP and at AN, every other pin held: Im(Y)/w at 1 MHz, probed
* through a source in series with each node in turn
alter rap = 1e-3
alter ran = 1e12
alter vap ac = 1
ac lin 1 1meg 1meg
let cap_ap = imag(-i(vap))/(2*pi*1e6)
alter rap = 1e12
alter ran = 1e-3
alter vap ac = 0
alter van ac = 1
ac lin 1 1meg 1meg
let cap_an = imag(-i(van))/(2*pi*1e6)
let cap_ap_ff = ac1.cap_ap*1e15
let cap_an_ff = cap_an*1e15
let cap_err_pct = (ac1.cap_ap/cap_an - 1)*100
echo "cap_ap_ff = $&cap_ap_ff"
echo "cap_an_ff = $&cap_an_ff"
echo "cap_err_pct = $&cap_err_pct"
.endc
.end
