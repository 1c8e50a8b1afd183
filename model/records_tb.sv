// records_tb: the model's long records: DC transfer over 0..300 mV, and the 32-code
// trim transfer at -40, 27 and 125 C (parameters from model/model.tcl and the trim
// bench, by -P; run by `make records`)

`timescale 1ns / 1ps

module records_tb #(
    parameter real G        = 5.0,
    parameter real F_T_MHZ  = 19.1,
    parameter real F_C_MHZ  = 19.3,
    parameter real PM_DEG   = 81.3,
    parameter real TAU_F_NS = 7.2,
    parameter real SR_RISE_VUS = 85.0,
    parameter real SR_FALL_VUS = 120.0,
    parameter real V_OL     = 0.02,
    parameter real V_OH     = 2.9,
    parameter real VOS_MV   = 0.0,
    parameter real LSB_MV   = 0.8,
    parameter real A_HOT    = 0.29,
    parameter real A_COLD   = -0.18
);

  real snsp = 0.0;
  real out_cold, out_27, out_hot, out_dc;
  logic [4:0] fuse = 5'b00000;

  // trim transfer at the three temperatures, DC transfer at 27 C
  csa_model #(.G(G), .F_T_MHZ(F_T_MHZ), .F_C_MHZ(F_C_MHZ), .PM_DEG(PM_DEG),
      .TAU_F_NS(TAU_F_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS), .V_OL(V_OL), .V_OH(V_OH), .VOS_MV(VOS_MV),
      .LSB_MV(LSB_MV), .A_HOT(A_HOT), .A_COLD(A_COLD), .TEMP(-40.0))
    u_cold (.snsp(0.0), .snsn(0.0), .vref(0.4), .out(out_cold), .tclk(1'b0), .rst_n(1'b1),
      .trim_en(1'b0), .fuse(fuse), .word(), .done());
  csa_model #(.G(G), .F_T_MHZ(F_T_MHZ), .F_C_MHZ(F_C_MHZ), .PM_DEG(PM_DEG),
      .TAU_F_NS(TAU_F_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS), .V_OL(V_OL), .V_OH(V_OH), .VOS_MV(VOS_MV),
      .LSB_MV(LSB_MV), .A_HOT(A_HOT), .A_COLD(A_COLD), .TEMP(27.0))
    u_27 (.snsp(0.0), .snsn(0.0), .vref(0.4), .out(out_27), .tclk(1'b0), .rst_n(1'b1),
      .trim_en(1'b0), .fuse(fuse), .word(), .done());
  csa_model #(.G(G), .F_T_MHZ(F_T_MHZ), .F_C_MHZ(F_C_MHZ), .PM_DEG(PM_DEG),
      .TAU_F_NS(TAU_F_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS), .V_OL(V_OL), .V_OH(V_OH), .VOS_MV(VOS_MV),
      .LSB_MV(LSB_MV), .A_HOT(A_HOT), .A_COLD(A_COLD), .TEMP(125.0))
    u_hot (.snsp(0.0), .snsn(0.0), .vref(0.4), .out(out_hot), .tclk(1'b0), .rst_n(1'b1),
      .trim_en(1'b0), .fuse(fuse), .word(), .done());
  csa_model #(.G(G), .F_T_MHZ(F_T_MHZ), .F_C_MHZ(F_C_MHZ), .PM_DEG(PM_DEG),
      .TAU_F_NS(TAU_F_NS), .SR_RISE_VUS(SR_RISE_VUS), .SR_FALL_VUS(SR_FALL_VUS), .V_OL(V_OL), .V_OH(V_OH), .VOS_MV(VOS_MV),
      .LSB_MV(LSB_MV), .A_HOT(A_HOT), .A_COLD(A_COLD), .TEMP(27.0))
    u_dc (.snsp(snsp), .snsn(0.0), .vref(0.4), .out(out_dc), .tclk(1'b0), .rst_n(1'b1),
      .trim_en(1'b0), .fuse(5'b00000), .word(), .done());

  real e, emax, lo, hi;
  initial begin
    // trim transfer: offset at the sense input, (OUT - VREF)/G, per code
    $display("# code  offset_m40_mv  offset_27_mv  offset_125_mv");
    for (int c = 0; c < 32; c++) begin
      fuse = 5'(c) ^ 5'b10000;
      #500;
      $display("trim %2d %9.4f %9.4f %9.4f", c, (out_cold - 0.4) / G * 1e3,
               (out_27 - 0.4) / G * 1e3, (out_hot - 0.4) / G * 1e3);
    end
    // DC transfer, 0..300 mV in 10 mV steps, 500 ns each
    $display("# vsense_mv  out_v  error_mv (OUT - 0.4 V - 5 vsense, at OUT)");
    emax = 0.0;
    for (int k = 0; k <= 30; k++) begin
      snsp = k * 0.010;
      #500;
      e = (out_dc - 0.4 - 5.0 * snsp) * 1e3;
      if ($abs(e) > emax) emax = $abs(e);
      $display("dc %5.1f %8.5f %8.4f", snsp * 1e3, out_dc, e);
    end
    $display("dc_error_max_mv = %.4f", emax);
    $finish;
  end

endmodule
