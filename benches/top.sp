erdel-sense top: the whole circuit, trimmed, then reproducing the 1 MHz sense ramp
.include $ROOT/benches/search.spice
.model trim_engine_cosim_model d_cosim(simulation="$ROOT/build/cosim/trim_engine_cosim.so" delay=0.3n)
Vgen gen cm PWL(0 0 5.5u 0 5.502u 0.02 5.9u 0.08 5.902u 0
+ 6.5u 0 6.502u 0.02 6.9u 0.08 6.902u 0
+ 7.5u 0 7.502u 0.02 7.9u 0.08 7.902u 0)
.control
set num_threads=1
save v(out) v(vref) v(gen) v(cm) v(done) v(trim_en) v(ckl) v(dec) v(xdut.xm.ck) v(xdut.xm.dp) v(xdut.xm.dn) v(xdut.xm.xcmp.lop) v(xdut.xm.xcmp.lon) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 0.5n 7.95u 0 1n
* the search completed: DONE high before TRIM_EN falls
meas tran vdone find v(done) at=4.45u
let trim_done = vdone gt 0.5*vddl_c
echo "trim_done = $&trim_done"
* the fused code, applied after TRIM_EN fell (bits read at 5.3 us)
meas tran vc4 find v(c4) at=5.3u
meas tran vc3 find v(c3) at=5.3u
meas tran vc2 find v(c2) at=5.3u
meas tran vc1 find v(c1) at=5.3u
meas tran vc0 find v(c0) at=5.3u
let code = 16*(vc4 gt 0.5*vddl_c) + 8*(vc3 gt 0.5*vddl_c) + 4*(vc2 gt 0.5*vddl_c) + 2*(vc1 gt 0.5*vddl_c) + (vc0 gt 0.5*vddl_c)
echo "code_applied = $&code"
* the fifth comparator clock decides bit 0
let half = 0.5*vddl_c
meas tran t_ckl when v(ckl)=$&half rise=5 from=1.0u
meas tran t_ck when v(xdut.xm.ck)=1.65 rise=5 from=1.0u
let pre = t_ckl - 1n
let post = t_ckl + 100n
let dv = v(out) - v(vref)
meas tran dv0 find dv at=$&pre
meas tran dvmax max dv from=$&pre to=$&post
meas tran dvmin min dv from=$&pre to=$&post
let kick_mv = 1000*(abs(dvmax - dv0) + abs(dvmin - dv0) + abs(abs(dvmax - dv0) - abs(dvmin - dv0)))/2
echo "kick_mv = $&kick_mv"
let t_lsup_ns = (t_ck - t_ckl)*1e9
echo "ls_up_delay_ns = $&t_lsup_ns"
* the latch resolves: one of its outputs rises from reset, so their sum crosses AVDD/2
let lsum = v(xdut.xm.xcmp.lop) + v(xdut.xm.xcmp.lon)
let halfa = 0.5*vdd_c
meas tran t_lat when lsum=$&halfa rise=1 from=$&t_ck
let t_cmp_ns = (t_lat - t_ck)*1e9
echo "cmp_delay_ns = $&t_cmp_ns"
* the ramp: OUT and the generator (above the common mode), for the best-fit delay
let vsense = v(gen) - v(cm)
set wr_singlescale
wrdata ramp.txt v(out) vsense
.endc
.end
