erdel-sense trim, transfer at 27 C: offset at every code, one sample
* run by benches/trim.tcl with the search's header (same draws)
* noise_mv: an estimate from .noise (ngspice has no periodic noise analysis)
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sweep.spice
Vgen gen cm 0 AC 1
.options method=gear reltol=1e-4
.control
set num_threads=1
dc vcode 0 31 1
let off = (v(out) - 0.4)/5*1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let o = off[$code]
  echo "off_code$code = $&o"
end
* decision noise at code 16, at the comparator preamp's second-stage outputs ep, en
alter vcode dc = 16
noise v(xdut.xm.xcmp.ep, xdut.xm.xcmp.en) vgen dec 20 10k 1g
* rms noise at the preamp output (integrated plot) over its gain from the sense
* input at 10 kHz (the spectral plot before it)
let tot = onoise_total
set tot_s = "$&tot"
setplot previous
let a0 = onoise_spectrum[0]/inoise_spectrum[0]
let noise_mv = $tot_s/a0*1000
echo "noise_mv = $&noise_mv"
.endc
.end
