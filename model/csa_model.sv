// csa_model: real-number model of the erdel-sense macro (OUT, trim, comparator)
//
//   OUT = VREF + G (v_s + V_OS - (c - 16) LSB),   v_s = SNSP - SNSN
//
//   OUT(s) = [G D(s) / (1 + s tau_f)] [T(s) / (1 + T(s))] v_s(s)
//   T(s)   = (w_t / s) (1 + s/z) / ((1 + s/p) (1 + s/p2))
//   D(s)   = (1 + s R_D tau_d) / (1 + s tau_d)
//
// D, a doublet of the network's signal path against its feedback (the two sides'
// input capacitances unequal; 1 where they balance, R_D = 1); tau_f = 5 R C_f, the
// feedback network; z = 1/tau_f, the lead that C_f gives the
// loop, and p its pole (C_f against the pair's input capacitance); p2, the second
// stage. w_t = 2 pi F_T, the loop's gain-bandwidth (|T| f below the lead); p and p2
// follow from the crossover F_C and the phase margin PM:
//   a + b = sqrt(Q) sin(phi),  a b = 1 - sqrt(Q) cos(phi),  a = F_C/p, b = F_C/p2,
//   Q = (1 + (F_C/z)^2) (F_T/F_C)^2,  phi = 90 deg - PM + atan(F_C/z).
// The integrator's rate is SR tanh(w_t e / SR), the input pair's transfer, with SR
// the large-signal slew rate of that direction (SR_RISE for e > 0, SR_FALL below).
// Saturation: OUT, and every state that reaches it, stays within V_OL..V_OH, while
// the integrator x runs on past the rail, as the first stage's output OUT1 does
// while stage 2 is pinned, by at most SR T_SAT: leaving a rail then waits until x
// has come back to it, T_SAT after the deepest saturation (OUT1's excursion over
// its slew rate with OUT held).

`timescale 1ns / 1ps

module csa_model #(
    // amplifier, at code 16 (the datasheet's names)
    parameter real G        = 5.0,     // closed-loop gain, V/V
    parameter real F_T_MHZ  = 19.1,    // loop gain-bandwidth, |T| f at 1 MHz
    parameter real F_C_MHZ  = 19.3,    // loop crossover
    parameter real PM_DEG   = 81.3,    // phase margin
    parameter real FT_CODE  = 0.0,     // relative change of F_T per code step
    parameter real FC_CODE  = 0.0,     // relative change of F_C per code step
    parameter real PM_CODE  = 0.0,     // change of PM per code step, deg
    parameter real TAU_F_NS = 7.2,     // feedback network, 5 R C_f
    parameter real R_D      = 1.0,     // doublet: its zero over its pole, tau_d R_D
    parameter real TAU_D_NS = 10.0,    // doublet: its pole
    parameter real SR_RISE_VUS = 85.0, // slew rate, rising, V/us
    parameter real SR_FALL_VUS = 120.0,// slew rate, falling, V/us
    parameter real V_OL     = 0.02,    // output swing, low
    parameter real V_OH     = 2.9,     // output swing, high
    parameter real T_SAT_L_NS = 0.0,   // recovery delay from the low rail, deepest
    parameter real T_SAT_H_NS = 0.0,   // recovery delay from the high rail, deepest
    // offset and trim, at the sense input
    parameter real VOS_MV   = 0.0,     // untrimmed offset (at code 16)
    parameter real LSB_MV   = 0.8,     // trim step at 27 C
    parameter real A_HOT    = 0.29,    // LSB(125 C)/LSB(27 C) - 1
    parameter real A_COLD   = -0.18,   // LSB(-40 C)/LSB(27 C) - 1
    parameter real TEMP     = 27.0,    // C
    // comparator, at OUT
    parameter real VTH_MV   = -2.0,    // threshold against VREF
    // integration step
    parameter real DT_NS    = 0.01
) (
    input  real        snsp,
    input  real        snsn,
    input  real        vref,
    output real        out,
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [4:0] fuse,
    output logic [4:0] word,
    output logic       done
);

  localparam real PI = 3.141592653589793;
  localparam real DT = DT_NS * 1e-9;

  // trim engine and comparator
  logic [4:0] code;
  logic       ck;
  logic       dec = 1'b0;

  trim_engine u_engine (
      .tclk(tclk), .rst_n(rst_n), .trim_en(trim_en), .fuse(fuse), .dec(dec),
      .code(code), .ck(ck), .word(word), .done(done)
  );

  always @(posedge ck) dec <= (out - vref) > VTH_MV * 1e-3;

  function automatic real tanh(input real a);
    return (1.0 - $exp(-2.0 * a)) / (1.0 + $exp(-2.0 * a));
  endfunction

  // LSB(T): linear between -40, 27 and 125 C
  function automatic real lsb_t();
    if (TEMP >= 27.0) return LSB_MV * (1.0 + A_HOT * (TEMP - 27.0) / 98.0);
    else              return LSB_MV * (1.0 + A_COLD * (27.0 - TEMP) / 67.0);
  endfunction

  // loop at the applied code: w_t, z, p, p2 in rad/s
  real wt, z, p, p2;
  logic [4:0] code_set = 5'bxxxxx;

  task automatic loop_at(input logic [4:0] c);
    real ft, fc, pm, q, phi, s, pr, d, a, b;
    ft  = F_T_MHZ * 1e6 * (1.0 + FT_CODE * ($itor(c) - 16.0));
    fc  = F_C_MHZ * 1e6 * (1.0 + FC_CODE * ($itor(c) - 16.0));
    pm  = PM_DEG + PM_CODE * ($itor(c) - 16.0);
    z   = 1.0 / (TAU_F_NS * 1e-9);
    q   = (1.0 + (2.0 * PI * fc / z) ** 2) * (ft / fc) ** 2;
    phi = (90.0 - pm) * PI / 180.0 + $atan(2.0 * PI * fc / z);
    s   = $sqrt(q) * $sin(phi);
    pr  = 1.0 - $sqrt(q) * $cos(phi);
    // a or b at 0: that pole lies past the step's reach (held at 0.2/DT);
    // complex a, b: the nearest real pair, a = b
    if (pr < 0.0) pr = 0.0;
    d   = s * s - 4.0 * pr;
    if (d < 0.0) d = 0.0;
    a   = (s + $sqrt(d)) / 2.0;
    b   = (s - $sqrt(d)) / 2.0;
    // the lead pole p lies above z: take the root that keeps it there
    if (a > 0.0 && 2.0 * PI * fc / a < z) begin
      a = b; b = (s + $sqrt(d)) / 2.0;
    end
    wt  = 2.0 * PI * ft;
    p   = (a * 0.2 / DT > 2.0 * PI * fc) ? 2.0 * PI * fc / a : 0.2 / DT;
    p2  = (b * 0.2 / DT > 2.0 * PI * fc) ? 2.0 * PI * fc / b : 0.2 / DT;
    code_set = c;
  endtask

  function automatic real clip(input real a, input real lo, input real hi);
    return (a > hi) ? hi : ((a < lo) ? lo : a);
  endfunction

  // the integrator's reach past the rails
  localparam real X_LO = V_OL - SR_RISE_VUS * T_SAT_L_NS * 1e-3;
  localparam real X_HI = V_OH + SR_FALL_VUS * T_SAT_H_NS * 1e-3;

  // states: the input through the doublet's pole, filtered input, integrator, lead,
  // output; xc, the integrator as stage 2
  // passes it (within the swing)
  real vs_d, vs_f, x, xc, xc_o, w, vo, u, dx, vos, sr;
  bit  started = 0;
  logic [4:0] code_m = 5'd16;   // the code applied: the engine's, the last known while unknown

  always begin
    #(DT_NS);
    if ((^code) !== 1'bx) code_m = code;    // ($isunknown misreads in Icarus 13)
    if (code_m !== code_set) loop_at(code_m);
    vos = (VOS_MV - ($itor(code_m) - 16.0) * lsb_t()) * 1e-3;
    if (!started) begin                      // start at the DC solution
      vs_d = snsp - snsn;
      vs_f = vs_d;
      x  = clip(vref + G * (vs_f + vos), V_OL, V_OH);
      xc = x;
      w  = x;
      vo = x;
      started = 1;
    end
    // D = R_D + (1 - R_D)/(1 + s tau_d): vs_d, the input through the pole
    vs_d = vs_d + (snsp - snsn - vs_d) * DT_NS / TAU_D_NS;
    vs_f = vs_f + (R_D * (snsp - snsn) + (1.0 - R_D) * vs_d - vs_f) * DT_NS / TAU_F_NS;
    u    = vref + G * (vs_f + vos);
    sr   = ((u > vo) ? SR_RISE_VUS : SR_FALL_VUS) * 1e6;
    dx   = sr * tanh(wt * (u - vo) / sr);
    x    = clip(x + dx * DT, X_LO, X_HI);
    // the lead sees the change that passes the rails, not the integrator's rate
    xc_o = xc;
    xc   = clip(x, V_OL, V_OH);
    w    = clip(w + (p * (xc - w) + p / z * (xc - xc_o) / DT) * DT, V_OL, V_OH);
    vo   = clip(vo + p2 * (w - vo) * DT, V_OL, V_OH);
    out  = vo;
  end

endmodule
