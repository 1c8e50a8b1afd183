erdel-sense trim, search: the production trim at 27 C on one mismatch sample
* run by benches/trim.tcl, which puts the header (corner, seed) and the cells first
.include $ROOT/benches/search.spice
.model trim_engine_cosim_model d_cosim(simulation="$ROOT/build/cosim/trim_engine_cosim.so" delay=0.3n)
Vgen gen cm 0
.control
set num_threads=1
save v(out) v(vref) v(done) v(ckl) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 0.5n 5.5u 0 10n
let half = 0.5*vddl_c
meas tran vo16 avg v(out) from=0.5u to=0.95u
meas tran votr avg v(out) from=5.0u to=5.5u
let off_untrim_mv = (vo16 - 0.4)/5*1000
let off_trim_mv = (votr - 0.4)/5*1000
echo "off_untrim_mv = $&off_untrim_mv"
echo "off_trim_mv = $&off_trim_mv"
meas tran vdone find v(done) at=4.45u
let trim_done = vdone gt half
echo "trim_done = $&trim_done"
meas tran vc4 find v(c4) at=5.3u
meas tran vc3 find v(c3) at=5.3u
meas tran vc2 find v(c2) at=5.3u
meas tran vc1 find v(c1) at=5.3u
meas tran vc0 find v(c0) at=5.3u
let code = 16*(vc4 gt half) + 8*(vc3 gt half) + 4*(vc2 gt half) + 2*(vc1 gt half) + (vc0 gt half)
echo "code_applied = $&code"
meas tran t_ckl when v(ckl)=$&half rise=5 from=1.0u
let pre = t_ckl - 1n
let post = t_ckl + 100n
let dv = v(out) - v(vref)
meas tran dv0 find dv at=$&pre
meas tran dvmax max dv from=$&pre to=$&post
meas tran dvmin min dv from=$&pre to=$&post
let kick_mv = 1000*(abs(dvmax - dv0) + abs(dvmin - dv0) + abs(abs(dvmax - dv0) - abs(dvmin - dv0)))/2
echo "kick_mv = $&kick_mv"
.endc
.end
