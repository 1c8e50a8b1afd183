* the production trim as a tester runs it (doc/trim_procedure.md); the tester's
* latch and its bridges are bench instruments, not the IP
* WORD and DONE change on one edge: WORD is strobed 50 ns after DONE rises
xeng TCLK RST_N TRIM_EN F4 F3 F2 F1 F0 DEC C4 C3 C2 C1 C0 CKL W4 W3 W2 W1 W0 DONE VDDL 0 trim_engine_x
Vtclk tclk_src 0 PULSE(0 {vddl} 25n 2n 2n 48n 100n)
Rtclk tclk_src TCLK 50
* the deck sets t_rst (RST_N rises), t_on and t_off (TRIM_EN high between them)
Vrstn rstn_src 0 PWL(0 0 {t_rst} 0 {t_rst + 2n} {vddl})
Rrstn rstn_src RST_N 50
Vtrim trim_src 0 PWL(0 0 {t_on} 0 {t_on + 2n} {vddl} {t_off} {vddl} {t_off + 2n} 0)
Rtrim trim_src TRIM_EN 50
* tester: WORD strobed 50 ns after DONE's rise
atw [W4 W3 W2 W1 W0 DONE] [tw4 tw3 tw2 tw1 tw0 tdone] tester_in
atstrobe tdone tstrobe tester_wait
.model tester_wait d_buffer(rise_delay=50n fall_delay=50n)
.model tester_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.1n fall_delay=0.1n)
atf4 tw4 tstrobe NULL NULL tf4 NULL tester_fuse
atf3 tw3 tstrobe NULL NULL tf3 NULL tester_fuse
atf2 tw2 tstrobe NULL NULL tf2 NULL tester_fuse
atf1 tw1 tstrobe NULL NULL tf1 NULL tester_fuse
atf0 tw0 tstrobe NULL NULL tf0 NULL tester_fuse
.model tester_fuse d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
atd [tf4 tf3 tf2 tf1 tf0] [fa4 fa3 fa2 fa1 fa0] tester_out
.model tester_out dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n)
Rf4 fa4 F4 1k
Rf3 fa3 F3 1k
Rf2 fa2 F2 1k
Rf1 fa1 F1 1k
Rf0 fa0 F0 1k
