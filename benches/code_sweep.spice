* the code as one bench-side source, V(code) = 0..31, decoded to the five code pins
* through 1 kOhm (a DC sweep of vcode starts each code from the last); CKL low
Vcode code 0 16
Bc4 c4_src 0 V = {vddl}*floor((v(code) + 0.5)/16)
Bc3 c3_src 0 V = {vddl}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bc2 c2_src 0 V = {vddl}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bc1 c1_src 0 V = {vddl}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bc0 c0_src 0 V = {vddl}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Rc4 c4_src C4 1k
Rc3 c3_src C3 1k
Rc2 c2_src C2 1k
Rc1 c1_src C1 1k
Rc0 c0_src C0 1k
Rckl CKL 0 1k
Cdec DEC 0 10f
