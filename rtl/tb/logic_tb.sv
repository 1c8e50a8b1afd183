`timescale 1ns / 1ps

module logic_tb;

  localparam int NOFF  = 16;       // offset cases
  localparam int NCASE = NOFF + 4;
  localparam int GUARD = 100;      // tclk periods before the time-out

  int failures = 0;
  int checks   = 0;
  wire [NCASE-1:0] finished;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // offsets, mV: span ends, both signs, beyond the span, and code boundaries
  // VOS = (k - 16) LSB - 0.4 mV (k = 1, 2, 8, 9, 16, 17, 23, 24, 31)
  function automatic real vos_of(input int i);
    case (i)
      0:  return -15.0;
      1:  return -12.8;
      2:  return -12.4;   // k = 1
      3:  return -11.6;   // k = 2
      4:  return -6.8;    // k = 8
      5:  return -6.0;    // k = 9
      6:  return -0.8;
      7:  return -0.4;    // k = 16
      8:  return 0.0;
      9:  return 0.4;     // k = 17
      10: return 0.8;
      11: return 5.2;     // k = 23
      12: return 6.0;     // k = 24
      13: return 11.6;    // k = 31
      14: return 12.0;
      default: return 15.0;
    endcase
  endfunction

  // trim_en rise after a tclk rising edge, ns: 0 is on the edge, 50 on the falling edge
  function automatic real phase_of(input int i);
    case (i)
      0:  return 0.0;
      1:  return 0.01;
      2:  return 1.0;
      3:  return 7.7;
      4:  return 13.7;
      5:  return 21.1;
      6:  return 29.9;
      7:  return 37.3;
      8:  return 44.4;
      9:  return 50.0;
      10: return 58.3;
      11: return 62.9;
      12: return 71.7;
      13: return 80.8;
      14: return 93.1;
      default: return 99.99;
    endcase
  endfunction

  for (genvar i = 0; i < NOFF; i++) begin : g_off
    logic_case #(
        .KIND(0), .VOS_MV(vos_of(i)), .PHASE_NS(phase_of(i)), .FUSE(5'((11 * i + 3) % 32))
    ) u_case (.finished(finished[i]));
  end

  logic_case #(.KIND(1), .VOS_MV(0.0), .PHASE_NS(0.0), .FUSE(5'b00000))
      u_idle (.finished(finished[NOFF]));
  logic_case #(.KIND(2), .VOS_MV(7.0), .PHASE_NS(21.7), .FUSE(5'b00101))
      u_abort_run (.finished(finished[NOFF+1]));
  logic_case #(.KIND(3), .VOS_MV(-3.0), .PHASE_NS(88.8), .FUSE(5'b11010))
      u_abort_stop (.finished(finished[NOFF+2]));
  logic_case #(.KIND(4), .VOS_MV(-4.2), .PHASE_NS(13.7), .FUSE(5'b01110))
      u_reset (.finished(finished[NOFF+3]));

  initial begin
    wait (&finished === 1'b1);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // a case that hangs must not print failures = 0
  initial begin
    repeat (GUARD) #100;
    $display("logic_tb: time-out after %0d tclk periods, cases unfinished: %b", GUARD, ~finished);
    $fatal(1);
  end

endmodule

module logic_case #(
    parameter int         KIND     = 0,     // 0 offset, 1 idle, 2 abort tclk running, 3 abort tclk stopped, 4 reset
    parameter real        VOS_MV   = 0.0,
    parameter real        PHASE_NS = 37.3,  // trim_en rise after the tclk edge at 550 ns
    parameter logic [4:0] FUSE     = 5'b00000
) (
    output logic finished
);

  // the model's defaults, stated
  localparam real G      = 5.0;
  localparam real LSB_MV = 0.8;
  localparam real VTH_MV = -2.0;

  // done: 2 synchroniser edges + 1 start edge + 5 bits x (WAIT + 2), WAIT = 4
  localparam int N_DONE = 2 + 1 + 5 * (4 + 2);

  logic       tclk = 1'b0;
  logic       rst_n, trim_en;  // x until 5 ps: vddl rising
  logic [4:0] fuse;
  logic [4:0] word;
  logic       done;
  real        out;
  wire  [4:0] code = u_model.u_engine.code;
  wire        ck   = u_model.u_engine.ck;

  csa_model #(.G(G), .VOS_MV(VOS_MV), .LSB_MV(LSB_MV), .VTH_MV(VTH_MV)) u_model (
      .snsp(0.0), .snsn(0.0), .vref(0.4), .out(out),
      .tclk(tclk), .rst_n(rst_n), .trim_en(trim_en), .fuse(fuse),
      .word(word), .done(done)
  );

  // tclk 10 MHz, rising at 50 + 100 n ns while running
  bit clk_run = (KIND != 1);
  int nedge   = 0;
  int n_done  = -1;
  always begin
    #50;
    if (clk_run) tclk = ~tclk;
  end
  always @(posedge tclk) nedge++;
  always @(posedge done) n_done = nedge;

  // x or z anywhere in v ($isunknown of a concatenation is wrong in icarus 13)
  function automatic bit unknown(input logic [11:0] v);
    return (^v) === 1'bx;
  endfunction

  // monitors, sampled half-way between stimulus times
  int bad_ck = 0, bad_done = 0, bad_x = 0;
  initial begin
    #1.5;
    forever begin
      if (trim_en === 1'b0 && ck !== 1'b0) bad_ck++;
      if (trim_en === 1'b0 && done !== 1'b0) bad_done++;
      if (unknown({code, ck, word, done})) bad_x++;
      #1;
    end
  end

  string name;
  int    c_lo, c_hi;

  task automatic chk(input bit ok, input string what);
    logic_tb.check(ok, {name, ": ", what});
  endtask

  task automatic at(input real t);
    #(t - $realtime);
  endtask

  // expected code: the largest c in 1..31 with VOS - (c - 16) LSB > VTH/G = -0.4 mV
  // (the sar keeps a bit while OUT > VREF - 2 mV; a higher code lowers OUT), else 0
  function automatic int sar_code(input real vos);
    int c;
    c = 0;
    for (int k = 1; k <= 31; k++)
      if (vos - (k - 16) * LSB_MV > VTH_MV / G) c = k;
    return c;
  endfunction

  // pins defined before the model's first step at 10 ps: an x code there leaves OUT at NaN
  task automatic power_up();
    #0.005;
    rst_n   = 1'b0;
    trim_en = 1'b0;
    fuse    = FUSE;
    at(200.3);
    rst_n = 1'b1;
  endtask

  // trim_en rises at t; n0 = tclk edges before t, read 1 ps early so that an edge at t counts
  int n0;
  task automatic start_trim(input real t);
    at(t - 0.001);
    n0 = nedge;
    n_done = -1;
    #0.001 trim_en = 1'b1;
  endtask

  // done N_DONE edges after trim_en rises; N_DONE or N_DONE + 1 when it rises on an edge
  task automatic wait_done(input bit on_edge);
    for (int k = 0; k < 45 && done !== 1'b1; k++) @(posedge tclk) #1;
    chk(done === 1'b1, "done did not rise within 45 tclk edges");
    if (on_edge)
      chk(n_done - n0 == N_DONE || n_done - n0 == N_DONE + 1,
          $sformatf("done after %0d tclk edges, expected %0d or %0d (trim_en on an edge)",
                    n_done - n0, N_DONE, N_DONE + 1));
    else
      chk(n_done - n0 == N_DONE,
          $sformatf("done after %0d tclk edges, expected %0d", n_done - n0, N_DONE));
  endtask

  // the n-th ck pulse of a search (bit 4 is the first); leaves time at its rising edge + 0.1 ns
  task automatic wait_ck(input int n);
    int seen;
    seen = 0;
    for (int k = 0; k < 25 && seen < n; k++) begin
      @(posedge tclk) #0.1;
      if (ck === 1'b1) seen++;
    end
    chk(seen == n, $sformatf("only %0d ck pulses within 25 tclk edges, expected %0d", seen, n));
  endtask

  function automatic bit in_range(input logic [4:0] c);
    return !unknown({7'b0, c}) && c >= c_lo && c <= c_hi;
  endfunction

  // a search from reset, trimmed code held while trim_en stays high, then trim_en falls
  task automatic run_offset();
    logic [4:0] c, w;
    int bad;
    real r;
    power_up();
    at(500.0);
    chk(code === (FUSE ^ 5'b10000), $sformatf("idle code %0d before the search, expected fuse xor 10000", code));
    start_trim(550.0 + PHASE_NS);
    wait_done(PHASE_NS == 0.0);
    c = code;
    w = word;
    chk(in_range(c), $sformatf("code %0d, expected %0d..%0d", c, c_lo, c_hi));
    chk(w === (c ^ 5'b10000), $sformatf("word %05b once done, expected code xor 10000", w));
    $display("%-22s code %2d  word %05b  expected %2d..%2d  done after %0d edges",
             name, c, w, c_lo, c_hi, n_done - n0);
    bad = 0;
    repeat (10) begin
      @(posedge tclk) #1;
      if (code !== c || word !== w || done !== 1'b1 || ck !== 1'b0) bad++;
    end
    chk(bad == 0, "code, word and done not held (or ck not low) over 10 tclk cycles after done");
    // trimmed residual at OUT: within VREF +- 2 mV when the offset is inside the span
    if (VOS_MV > -13.2 && VOS_MV <= 12.4) begin
      r = (out - 0.4) * 1e3;
      chk(r > VTH_MV - 0.05 && r <= -VTH_MV + 0.05,
          $sformatf("trimmed OUT - VREF = %.3f mV, outside +-2 mV", r));
    end
    at($realtime + 23.1);
    trim_en = 1'b0;
    #1;
    chk(code === (FUSE ^ 5'b10000), $sformatf("code %0d 1 ns after trim_en fell, expected fuse xor 10000", code));
    chk(done === 1'b0, "done not low 1 ns after trim_en fell");
    repeat (3) @(posedge tclk);
  endtask

  // trim_en low, rst_n high: code = fuse xor 10000 for all 32 words, with tclk stopped,
  // then running, then with rst_n low
  task automatic run_idle();
    logic [4:0] f;
    power_up();
    at(300.0);
    for (int k = 0; k < 32; k++) begin
      f = 5'(k);
      fuse = f;
      #1;
      chk(code === (f ^ 5'b10000) && ck === 1'b0,
          $sformatf("tclk stopped, fuse %05b: code %0d ck %b", f, code, ck));
      #9;
    end
    chk(nedge == 0, "a tclk edge during the stopped sweep (bench)");
    clk_run = 1;
    // pass 0: tclk running; pass 1: rst_n low as well (other word orders)
    for (int pass = 0; pass < 2; pass++) begin
      rst_n = (pass == 0);
      for (int k = 0; k < 32; k++) begin
        f = 5'(pass == 0 ? (7 * k + 3) % 32 : (13 * k + 5) % 32);
        #36.3 fuse = f;
        #1;
        chk(code === (f ^ 5'b10000) && ck === 1'b0,
            $sformatf("%s, fuse %05b: code %0d ck %b", pass == 0 ? "tclk running" : "rst_n low", f, code, ck));
      end
    end
    rst_n = 1'b1;
    #10;
  endtask

  // trim_en falls while ck is high for bit 3; then a new search from there
  task automatic run_abort(input bit stop);
    logic [4:0] part;
    int bad, n_stop;
    power_up();
    start_trim(550.0 + PHASE_NS);
    wait_ck(2);
    part = (5'(c_lo) & 5'b10000) | 5'b01000;
    if (stop) begin
      @(negedge tclk) clk_run = 0;  // tclk held low, ck still high
      n_stop = nedge;
      #200;
    end else
      #29.9;
    chk(code === part, $sformatf("code %0d while bit 3 is tried, expected %0d", code, part));
    chk(ck === 1'b1, "ck not high at the abort (bench)");
    trim_en = 1'b0;
    #1;
    chk(code === (FUSE ^ 5'b10000), $sformatf("code %0d 1 ns after the abort, expected fuse xor 10000 = %0d",
                                               code, FUSE ^ 5'b10000));
    chk(ck === 1'b0, "ck not low 1 ns after the abort");
    chk(done === 1'b0, "done not low 1 ns after the abort");
    if (stop) begin
      #500;
      chk(code === (FUSE ^ 5'b10000) && nedge == n_stop,
          $sformatf("code %0d after 500 ns with tclk stopped, expected fuse xor 10000", code));
      clk_run = 1;
    end
    bad = 0;
    repeat (5) begin
      @(posedge tclk) #1;
      if (code !== (FUSE ^ 5'b10000) || ck !== 1'b0 || done !== 1'b0) bad++;
    end
    chk(bad == 0, "code not fuse xor 10000 (or ck, done not low) over 5 tclk cycles after the abort");
    start_trim($realtime + 40.3);
    wait_done(0);
    chk(in_range(code), $sformatf("code %0d after the new search, expected %0d..%0d", code, c_lo, c_hi));
    chk(word === (code ^ 5'b10000), $sformatf("word %05b after the new search, expected code xor 10000", word));
    $display("%-22s code %2d  word %05b  expected %2d..%2d  done after %0d edges",
             name, code, word, c_lo, c_hi, n_done - n0);
    at($realtime + 23.1);
    trim_en = 1'b0;
    repeat (2) @(posedge tclk);
  endtask

  // a search to done, word kept; a second search with rst_n low while bit 3 is tried
  task automatic run_reset();
    logic [4:0] c, w, part;
    int bad;
    power_up();
    start_trim(550.0 + PHASE_NS);
    wait_done(0);
    c = code;
    w = word;
    chk(in_range(c) && w === (c ^ 5'b10000), $sformatf("first search: code %0d word %05b", c, w));
    at($realtime + 123.1);
    trim_en = 1'b0;
    repeat (2) @(posedge tclk) #1;
    chk(word === w && w !== 5'b00000, "word not kept through trim_en low (the rtl's contract; needed below)");
    start_trim($realtime + 30.2);
    wait_ck(2);
    #29.9;
    part = (5'(c_lo) & 5'b10000) | 5'b01000;
    chk(code === part, $sformatf("code %0d while bit 3 is tried, expected %0d", code, part));
    rst_n = 1'b0;
    #1;
    chk(word === 5'b00000, $sformatf("word %05b 1 ns after rst_n fell, expected 00000", word));
    chk(code === (FUSE ^ 5'b10000), $sformatf("code %0d 1 ns after rst_n fell, expected fuse xor 10000", code));
    chk(done === 1'b0 && ck === 1'b0, "done or ck not low 1 ns after rst_n fell");
    bad = 0;
    repeat (5) begin
      @(posedge tclk) #1;
      if (word !== 5'b00000 || code !== (FUSE ^ 5'b10000) || done !== 1'b0 || ck !== 1'b0) bad++;
    end
    chk(bad == 0, "word, code, done or ck changed over 5 tclk cycles with rst_n low");
    trim_en = 1'b0;
    #10 rst_n = 1'b1;
    repeat (2) @(posedge tclk);
  endtask

  initial begin
    finished = 1'b0;
    c_lo = sar_code(VOS_MV - 0.01);  // on a boundary the two differ by one
    c_hi = sar_code(VOS_MV + 0.01);
    case (KIND)
      0: name = $sformatf("offset %+.1f mV", VOS_MV);
      1: name = "idle";
      2: name = "abort, tclk running";
      3: name = "abort, tclk stopped";
      default: name = "rst_n mid-search";
    endcase
    case (KIND)
      0: run_offset();
      1: run_idle();
      2: run_abort(1'b0);
      3: run_abort(1'b1);
      default: run_reset();
    endcase
    chk(bad_ck == 0, $sformatf("ck high while trim_en low (%0d samples)", bad_ck));
    chk(bad_done == 0, $sformatf("done high while trim_en low (%0d samples)", bad_done));
    chk(bad_x == 0, $sformatf("x or z on code, ck, word or done after reset (%0d samples)", bad_x));
    finished = 1'b1;
  end

endmodule
