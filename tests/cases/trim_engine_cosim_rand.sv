// trim_engine_cosim_rand: trim_engine_cosim with every flop of the engine started
// from $random(SEED), for the power-up bench (benches/pwrup.tcl). Flops start at 0
// in a Verilated model, and ngspice's shim for it does not pass d_cosim's sim_args
// on, so +verilator+rand+reset+2 +verilator+seed+N never reach the model: the seed
// is a build parameter, one library a seed (Makefile, build/cosim_rand).
// The asynchronous clears act on their edges only: RST_N held low from t = 0 leaves
// these values in place until a TCLK edge or a falling TRIM_EN, as if the flops had
// woken after the reset (review finding E5). The list is every flop of the engine.

module trim_engine_cosim_rand #(
    parameter int SEED = 1
) (
    input  logic [8:0]  din,
    output logic [11:0] dout
);

  trim_engine_cosim u_cosim (.din(din), .dout(dout));

  // verilator lint_off UNUSEDSIGNAL
  int s;  // the seed $random steps
  // verilator lint_on UNUSEDSIGNAL

  initial begin
    s = SEED;
    u_cosim.u_engine.en_sync = type(u_cosim.u_engine.en_sync)'($random(s));
    u_cosim.u_engine.state   = type(u_cosim.u_engine.state)'($random(s));
    u_cosim.u_engine.sar     = type(u_cosim.u_engine.sar)'($random(s));
    u_cosim.u_engine.trial   = type(u_cosim.u_engine.trial)'($random(s));
    u_cosim.u_engine.phase   = type(u_cosim.u_engine.phase)'($random(s));
    u_cosim.u_engine.ck_q    = type(u_cosim.u_engine.ck_q)'($random(s));
    u_cosim.u_engine.done    = type(u_cosim.u_engine.done)'($random(s));
    u_cosim.u_engine.word    = type(u_cosim.u_engine.word)'($random(s));
  end

endmodule
