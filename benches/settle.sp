erdel-sense settle: 1% settling of OUT after a 20 -> 80 mV sense step (row settle_1pct)
* the upper band is crossed only on overshoot, the lower only on undershoot:
* those measures may fail (may_fail) and count as no exit
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm PWL(0 0.02 0.5u 0.02 0.502u 0.08 1.5u 0.08 1.502u 0.02)
.options method=gear reltol=1e-4
.control
set num_threads=1
* one transient per code; each lands in its own plot (tran1, tran2, tran3)
foreach code 0 16 31
  alterparam code = $code
  reset
  tran 0.5n 2.5u 0 1n
  meas tran vfin_r avg v(out) from=1.4u to=1.5u
  meas tran vfin_f avg v(out) from=2.4u to=2.5u
  meas tran vmax_r max v(out) from=0.5u to=1.5u
  let os_r = (vmax_r - vfin_r)/0.3*100
  let hi_r = vfin_r + 3m
  let lo_r = vfin_r - 3m
  let hi_f = vfin_f + 3m
  let lo_f = vfin_f - 3m
* a band never crossed counts as no exit: the start of the step
  let t_hi_r = 0.5u
  let t_lo_f = 1.5u
  meas tran t_lo_r when v(out)=$&lo_r from=0.5u to=1.5u cross=last
  meas tran t_hi_r when v(out)=$&hi_r from=0.5u to=1.5u cross=last
  meas tran t_hi_f when v(out)=$&hi_f from=1.5u to=2.5u cross=last
  meas tran t_lo_f when v(out)=$&lo_f from=1.5u to=2.5u cross=last
  let s_r = ((t_lo_r + t_hi_r + abs(t_lo_r - t_hi_r))/2 - 0.5u)*1e9
  let s_f = ((t_lo_f + t_hi_f + abs(t_lo_f - t_hi_f))/2 - 1.5u)*1e9
  echo "settle_ns_code$code = $&s_r"
  echo "settle_fall_ns_code$code = $&s_f"
  echo "overshoot_pct_code$code = $&os_r"
end
* code 16's rise for the datasheet (scripts/curves.tcl)
setplot tran2
wrdata step16.txt v(out)
* worst of the three codes
let m = (tran1.s_r + tran2.s_r + abs(tran1.s_r - tran2.s_r))/2
let w = (m + tran3.s_r + abs(m - tran3.s_r))/2
echo "settle_ns = $&w"
let m = (tran1.s_f + tran2.s_f + abs(tran1.s_f - tran2.s_f))/2
let w = (m + tran3.s_f + abs(m - tran3.s_f))/2
echo "settle_fall_ns = $&w"
let m = (tran1.os_r + tran2.os_r + abs(tran1.os_r - tran2.os_r))/2
let w = (m + tran3.os_r + abs(m - tran3.os_r))/2
echo "overshoot_pct = $&w"
.endc
.end
