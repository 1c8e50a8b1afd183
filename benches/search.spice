* the whole circuit and the engine, through the production trim as a tester runs it:
* RST_N at 0.2 us; the search from 1.0 us ends by 4.3 us (DONE), TRIM_EN falls at
* 4.5 us. Included by trim_sar.sp, sar.sp and top.sp, which set the stimulus (Vgen)
* and the engine's d_cosim model; paths relative to this file
.include levels.spice
.include ../design/spice/trim_engine_x.spice
xdut AVDD 0 VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC dut
.include fixture.spice
.param t_rst = 0.2u t_on = 1.0u t_off = 4.5u
.include trim_sequence.spice
.options method=gear reltol=1e-4
