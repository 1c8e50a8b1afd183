* the engine's idle outputs, code = FUSE xor 10000 and CKL low, through 1 kOhm;
* pick with alterparam code = N (ckl_on = 1 holds the comparator latched) and reset
.param code = 16
.param ckl_on = 0
Vc4 c4_src 0 {vddl*floor(code/16)}
Vc3 c3_src 0 {vddl*(floor(code/8) - 2*floor(code/16))}
Vc2 c2_src 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vc1 c1_src 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vc0 c0_src 0 {vddl*(code - 2*floor(code/2))}
Vckl ckl_src 0 {vddl*ckl_on}
Rc4 c4_src C4 1k
Rc3 c3_src C3 1k
Rc2 c2_src C2 1k
Rc1 c1_src C1 1k
Rc0 c0_src C0 1k
Rckl ckl_src CKL 1k
Cdec DEC 0 10f
