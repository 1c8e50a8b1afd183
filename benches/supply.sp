erdel-sense supply: analog supply current with the trim idle (row supply_current)
* a transient: a failed operating point would start the latches undefined
.include $ROOT/benches/levels.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_pins.spice
Vgen gen cm 0.05
* a defined start for the comparator's SR latch (a symmetric latch held by its
* inputs stays balanced in a noiseless run, drawing crossbar current)
.ic v(xdut.xm.xcmp.q)=0 v(xdut.xm.xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 6u 0 10n
meas tran iav avg i(vavdd) from=5u to=6u
meas tran ivl avg i(vvddl) from=5u to=6u
let iavdd_ma = -iav*1000
let ivddl_ua = -ivl*1e6
echo "iavdd_ma = $&iavdd_ma"
echo "ivddl_ua = $&ivddl_ua"
.endc
.end
