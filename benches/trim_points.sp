erdel-sense trim, drift: offset at codes 0, 31 and the trimmed code, one temperature
* run by benches/trim.tcl at -40 and 125 C with the search's header (same draws)
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_sweep.spice
Vgen gen cm 0
.options method=gear reltol=1e-4
.control
set num_threads=1
foreach code 0 31 $TRIMMED
  alter vcode dc = $code
  op
  let off = (v(out) - 0.4)/5*1000
  echo "off_code$code = $&off"
end
.endc
.end
