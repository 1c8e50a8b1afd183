// step_tb: the model's 1% settling for a 20 -> 80 mV sense step at codes 0, 16, 31
// (the definition of benches/settle.sp); parameters from model/model.tcl (-P)

`timescale 1ns / 1ps

module step_tb #(
    parameter real G        = 5.0,
    parameter real F_T_MHZ  = 19.1,
    parameter real FT_CODE  = 0.0,
    parameter real F_C_MHZ  = 19.3,
    parameter real FC_CODE  = 0.0,
    parameter real PM_DEG   = 80.0,
    parameter real PM_CODE  = 0.0,
    parameter real TAU_F_NS = 7.3,
    parameter real R_D        = 1.0,
    parameter real TAU_D_NS   = 10.0,
    parameter real SR_RISE_VUS = 85.0,
    parameter real SR_FALL_VUS = 120.0,
    parameter real V_OL     = 0.05,
    parameter real V_OH     = 2.5,
    parameter real T_SAT_L_NS = 0.0,
    parameter real T_SAT_H_NS = 0.0
);

  localparam real T0 = 1000.0;   // ns
  localparam real DT = 0.05;     // sampling, ns
  localparam int  N  = 20000;    // 1 us after T0

  real snsp = 0.02;
  real out [3];
  logic [4:0] fuse [3] = '{5'b10000, 5'b00000, 5'b01111};  // codes 0, 16, 31
  logic [4:0] word [3];
  logic       done [3];
  real        wave [3][N];

  for (genvar i = 0; i < 3; i++) begin : g_part
    csa_model #(
        .G(G), .F_T_MHZ(F_T_MHZ), .FT_CODE(FT_CODE), .F_C_MHZ(F_C_MHZ), .FC_CODE(FC_CODE), .PM_DEG(PM_DEG),
        .PM_CODE(PM_CODE), .TAU_F_NS(TAU_F_NS), .R_D(R_D), .TAU_D_NS(TAU_D_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS),
        .V_OL(V_OL), .V_OH(V_OH), .T_SAT_L_NS(T_SAT_L_NS), .T_SAT_H_NS(T_SAT_H_NS)
    ) u_model (
        .snsp(snsp), .snsn(0.0), .vref(0.4), .out(out[i]),
        .tclk(1'b0), .rst_n(1'b1), .trim_en(1'b0), .fuse(fuse[i]),
        .word(word[i]), .done(done[i])
    );
  end

  // sense step with a 2 ns edge
  initial begin
    #(T0);
    for (int k = 1; k <= 20; k++) begin
      #0.1 snsp = 0.02 + 0.06 * k / 20.0;
    end
  end

  // OUT from T0 for 1 us
  initial begin
    #(T0);
    for (int n = 0; n < N; n++) begin
      for (int i = 0; i < 3; i++) wave[i][n] = out[i];
      #(DT);
    end
    report();
    $finish;
  end

  // final value: mean over T0 + 0.9..1.0 us; settle: last exit from +-3 mV
  task automatic report();
    int codes[3] = '{0, 16, 31};
    real fin, t, worst;
    int nf;
    worst = 0.0;
    for (int i = 0; i < 3; i++) begin
      fin = 0.0; nf = 0;
      for (int n = N * 9 / 10; n < N; n++) begin fin += wave[i][n]; nf++; end
      fin /= nf;
      t = 0.0;
      for (int n = N - 1; n > 0; n--)
        if (wave[i][n - 1] > fin + 3e-3 || wave[i][n - 1] < fin - 3e-3) begin
          t = n * DT; break;
        end
      $display("settle_ns_code%0d = %.3f", codes[i], t);
      if (t > worst) worst = t;
    end
    $display("settle_ns = %.3f", worst);
  endtask

endmodule
