erdel-sense model blocks: the real-number model's parameters at one corner
* amplifier, loop broken at OUT (probe Vi, Ii as in benches/loop.sp)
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
* 50 mV for the operating point; then OUT held at each rail for 400 ns (SNSP 0.8 V,
* -0.1 V, the ends of the DC sweep) and let go
Vgen gen cm PWL(0 0.05 0.3u 0.05 0.302u 0.8 0.7u 0.8 0.702u 0.05 1.3u 0.05 1.302u -0.1
+ 1.7u -0.1 1.702u 0.05)
* feedback network alone: AN held at 0 V, OUT driven
xnetf 0 0 0 outf apf anf 0 dut_net
Vanf anf 0 0
Voutf outf 0 0 AC 1
.options method=gear reltol=1e-4
.control
set num_threads=1
* gain and output swing: DC transfer
dc vgen -0.1 0.8 0.005
meas dc o20 find v(out) at=0.02
meas dc o80 find v(out) at=0.08
let g = (o80 - o20)/0.06
meas dc vol min v(out)
meas dc voh max v(out)
echo "gain_vv = $&g"
echo "vol_v = $&vol"
echo "voh_v = $&voh"
* OUT1 where OUT leaves each rail (20 mV inside it), for the recovery below
let ve_l = vol + 0.02
let ve_h = voh - 0.02
meas dc o1_el find v(xamp.xm.out1) when v(out)=$&ve_l
meas dc o1_eh find v(xamp.xm.out1) when v(out)=$&ve_h
* kept as strings: the dc plot's vectors are gone once the tran plot is current
set o1_el = "$&o1_el"
set o1_eh = "$&o1_eh"
* feedback network: I(AN)/V(OUT) = 1/5R + s Cf, corner at 45 deg
alter vi ac = 0
alter ii ac = 0
ac dec 40 100k 10g
let y = i(vanf)
let yph = 180/pi*cph(y)
let ff = -1
meas ac ff when yph=45 rise=1
let tauf = 1e9/(2*pi*ff)
let rfb = 1/real(y[0])
echo "tau_f_ns = $&tauf"
set tauf_s = "$&tauf"
echo "r_fb_ohm = $&rfb"
* loop gain T at codes 0, 16, 31, comparator in reset (Tian, as in benches/loop.sp):
* crossover fc, phase margin, and ft = |T| f at 1 MHz (the integrator's constant)
set n = 1
foreach code 0 16 31
  alterparam code = $code
  reset
  alter voutf ac = 0
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 10k 2g
  let v1r = v(oa)
  let i1r = i(vi)
  let nn = $n + 1
  set n = "$&nn"
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 10k 2g
  let t = -1/(1 - 1/(2*({ac$n}.i1r*v(oa) - {ac$n}.v1r*i(vi)) + {ac$n}.v1r + i(vi)))
  let nn = $n + 1
  set n = "$&nn"
  let tdb = vdb(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  let phu = -1000
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  let fc = fu/1e6
  let tf = mag(t)*frequency/1e6
  let ft = -1
  meas ac ft find tf at=1e6
  echo "ft_mhz_code$code = $&ft"
  echo "fc_mhz_code$code = $&fc"
  echo "pm_deg_code$code = $&pm"
  if $code = 16
    set t16plot = "$curplot"
  end
end
* the doublet: the closed loop at code 16 against the model's form, N = H (1 + T)/T
* (1 + s tau_f), normalised at 10 kHz, is 1 where the network's signal path and its
* feedback share the one pole 5R Cf. Its rise r_d up to twice the crossover (the two
* sides' input capacitances unequal) is the model's doublet D = (1 + s r_d tau_d)/(1 +
* s tau_d), tau_d from where |N| reaches sqrt(r_d); no rise, no doublet
alterparam code = 16
reset
alter voutf ac = 0
alter vi ac = 0
alter ii ac = 0
alter vgen ac = 1
ac dec 40 10k 2g
let tcl = {$t16plot}.t
let ncl = v(out)*(1 + tcl)/tcl*(1 + j(2*pi*frequency*$tauf_s*1e-9))
let nmag = mag(ncl/ncl[0])
let flim = 2e6*{$t16plot}.fc
meas ac r_d max nmag from=10k to=$&flim
let r_d = (r_d + 1 + abs(r_d - 1))/2
let sq_d = sqrt(r_d)
let f_d = -1
meas ac f_d when nmag=$&sq_d rise=1
let tau_d = 10
if f_d gt 0
  let tau_d = 1e9/(2*pi*f_d*sq_d)
else
  let r_d = 1
end
echo "r_d = $&r_d"
echo "tau_d_ns = $&tau_d"
alter vgen ac = 0
* the rails at code 16: large-signal slew into the high rail and out of it (the pair
* fully switched), and the recovery from each rail
alterparam code = 16
reset
tran 0.2n 2.3u 0 0.5n
let dvo = deriv(v(out))
meas tran srr_l max dvo from=0.3u to=0.7u
meas tran srf_l min dvo from=0.702u to=1.3u
let sr_rise = srr_l/1e6
let sr_fall = -srf_l/1e6
echo "sr_rise_vus = $&sr_rise"
echo "sr_fall_vus = $&sr_fall"
* recovery: from the reversal at the op-amp's inputs until OUT1 is back where OUT
* leaves the rail (the network's own delay is the model's tau_f)
let vid = v(ap) - v(an)
meas tran tx_h when vid=0 cross=1 from=0.7u
meas tran tx_l when vid=0 cross=1 from=1.7u
meas tran tr_h when v(xamp.xm.out1)=$o1_eh cross=1 from=0.702u
meas tran tr_l when v(xamp.xm.out1)=$o1_el cross=1 from=1.702u
let t_sat_h = (tr_h - tx_h)*1e9
let t_sat_l = (tr_l - tx_l)*1e9
echo "t_sat_h_ns = $&t_sat_h"
echo "t_sat_l_ns = $&t_sat_l"
.endc
.end
