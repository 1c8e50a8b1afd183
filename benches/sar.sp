erdel-sense sar: the search at the corner, +6.0 mV held at the sense input (rows ls_up_trim_offset, ls_dn_trim_offset)
* one sample with no mismatch: the generator stands in for a part's offset, so a
* dead or late shifter leaves the code at 0, 16 or 31 and several mV
.include $ROOT/benches/search.spice
.model trim_engine_cosim_model d_cosim(simulation="$ROOT/build/cosim/trim_engine_cosim.so" delay=0.3n)
Vgen gen cm 6m
.control
set num_threads=1
save v(out) v(vref) v(done) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 0.5n 5.5u 0 10n
let half = 0.5*vddl_c
meas tran vo16 avg v(out) from=0.5u to=0.95u
meas tran votr avg v(out) from=5.0u to=5.5u
let offset_untrimmed_mv = (vo16 - 0.4)/5*1000
let offset_trimmed_signed_mv = (votr - 0.4)/5*1000
let offset_trimmed_mv = abs(offset_trimmed_signed_mv)
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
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
.endc
.end
