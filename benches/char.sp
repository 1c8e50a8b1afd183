erdel-sense char: figures reported beyond the rows (noise, PSRR, CMRR, input range, output swing)
* noise: an estimate from .noise, with the bench's sources' own noise in it
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm 0.05
.options method=gear reltol=1e-4
.control
set num_threads=1
* noise at OUT referred to the sense input: density at 100 kHz and 1 MHz, and rms
* from 10 Hz to 10 MHz
alter vgen ac = 1
noise v(out) vgen dec 20 10 10meg
let ntot = inoise_total
set ntot_s = "$&ntot"
setplot previous
* 20 points a decade from 10 Hz: 100 kHz is point 80, 1 MHz point 100
let noise_100k_nv = inoise_spectrum[80]*1e9
let noise_1m_nv = inoise_spectrum[100]*1e9
let noise_rms_uv = $ntot_s*1e6
let f80 = frequency[80]
let f100 = frequency[100]
echo "noise at $&f80 Hz and $&f100 Hz"
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1m_nv = $&noise_1m_nv"
echo "noise_rms_uv = $&noise_rms_uv"
alter vgen ac = 0
* supply rejection, input-referred: 5 / |OUT / AVDD|
alter vavdd ac = 1
ac dec 20 10k 10meg
let rej = 5/mag(v(out))
meas ac psrr_lo find rej at=100k
meas ac psrr_hi find rej at=1meg
let psrr_100k_db = 20*log10(psrr_lo)
let psrr_1m_db = 20*log10(psrr_hi)
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
* common-mode rejection: SNSP and SNSN moved together
alter vavdd ac = 0
alter vcm ac = 1
ac dec 20 10k 10meg
let rej = 5/mag(v(out))
meas ac cmrr_lo find rej at=100k
meas ac cmrr_hi find rej at=1meg
let cmrr_100k_db = 20*log10(cmrr_lo)
let cmrr_1m_db = 20*log10(cmrr_hi)
echo "cmrr_100k_db = $&cmrr_100k_db"
echo "cmrr_1m_db = $&cmrr_1m_db"
* input range: where the incremental gain stays within 1% of its value at 50 mV
dc vgen -0.1 0.8 0.002
let g = deriv(v(out))
meas dc g50 find g at=0.05
let glo = 0.99*g50
meas dc vin_min when g=$&glo rise=1
meas dc vin_max when g=$&glo fall=1
meas dc vout_min find v(out) at=$&vin_min
meas dc vout_max find v(out) at=$&vin_max
let vin_min_mv = vin_min*1e3
let vin_max_mv = vin_max*1e3
echo "vin_min_mv = $&vin_min_mv"
echo "vin_max_mv = $&vin_max_mv"
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
.endc
.end
