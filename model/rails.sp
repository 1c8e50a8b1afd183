erdel-sense model rails: OUT driven into each rail and out again, on the transistors
* a leading-edge spike (SNSP 0.8 V for 100 ns: OUT past V_OH) and a negative sense
* voltage while the switch is off (SNSP -0.1 V for 400 ns: OUT below V_OL), each
* back to 50 mV; recovery = last exit, after the return, from the final value +- 1%
* of the way from the rail (as the settling row's band is 1% of its step)
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm PWL(0 0.05 0.3u 0.05 0.302u 0.8 0.4u 0.8 0.402u 0.05 0.9u 0.05 0.902u -0.1
+ 1.3u -0.1 1.302u 0.05 1.8u 0.05)
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
tran 0.5n 1.8u 0 1n
meas tran vfin_h avg v(out) from=0.8u to=0.9u
meas tran vfin_l avg v(out) from=1.7u to=1.8u
meas tran vtop max v(out) from=0.3u to=0.6u
meas tran vbot min v(out) from=0.9u to=1.4u
let hi_h = vfin_h + 0.01*(vtop - vfin_h)
let lo_h = vfin_h - 0.01*(vtop - vfin_h)
let hi_l = vfin_l + 0.01*(vfin_l - vbot)
let lo_l = vfin_l - 0.01*(vfin_l - vbot)
* from the return edge; a band not crossed counts as no exit
let t1 = 0.402u
let t2 = 0.402u
let t3 = 1.302u
let t4 = 1.302u
meas tran t1 when v(out)=$&hi_h from=0.402u to=0.9u cross=last
meas tran t2 when v(out)=$&lo_h from=0.402u to=0.9u cross=last
meas tran t3 when v(out)=$&hi_l from=1.302u to=1.8u cross=last
meas tran t4 when v(out)=$&lo_l from=1.302u to=1.8u cross=last
let rec_hi_ns = (max(t1, t2) - 0.402u)*1e9
let rec_lo_ns = (max(t3, t4) - 1.302u)*1e9
echo "out_top_v = $&vtop"
echo "out_bottom_v = $&vbot"
echo "recovery_hi_ns = $&rec_hi_ns"
echo "recovery_lo_ns = $&rec_lo_ns"
.endc
.end
