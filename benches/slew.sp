erdel-sense slew: output slew rate, 0 -> 200 mV sense step (stretch row slew)
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm PWL(0 0 0.5u 0 0.502u 0.2 1.5u 0.2 1.502u 0)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 2.1u 0 0.5n
meas tran tr20 when v(out)=0.6 rise=1 from=0.5u
meas tran tr80 when v(out)=1.2 rise=1 from=0.5u
meas tran tf80 when v(out)=1.2 fall=1 from=1.5u
meas tran tf20 when v(out)=0.6 fall=1 from=1.5u
let sr = 0.6/(tr80 - tr20)/1e6
let sf = 0.6/(tf20 - tf80)/1e6
let slew_vus = (sr + sf - abs(sr - sf))/2
echo "slew_rise_vus = $&sr"
echo "slew_fall_vus = $&sf"
echo "slew_vus = $&slew_vus"
.endc
.end
