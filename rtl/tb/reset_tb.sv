`timescale 1ns / 1ps

module reset_tb;

  localparam int NS = 11;  // tclk static: levels 0, 1 x (none, tclk, trim_en, dec, fuse at x), all at x
  localparam int NT = 9;   // tclk toggling: levels 0, 1 x (none, trim_en, dec, fuse at x), all at x

  int unknowns = 0;
  int follows  = 0;
  int nchecks  = 0;
  wire [NS+NT-1:0] finished;

  function automatic int n_x(input logic [4:0] v);
    int n;
    n = 0;
    for (int b = 0; b < 5; b++) if (v[b] !== 1'b0 && v[b] !== 1'b1) n++;
    return n;
  endfunction

  // code is fuse xor 10000 while idle, by design (a blank part sits at mid-scale): with
  // fuse at x, code bits that are x just where fuse is are counted apart as
  // reset_fuse_follows; every other x or z on any output counts in reset_unknowns
  task automatic look(input string where, input logic [4:0] fuse, code, word, input logic ck, done);
    nchecks++;
    if (n_x(code) > 0) begin
      if (code === (fuse ^ 5'b10000)) follows += n_x(code);
      else begin
        unknowns += n_x(code);
        $display("X %s: code = %b", where, code);
      end
    end
    if (n_x(word) > 0) begin
      unknowns += n_x(word);
      $display("X %s: word = %b", where, word);
    end
    if (n_x({4'b0000, ck}) > 0) begin
      unknowns++;
      $display("X %s: ck = %b", where, ck);
    end
    if (n_x({4'b0000, done}) > 0) begin
      unknowns++;
      $display("X %s: done = %b", where, done);
    end
  endtask

  for (genvar i = 0; i < NS + NT; i++) begin : g_case
    logic       tclk, rst_n, trim_en, dec;  // x until 1 ns: vddl rising
    logic [4:0] fuse;
    logic [4:0] code, word;
    logic       ck, done;
    logic       fin = 1'b0;
    assign finished[i] = fin;

    trim_engine u_engine (
        .tclk(tclk), .rst_n(rst_n), .trim_en(trim_en), .fuse(fuse), .dec(dec),
        .code(code), .ck(ck), .word(word), .done(done)
    );

    initial begin
      bit    tog;
      int    j, sel;  // sel: 0 none, 1 tclk, 2 trim_en, 3 dec, 4 fuse, 5 all at x
      logic  b;
      string what;
      tog = (i >= NS);
      j   = tog ? i - NS : i;
      b   = 1'(j % 2);
      sel = tog ? (j / 2 == 0 ? 0 : j / 2 + 1) : j / 2;
      case (sel)
        0: what = $sformatf("inputs at %b", b);
        1: what = $sformatf("tclk at x, others at %b", b);
        2: what = $sformatf("trim_en at x, others at %b", b);
        3: what = $sformatf("dec at x, others at %b", b);
        4: what = $sformatf("fuse at x, others at %b", b);
        default: what = "all inputs at x";
      endcase
      what = {tog ? "tclk toggling, " : "", what};

      #1;
      rst_n   = 1'b0;
      tclk    = tog ? 1'b0 : ((sel == 1 || sel == 5) ? 1'bx : b);
      trim_en = (sel == 2 || sel == 5) ? 1'bx : b;
      dec     = (sel == 3 || sel == 5) ? 1'bx : b;
      fuse    = (sel == 4 || sel == 5) ? 5'bxxxxx : {5{b}};
      if (tog) fork
        forever #50 tclk = ~tclk;  // rising at 51 + 100 n ns
      join_none

      #19.3;
      look({what, ", rst_n low"}, fuse, code, word, ck, done);
      if (tog) begin
        #31.7;
        for (int k = 0; k < 11; k++) begin  // 1 ns after each tclk edge
          look($sformatf("%s, rst_n low, tclk edge %0d", what, k + 1), fuse, code, word, ck, done);
          #50;
        end
      end else begin
        #280;
        look({what, ", rst_n low"}, fuse, code, word, ck, done);
      end
      #(620.3 - $realtime);  // rst_n rises 30.7 ns before a tclk rising edge
      rst_n = 1'b1;
      #1;
      look({what, ", just after rst_n rose, no tclk edge"}, fuse, code, word, ck, done);
      fin = 1'b1;
    end
  end

  initial begin
    wait (&finished === 1'b1);
    $display("reset_checks = %0d", nchecks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_fuse_follows = %0d", follows);
    $finish;
  end

  initial begin
    #10000;
    $display("reset_tb: time-out, cases unfinished: %b", ~finished);
    $fatal(1);
  end

endmodule
