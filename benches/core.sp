erdel-sense core: trim span of the drawn csa_core (row core_trim_span, E1)
* inputs shorted at 0 V, T/TB at AVDD levels through 1 kOhm, no comparator
* offset at the op-amp inputs (OUT - VREF)/6; a higher code lowers OUT
.include $ROOT/benches/levels.spice
xbias IBIAS PB AVDD 0 bias_dist
xnet  SNSP SNSN VREF OUT AP AN 0 dut_net
xamp  AP AN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD 0 dut_amp
xrt   AP AN OUT 0 csa_routes
.include $ROOT/benches/fixture.spice
Vgen gen cm 0
* code pins at AVDD levels: T[k] = c[k], TB[k] = not c[k]
.param code = 16
Vt4 t4s 0 {vdd*floor(code/16)}
Vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
Vb4 b4s 0 {vdd*(1 - floor(code/16))}
Vb3 b3s 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vb2 b2s 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vb1 b1s 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vb0 b0s 0 {vdd*(1 - code + 2*floor(code/2))}
Rt4 t4s T4 1k
Rt3 t3s T3 1k
Rt2 t2s T2 1k
Rt1 t1s T1 1k
Rt0 t0s T0 1k
Rb4 b4s TB4 1k
Rb3 b3s TB3 1k
Rb2 b2s TB2 1k
Rb1 b1s TB1 1k
Rb0 b0s TB0 1k
.options method=gear reltol=1e-4
.control
set num_threads=1
foreach code 0 16 31
  alterparam code = $code
  reset
  op
  let off = (v(out) - v(vref))/6*1000
  echo "offset_code$code = $&off"
end
let span = op1.off - op3.off
echo "trim_span_mv = $&span"
.endc
.end
