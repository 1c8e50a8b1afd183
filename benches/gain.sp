erdel-sense gain: closed-loop DC gain and input-pair headroom (rows gain, R5)
* V_DSsat read from a replica of each pair device: the extracted core's
* devices are renumbered and cannot be probed by name
.include $ROOT/design/spice/csa_amp.spice
.include $ROOT/design/spice/csa_analog.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC csa_analog
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen 0 0.02
* replicas of MPA (gate AN, drain DA) and MPB (gate AP, drain OUT1)
XRA rad rag ras AVDD sg13_hv_pmos w=300u l=1u ng=20 m=1
XRB rbd rbg rbs AVDD sg13_hv_pmos w=300u l=1u ng=20 m=1
Vrad rad 0 0
Vrag rag 0 0
Vras ras 0 0
Vrbd rbd 0 0
Vrbg rbg 0 0
Vrbs rbs 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
dc vgen 0.02 0.08 0.06
let gain_vv = (v(out)[1] - v(out)[0])/0.06
echo "gain_vv = $&gain_vv"
* R5 headroom: inputs at 0 V, the pair's V_SD against the model's V_DSsat
alter vgen dc = 0
op
let vt = v(xdut.xamp.xcore.tail)
let vda = v(xdut.xamp.xcore.da)
let vo1 = v(xdut.xamp.out1)
let van = v(xdut.an)
let vap = v(xdut.ap)
alter vras dc = $&vt
alter vrag dc = $&van
alter vrad dc = $&vda
alter vrbs dc = $&vt
alter vrbg dc = $&vap
alter vrbd dc = $&vo1
op
let vsd_a = v(xdut.xamp.xcore.tail) - v(xdut.xamp.xcore.da)
let vsd_b = v(xdut.xamp.xcore.tail) - v(xdut.xamp.out1)
let sat_a = abs(@n.xra.nsg13_hv_pmos[vdss])
let sat_b = abs(@n.xrb.nsg13_hv_pmos[vdss])
let m_a = (vsd_a - sat_a)*1000
let m_b = (vsd_b - sat_b)*1000
let pair_vsd_margin_mv = (m_a + m_b - abs(m_a - m_b))/2
let sat_a_mv = sat_a*1000
echo "vdssat_a_mv = $&sat_a_mv"
echo "pair_vsd_margin_mv = $&pair_vsd_margin_mv"
.endc
.end
