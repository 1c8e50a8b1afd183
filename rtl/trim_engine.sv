// trim_engine: offset trim sequencer of erdel-sense (VDDL domain)

module trim_engine #(
    parameter int WAIT = 4  // settling cycles between a code change and ck, >= 1
) (
    input  logic       tclk,
    input  logic       rst_n,    // asynchronous, active low; held low while VDDL rises
    input  logic       trim_en,  // asynchronous to tclk; low clears the search at once
    input  logic [4:0] fuse,     // fuse word, static
    input  logic       dec,      // comparator decision: 1 = OUT above threshold
    output logic [4:0] code,     // applied trim code
    output logic       ck,       // comparator clock, one tclk cycle high per bit
    output logic [4:0] word,     // word to fuse, valid while done
    output logic       done
);

  localparam int CW = $clog2(WAIT + 2);   // phase counts 0..WAIT+1
  localparam logic [CW-1:0] PH_CK  = CW'(WAIT);
  localparam logic [CW-1:0] PH_DEC = CW'(WAIT + 1);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    HOLD   = 2'd2
  } state_t;

  state_t          state;
  logic [1:0]      en_sync;  // release synchroniser of trim_en
  logic [4:0]      sar;      // code under search, and the result
  logic [4:0]      trial;    // one-hot: the bit being decided
  logic [CW-1:0]   phase;
  logic            ck_q;
  logic            en;
  logic            srch_rst_n;

  // the search state clears while either pin is low, with no clock (E5)
  assign srch_rst_n = rst_n & trim_en;
  assign en = en_sync[1];

  always_ff @(posedge tclk or negedge srch_rst_n) begin
    if (!srch_rst_n) begin
      en_sync <= 2'b00;
      state   <= IDLE;
      sar     <= 5'b00000;
      trial   <= 5'b00000;
      phase   <= '0;
      ck_q    <= 1'b0;
      done    <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      ck_q    <= 1'b0;
      // until en rises the search flops hold what the clear gave them
      if (en) begin
        unique case (state)
          IDLE: begin                       // first trial: 10000
            state <= SEARCH;
            sar   <= 5'b10000;
            trial <= 5'b10000;
            phase <= '0;
          end
          SEARCH: begin
            if (phase == PH_DEC) begin      // decide this bit, try the next
              sar   <= (sar & ~trial) | (dec ? trial : 5'b00000) | (trial >> 1);
              trial <= trial >> 1;
              phase <= '0;
              if (trial[0]) begin
                state <= HOLD;
                done  <= 1'b1;
              end
            end else begin
              phase <= phase + CW'(1);
              ck_q  <= (phase + CW'(1) == PH_CK);
            end
          end
          HOLD: ;
          default: state <= IDLE;
        endcase
      end
    end
  end

  // word to fuse: kept through trim_en low, cleared by rst_n only
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n)
      word <= 5'b00000;
    else if (en && state == SEARCH && phase == PH_DEC && trial[0])
      word <= {sar[4:1], dec} ^ 5'b10000;
  end

  // code and comparator clock follow the trim_en pin itself
  assign code = (trim_en && state != IDLE) ? sar : (fuse ^ 5'b10000);
  assign ck   = ck_q & trim_en;

endmodule
