// rails_tb: the model driven into each rail and out again, as model/rails.sp drives
// the transistors; parameters from model/model.tcl (-P)

`timescale 1ns / 1ps

module rails_tb #(
    parameter real G          = 5.0,
    parameter real F_T_MHZ    = 19.1,
    parameter real FT_CODE    = 0.0,
    parameter real F_C_MHZ    = 19.3,
    parameter real FC_CODE    = 0.0,
    parameter real PM_DEG     = 80.0,
    parameter real PM_CODE    = 0.0,
    parameter real TAU_F_NS   = 7.3,
    parameter real R_D        = 1.0,
    parameter real TAU_D_NS   = 10.0,
    parameter real SR_RISE_VUS = 85.0,
    parameter real SR_FALL_VUS = 120.0,
    parameter real V_OL       = 0.05,
    parameter real V_OH       = 2.5,
    parameter real T_SAT_L_NS = 0.0,
    parameter real T_SAT_H_NS = 0.0
);

  localparam real DT = 0.05;     // sampling, ns
  localparam int  N  = 36000;    // 1.8 us

  real snsp = 0.05;
  real out;
  logic [4:0] word;
  logic       done;
  real        wave [N];
  real        lo = 1e9, hi = -1e9;

  csa_model #(
      .G(G), .F_T_MHZ(F_T_MHZ), .FT_CODE(FT_CODE), .F_C_MHZ(F_C_MHZ), .FC_CODE(FC_CODE), .PM_DEG(PM_DEG),
      .PM_CODE(PM_CODE), .TAU_F_NS(TAU_F_NS), .R_D(R_D), .TAU_D_NS(TAU_D_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS), .V_OL(V_OL), .V_OH(V_OH),
      .T_SAT_L_NS(T_SAT_L_NS), .T_SAT_H_NS(T_SAT_H_NS)
  ) u_model (
      .snsp(snsp), .snsn(0.0), .vref(0.4), .out(out),
      .tclk(1'b0), .rst_n(1'b1), .trim_en(1'b0), .fuse(5'b00000),
      .word(word), .done(done)
  );

  // a 2 ns edge from a to b
  task automatic slope(input real a, input real b);
    for (int k = 1; k <= 20; k++) #0.1 snsp = a + (b - a) * k / 20.0;
  endtask

  // spike to 0.8 V for 100 ns; -0.1 V for 400 ns; back to 50 mV after each
  initial begin
    #300  slope(0.05, 0.8);
    #98   slope(0.8, 0.05);
    #498  slope(0.05, -0.1);
    #398  slope(-0.1, 0.05);
  end

  // OUT, and the lowest and highest of every state that stage 2 passes on
  initial begin
    for (int n = 0; n < N; n++) begin
      wave[n] = out;
      if (u_model.started) begin
        lo = (u_model.xc < lo) ? u_model.xc : lo;
        lo = (u_model.w < lo) ? u_model.w : lo;
        lo = (u_model.vo < lo) ? u_model.vo : lo;
        hi = (u_model.xc > hi) ? u_model.xc : hi;
        hi = (u_model.w > hi) ? u_model.w : hi;
        hi = (u_model.vo > hi) ? u_model.vo : hi;
      end
      #(DT);
    end
    report();
    $finish;
  end

  // last exit, after the return at t_r, from the final value +- 1% of the way from
  // the rail (OUT's extreme within t_a..t_r); the final value is the mean of the
  // last 100 ns before t_e
  function automatic real recovery(input real t_a, input real t_r, input real t_e);
    real fin = 0.0, ext, band;
    int nf = 0, n0 = int'(t_r / DT), n1 = int'(t_e / DT);
    for (int n = n1 - int'(100.0 / DT); n < n1; n++) begin fin += wave[n]; nf++; end
    fin /= nf;
    ext = fin;
    for (int n = int'(t_a / DT); n < n0; n++)
      if ((wave[n] - fin) * (wave[n] - fin) > (ext - fin) * (ext - fin)) ext = wave[n];
    band = 0.01 * ((ext > fin) ? ext - fin : fin - ext);
    for (int n = n1 - 1; n > n0; n--)
      if (wave[n - 1] > fin + band || wave[n - 1] < fin - band) return n * DT - t_r;
    return 0.0;
  endfunction

  task automatic report();
    real excess;
    excess = (V_OL - lo > hi - V_OH) ? V_OL - lo : hi - V_OH;
    if (excess < 0.0) excess = 0.0;
    $display("recovery_hi_ns = %.3f", recovery(300.0, 402.0, 900.0));
    $display("recovery_lo_ns = %.3f", recovery(900.0, 1302.0, 1800.0));
    $display("state_min_v = %.6f", lo);
    $display("state_max_v = %.6f", hi);
    $display("swing_excess_mv = %.4f", excess * 1e3);
  endtask

endmodule
