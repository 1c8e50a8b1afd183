erdel-sense cmp: the comparator's threshold alone (rows cmp_threshold, cmp_threshold_budget)
.include $ROOT/benches/levels.spice
xbias IBIAS PB AVDD 0 bias_dist
xlsck CKL CK CKB VDDL AVDD 0 ls_up
xcmp  OUT VREF CK DP DN PB AVDD 0 cmp_strongarm
xlsd  DP DN DEC VDDL 0 ls_dn
xrt   OUT VREF CK 0 trim_routes
Cdec DEC 0 10f
.include $ROOT/benches/fixture.spice
Vgen gen cm 0
* the op-amp as a source: its closed-loop output impedance at 10 MHz, the clock's
* frequency, at tt (106 Ohm; 4 Ohm at DC), into the fixture's 5 pF
Vout out_src 0 PWL(0 {0.4 - 6m} 0.5u {0.4 - 6m} 4.5u {0.4 + 2m} 8.5u {0.4 - 6m})
Rzo out_src OUT 100
* a decision every 100 ns, CK high 50 ns: 40 decisions a ramp, 0.2 mV apart at OUT
* (0.04 mV at the sense input)
Vckl ckl_src 0 PULSE(0 {vddl} 0.6u 1n 1n 49n 100n)
Rckl ckl_src CKL 50
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref) v(dec)
tran 1n 8.6u 0 5n
let half = 0.5*vddl_c
let dv = v(out) - v(vref)
meas tran t_up when v(dec)=$&half cross=1 from=0.75u to=4.5u
meas tran t_dn when v(dec)=$&half cross=1 from=4.65u to=8.5u
* the edge that decided: the last CK rise before the change
let k_up = floor((t_up - 0.6u)/0.1u)
let k_dn = floor((t_dn - 0.6u)/0.1u)
let te_up = 0.6u + k_up*0.1u - 1n
let te_dn = 0.6u + k_dn*0.1u - 1n
let tp_up = te_up - 0.1u
let tp_dn = te_dn - 0.1u
meas tran dv_up find dv at=$&te_up
meas tran dvp_up find dv at=$&tp_up
meas tran dv_dn find dv at=$&te_dn
meas tran dvp_dn find dv at=$&tp_dn
* midway between the last edge of the old decision and the first of the new, at the
* sense input
let thr_up_mv = 1000*(dv_up + dvp_up)/2/5
let thr_dn_mv = 1000*(dv_dn + dvp_dn)/2/5
let threshold_mv = (thr_up_mv + thr_dn_mv)/2
let hysteresis_mv = thr_up_mv - thr_dn_mv
echo "threshold_up_mv = $&thr_up_mv"
echo "threshold_dn_mv = $&thr_dn_mv"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
