erdel-sense pwrup: power-up in both supply orders, and a search aborted with TCLK stopped
* run by benches/pwrup.tcl, which puts the header and cells first and sets $CASE, $LIB
* cases: 1 AVDD first, 2 VDDL first, 3 aborted search with TCLK stopped, 4 reference
* no .ic on the level shifters: every case but 4 starts with AVDD at 0 V
.include $ROOT/benches/levels.spice
.include $ROOT/design/spice/trim_engine_x.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
xeng TCLK RST_N TRIM_EN F4 F3 F2 F1 F0 DEC C4 C3 C2 C1 C0 CKL W4 W3 W2 W1 W0 DONE VDDL 0 trim_engine_x
.model trim_engine_cosim_model d_cosim(simulation="$LIB" delay=0.3n)

.param case = $CASE
.param fuse = 3
.param t_avdd = {case == 2 ? 20.2u : 0.2u}
.param t_vddl = {case == 1 ? 20.2u : 0.2u}
.param v0 = {case == 4 ? 1 : 0}
.param t_on = {case == 4 ? 0 : max(t_avdd, t_vddl) + 10u}
.param t_rst = {case == 4 ? 0.5u : t_vddl + 10.5u}
.param t_clk = {case == 3 ? t_on + 0.8u : 1}
.param t_en = {t_clk + 0.45u}
.param t_abort = {t_en + 1.45u}
.param t_end = {case == 3 ? t_abort + 1.1u : t_on + 1.1u}

* the fixture (benches/fixture.spice) with its supplies ramped
Vavdd avdd_src 0 PWL(0 {v0*vdd} {t_avdd} {v0*vdd} {t_avdd + 10u} {vdd})
Ravdd avdd_src AVDD 1
Vvddl vddl_src 0 PWL(0 {v0*vddl} {t_vddl} {v0*vddl} {t_vddl + 10u} {vddl})
Rvddl vddl_src VDDL 1
Vibs  ibias_sup 0 {vdd}
Iibias ibias_sup IBIAS 10u
Ribias ibias_sup IBIAS 10Meg
Rsnsp gen SNSP 50
Vcm cm 0 {vcm}
Rsnsn SNSN cm 1
Vvref vref_src 0 0.4
Rvref vref_src VREF 50
Cload OUT 0 5p
Vgen gen cm 0.05

* the tester: TCLK 18 pulses in (c) (5 before TRIM_EN, 13 of the search), none else
Vtclk tclk_src 0 PULSE(0 {vddl} {t_clk - 1n} 2n 2n 48n 100n 18)
Rtclk tclk_src TCLK 50
Vrstn rstn_src 0 PWL(0 0 {t_rst} 0 {t_rst + 2n} {vddl})
Rrstn rstn_src RST_N 50
Vtrim trim_src 0 PWL(0 0 {t_en} 0 {t_en + 2n} {vddl} {t_abort} {vddl} {t_abort + 2n} 0)
Rtrim trim_src TRIM_EN 50
* fuse cells: bit k of the word reads VDDL when blown
Ef4 f4_src 0 VDDL 0 {floor(fuse/16)}
Ef3 f3_src 0 VDDL 0 {floor(fuse/8) - 2*floor(fuse/16)}
Ef2 f2_src 0 VDDL 0 {floor(fuse/4) - 2*floor(fuse/8)}
Ef1 f1_src 0 VDDL 0 {floor(fuse/2) - 2*floor(fuse/4)}
Ef0 f0_src 0 VDDL 0 {fuse - 2*floor(fuse/2)}
Rf4 f4_src F4 1k
Rf3 f3_src F3 1k
Rf2 f2_src F2 1k
Rf1 f1_src F1 1k
Rf0 f0_src F0 1k

.csparam vdd_c = {vdd}
.csparam vddl_c = {vddl}
.csparam case_c = {case}
.csparam code_f = {fuse < 16 ? fuse + 16 : fuse - 16}
.csparam t_vddl_c = {t_vddl}
.csparam t_avdd_c = {t_avdd}
.csparam t_on_c = {t_on}
.csparam t_rst_c = {t_rst}
.csparam t_abort_c = {t_abort}
.csparam t_end_c = {t_end}
.options method=gear reltol=1e-4
* 1 TOhm from every node to ground, as in benches/fixture.spice
.options rshunt=1e12
.control
set num_threads=1
save v(out) v(gen) v(cm) v(avdd) v(vddl) i(vavdd) i(vvddl) v(trim_en) v(tclk) v(rst_n) v(ckl) v(xdut.xm.ck)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(xdut.xm.t4) v(xdut.xm.t3) v(xdut.xm.t2) v(xdut.xm.t1) v(xdut.xm.t0)
+ v(xdut.xm.tb4) v(xdut.xm.tb3) v(xdut.xm.tb2) v(xdut.xm.tb1) v(xdut.xm.tb0)
* steps up to 5 ns: with 10 ns, (c) stopped at tt on 'timestep too small' as the
* comparator's SR latch resolved during the ramp (AVDD 0.9 V)
tran 1n $&t_end_c 0 5n
let half_a = 0.5*vdd_c
* reads: name and time; in (c) also the search before the abort, and the abort itself
let t_pre = max(t_vddl_c, t_avdd_c) - 0.2u
let t_pu = t_on_c + 1u
let t_srch = t_abort_c - 10n
let t_abt = t_abort_c + 20n
let t_fin = t_abort_c + 1u
if case_c eq 1
  compose rd_t values $&t_pre $&t_pu
  set rd_names = ( code_novddl code_avdd_first )
end
if case_c eq 2
  compose rd_t values $&t_pre $&t_pu
  set rd_names = ( code_noavdd code_vddl_first )
end
if case_c eq 3
  compose rd_t values $&t_pu $&t_srch $&t_abt $&t_fin
  set rd_names = ( code_pwrup code_search code_aborted code_final )
end
if case_c eq 4
  let t_low = t_rst_c - 0.1u
  compose rd_t values $&t_low $&t_pu
  set rd_names = ( code_rst code_ref )
end
let i = 0
foreach name $rd_names
  let t_rd = rd_t[i]
  let code = 0
  let ok = 1
  * before VDDL comes the VDDL side reads 0: only the latches are read
  strcmp nov "$name" "code_novddl"
  foreach b 4 3 2 1 0
    * a failed meas keeps the old value: start each from 1e9, read as missing
    let vt = 1e9
    let vtb = 1e9
    let vc = 1e9
    meas tran vt find v(xdut.xm.t$b) at=$&t_rd
    meas tran vtb find v(xdut.xm.tb$b) at=$&t_rd
    meas tran vc find v(c$b) at=$&t_rd
    let found = (vt lt 1e8) & (vtb lt 1e8) & (vc lt 1e8)
    let bit = vt gt half_a
    let code = 2*code + bit
    let rails = ((vt gt 0.9*vdd_c) & (vtb lt 0.1*vdd_c)) | ((vt lt 0.1*vdd_c) & (vtb gt 0.9*vdd_c))
    let agree = ((vc gt 0.9*vddl_c) & bit) | ((vc lt 0.1*vddl_c) & (bit eq 0))
    if $nov eq 0
      let agree = 1
    end
    let ok = ok & found & rails & agree
  end
  if ok eq 0
    let code = -1
  end
  echo "$name = $&code"
  let vck = 1e9
  meas tran vck find v(xdut.xm.ck) at=$&t_rd
  let ck = (vck gt 0.9*vdd_c) - ((vck ge 0.1*vdd_c) & (vck le 0.9*vdd_c))
  if vck gt 1e8
    let ck = -1
  end
  echo "ck_$name = $&ck"
  let i = i + 1
end
* the error at the sense input, 1 us after both supplies are valid (c: after the abort)
let t_out = rd_t[length(rd_t) - 1]
let t_out2 = t_out + 100n
* missing, they print 1e9-sized figures
let vout = 1e9
let vgen = 1e9
let iavdd = 1e9
let ivddl = 1e9
let iavdd_pre = 1e9
let ivddl_pre = 1e9
meas tran vout avg v(out) from=$&t_out to=$&t_out2
* the stimulus above the sense inputs' common mode
let vsense = v(gen) - v(cm)
meas tran vgen avg vsense from=$&t_out to=$&t_out2
let out_err_mv = ((vout - 0.4)/5 - vgen)*1000 + (code_f - 16)*0.8
echo "out_err_mv = $&out_err_mv"
* supply currents at that time, and before the second supply comes in (a), (b)
meas tran iavdd avg i(vavdd) from=$&t_out to=$&t_out2
meas tran ivddl avg i(vvddl) from=$&t_out to=$&t_out2
let iavdd_ua = -iavdd*1e6
let ivddl_ua = -ivddl*1e6
echo "iavdd_ua = $&iavdd_ua"
echo "ivddl_ua = $&ivddl_ua"
if case_c lt 3
  let t_pre2 = t_pre + 100n
  meas tran iavdd_pre avg i(vavdd) from=$&t_pre to=$&t_pre2
  meas tran ivddl_pre avg i(vvddl) from=$&t_pre to=$&t_pre2
  let iavdd_pre_ua = -iavdd_pre*1e6
  let ivddl_pre_ua = -ivddl_pre*1e6
  echo "iavdd_pre_ua = $&iavdd_pre_ua"
  echo "ivddl_pre_ua = $&ivddl_pre_ua"
end
.endc
.end
