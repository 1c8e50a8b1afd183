erdel-sense gain: closed-loop DC gain and input-pair headroom (rows gain, R5)
* V_DSsat read from a replica of each pair device: the extracted core's
* devices are renumbered and cannot be probed by name
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm 0.02
* replicas of the pair: on the ground side MPA (gate AN, drain DA) and MPB (gate AP,
* drain OUT1), hv PMOS with the body on AVDD; on the high side MNA and MNB, hv NMOS
* with the body on VSS. Both sets sit in every run, each on its own nodes; hs_c picks
XRA rad rag ras AVDD sg13_hv_pmos w=300u l=1u ng=20 m=1
XRB rbd rbg rbs AVDD sg13_hv_pmos w=300u l=1u ng=20 m=1
XNA nad nag nas 0 sg13_hv_nmos w=90u l=1u ng=9 m=1
XNB nbd nbg nbs 0 sg13_hv_nmos w=90u l=1u ng=9 m=1
Vrad rad 0 0
Vrag rag 0 0
Vras ras 0 0
Vrbd rbd 0 0
Vrbg rbg 0 0
Vrbs rbs 0 0
Vnad nad 0 0
Vnag nag 0 0
Vnas nas 0 0
Vnbd nbd 0 0
Vnbg nbg 0 0
Vnbs nbs 0 0
.csparam hs_c = {hs}
.options method=gear reltol=1e-4
.control
set num_threads=1
dc vgen 0.02 0.08 0.06
let gain_vv = (v(out)[1] - v(out)[0])/0.06
echo "gain_vv = $&gain_vv"
* R5 headroom: inputs at the common mode (0 V on the ground side, AVDD on the high
* side), the pair's V_DS against the model's V_DSsat
alter vgen dc = 0
op
let vt = v(xdut.xm.xamp.xcore.tail)
let vda = v(xdut.xm.xamp.xcore.da)
let vo1 = v(xdut.xm.xamp.out1)
let van = v(xdut.xm.an)
let vap = v(xdut.xm.ap)
if hs_c = 1
  alter vnas dc = $&vt
  alter vnag dc = $&van
  alter vnad dc = $&vda
  alter vnbs dc = $&vt
  alter vnbg dc = $&vap
  alter vnbd dc = $&vo1
else
  alter vras dc = $&vt
  alter vrag dc = $&van
  alter vrad dc = $&vda
  alter vrbs dc = $&vt
  alter vrbg dc = $&vap
  alter vrbd dc = $&vo1
end
op
* the pair's V_DS (NMOS) or V_SD (PMOS), drains DA and OUT1 against the tail
let vds_a = abs(v(xdut.xm.xamp.xcore.da) - v(xdut.xm.xamp.xcore.tail))
let vds_b = abs(v(xdut.xm.xamp.out1) - v(xdut.xm.xamp.xcore.tail))
if hs_c = 1
  let sat_a = abs(@n.xna.nsg13_hv_nmos[vdss])
  let sat_b = abs(@n.xnb.nsg13_hv_nmos[vdss])
else
  let sat_a = abs(@n.xra.nsg13_hv_pmos[vdss])
  let sat_b = abs(@n.xrb.nsg13_hv_pmos[vdss])
end
let m_a = (vds_a - sat_a)*1000
let m_b = (vds_b - sat_b)*1000
let pair_vsd_margin_mv = (m_a + m_b - abs(m_a - m_b))/2
let sat_a_mv = sat_a*1000
echo "vdssat_a_mv = $&sat_a_mv"
echo "pair_vsd_margin_mv = $&pair_vsd_margin_mv"
.endc
.end
