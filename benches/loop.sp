erdel-sense loop: phase margin of the gain-of-5 loop (row phase_margin, R2, R6)
* loop broken at OUT; Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2))
.include $ROOT/benches/levels.spice
xbias IBIAS PB AVDD 0 bias_dist
xnet  SNSP SNSN VREF OUT AP AN 0 dut_net
xamp  AP AN oa PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD 0 dut_amp
xrt   AP AN OUT 0 csa_routes
xls4  C4 T4 TB4 VDDL AVDD 0 ls_up
xls3  C3 T3 TB3 VDDL AVDD 0 ls_up
xls2  C2 T2 TB2 VDDL AVDD 0 ls_up
xls1  C1 T1 TB1 VDDL AVDD 0 ls_up
xls0  C0 T0 TB0 VDDL AVDD 0 ls_up
xlsck CKL CK CKB VDDL AVDD 0 ls_up
xcmp  OUT VREF CK DP DN PB AVDD 0 cmp_strongarm
xlsd  DP DN DEC VDDL 0 ls_dn
Vi oa OUT 0 AC 1
Ii 0 oa 0 AC 0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm 0.05
.options method=gear reltol=1e-4
.control
set num_threads=1
set n = 0
* a failed ac makes no plot, and the lines after it would read the last one:
* from then on nothing is printed
set failed = 0
* six cases: codes 0, 16, 31 with the comparator in reset, then latched
foreach case 0 16 31 100 116 131
  let lat = floor($case/100)
  let c = $case - 100*lat
  alterparam code = $&c
  alterparam ckl_on = $&lat
  reset
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 10k 2g
  let nn = $n + 1
  set n = "$&nn"
  strcmp miss "$curplot" "ac$n"
  if $miss ne 0
    set failed = 1
  end
  let v1r = v(oa)
  let i1r = i(vi)
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 10k 2g
  let t = -1/(1 - 1/(2*({ac$n}.i1r*v(oa) - {ac$n}.v1r*i(vi)) + {ac$n}.v1r + i(vi)))
  let nn = $n + 1
  set n = "$&nn"
  strcmp miss "$curplot" "ac$n"
  if $miss ne 0
    set failed = 1
  end
  let tdb = vdb(t)
  let tph = 180/pi*cph(t)
* every measure preset in each case, so a failed one never keeps the last case's value
  let fu = -1
  let phu = -1000
  let f180 = 0
  let gmdb = 0
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  let ugf = fu/1e6
  if $failed eq 0
    echo "pm_deg_case$case = $&pm"
    echo "ugf_mhz_case$case = $&ugf"
  end
* gain margin at -180 deg; if the phase never gets there below 2 GHz, the loss
* at 2 GHz stands as a lower bound
  let gm = -tdb[length(tdb) - 1]
  meas ac f180 when tph=-180 fall=1
  if f180 gt 0
    meas ac gmdb find tdb at=$&f180
    let gm = -gmdb
  end
  if $failed eq 0
    echo "gm_db_case$case = $&gm"
  end
end
* code 16, comparator in reset, for the datasheet (scripts/curves.tcl)
setplot ac4
wrdata loop16.txt tdb tph
* worst over the six cases (plots ac2, ac4, ..., ac12 hold T): the lowest
* margins and the lowest crossover
let w = ac2.pm
let u = ac2.ugf
let g = ac2.gm
foreach p ac4 ac6 ac8 ac10 ac12
  let w = (w + {$p}.pm - abs(w - {$p}.pm))/2
  let u = (u + {$p}.ugf - abs(u - {$p}.ugf))/2
  let g = (g + {$p}.gm - abs(g - {$p}.gm))/2
end
let gbw = u*6
if $failed eq 0
  echo "pm_deg = $&w"
  echo "ugf_mhz = $&u"
  echo "gbw_mhz = $&gbw"
  echo "gm_db = $&g"
else
  echo "loop: an ac analysis failed; no worst figure"
end
.endc
.end
