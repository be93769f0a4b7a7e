// Measurement point

module condax_meas #(
  parameter int EN_WAIT = 2,   // cycles from dram_cmd 2 to dqs_en, inside the DRAM's preamble
  parameter int GUARD   = 80   // cycles a point may wait for its words
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         go,
  input  logic         restart,   // change the delay code and re-frame first
  input  logic         stop,      // strobe off, gate shut
  input  logic         dram,      // the DRAM's strobe (read burst), else ours
  input  logic         prbs,      // check PRBS7 instead of counting ones
  input  logic [7:0]   settle,    // cycles before the first word is trusted
  input  logic [2:0]   skip,      // words dropped after the settling
  input  logic [6:0]   nwords,    // words counted (at most 7 when counting ones)
  input  logic         vbusy,     // a Vref DAC still settling
  input  logic         fixref,    // check PRBS7 against lref, not the first word
  input  logic [55:0]  lref,      // expected state of bit i after the first word: [7 i +: 7]
  input  logic         wvalid,
  input  logic [127:0] word,
  output logic         done,
  output logic         fail,
  output logic         code_we,   // load the delay code now (dqs_en is low)
  output logic         coll,      // this word is counted
  output logic         idle,
  output logic         strobe_on,
  output logic         dqs_en,
  output logic         rd_rst_b,
  output logic [255:0] cnt,       // ones of bit i at position p mod 8: [32 i + 4 p +: 4]
  output logic [7:0]   err_e,     // PRBS7 error on the even bits of bit i
  output logic [7:0]   err_o,     // and on the odd bits
  output logic [55:0]  lock       // state of bit i taken from its first word
);

  `include "condax_prbs.svh"

  typedef enum logic [3:0] {
    IDLE, STOP, CODE, ARM, EN, RST, SETTLE, SKIP, LOCK, COLL, DONE
  } state_t;

  state_t     st;
  logic [7:0] t;
  logic [7:0] guard;
  logic [6:0] n;
  logic [2:0] skip_q;
  logic [6:0] ref_st [8];

  assign coll = (st == COLL) && wvalid;
  assign idle = (st == IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= IDLE;
      t         <= 8'd0;
      guard     <= 8'd0;
      n         <= 7'd0;
      skip_q    <= 3'd0;
      done      <= 1'b0;
      fail      <= 1'b0;
      code_we   <= 1'b0;
      strobe_on <= 1'b0;
      dqs_en    <= 1'b0;
      rd_rst_b  <= 1'b0;
      cnt       <= 256'd0;
      err_e     <= 8'd0;
      err_o     <= 8'd0;
      lock      <= 56'd0;
      for (int i = 0; i < 8; i++) ref_st[i] <= 7'd0;
    end else begin
      done    <= 1'b0;
      code_we <= 1'b0;
      t       <= t + 8'd1;
      if (stop) begin
        st        <= IDLE;
        strobe_on <= 1'b0;
        dqs_en    <= 1'b0;
        rd_rst_b  <= 1'b0;
      end else begin
        case (st)
          // A re-frame empties the FIFO: one word dropped is enough then
          IDLE: if (go) begin
            fail   <= 1'b0;
            t      <= 8'd0;
            skip_q <= (restart && skip > 3'd1) ? 3'd1 : skip;
            if (restart) begin
              strobe_on <= 1'b0;
              st        <= STOP;
            end else begin
              st <= SETTLE;
            end
          end
          // Stop the strobe, then shut the gate
          STOP: if (t == 8'd2) begin
            dqs_en   <= 1'b0;
            rd_rst_b <= 1'b0;
            code_we  <= 1'b1;
            t        <= 8'd0;
            st       <= CODE;
          end
          // Start the DRAM's preamble once every Vref has settled
          CODE: if (t >= 8'd1 && !vbusy) begin
            t <= 8'd0;
            if (dram) begin
              strobe_on <= 1'b1;
              st        <= ARM;
            end else begin
              st <= EN;
            end
          end
          ARM: if (t == 8'(EN_WAIT - 1)) st <= EN;
          // Open the gate inside the preamble
          EN: begin
            dqs_en <= 1'b1;
            st     <= RST;
          end
          // Re-frame, then launch our strobe
          RST: begin
            rd_rst_b <= 1'b1;
            if (!dram) strobe_on <= 1'b1;
            t  <= 8'd0;
            st <= SETTLE;
          end
          SETTLE: if (t >= settle && !vbusy) begin
            guard <= 8'd0;
            n     <= 7'd0;
            cnt   <= 256'd0;
            err_e <= 8'd0;
            err_o <= 8'd0;
            st    <= state_t'((skip_q == 3'd0) ? (prbs ? LOCK : COLL) : SKIP);
          end
          SKIP: begin
            guard <= guard + 8'd1;
            if (wvalid) begin
              n <= n + 7'd1;
              if (n + 7'd1 == {4'd0, skip_q}) begin
                n  <= 7'd0;
                st <= state_t'(prbs ? LOCK : COLL);
              end
            end
            if (guard == 8'(GUARD) + {1'b0, nwords}) begin
              fail <= 1'b1;
              st   <= DONE;
            end
          end
          // Lock each bit's reference on its first word, or take the given one
          LOCK: begin
            guard <= guard + 8'd1;
            if (wvalid) begin
              for (int i = 0; i < 8; i++) begin
                lock[7*i +: 7] <= prbs7_lock(word[16*i + 9 +: 7]);
                ref_st[i]      <= fixref ? lref[7*i +: 7] : prbs7_lock(word[16*i + 9 +: 7]);
              end
              st <= COLL;
            end
            if (guard == 8'(GUARD) + {1'b0, nwords}) begin
              fail <= 1'b1;
              st   <= DONE;
            end
          end
          // Count ones, or PRBS7 errors
          COLL: begin
            guard <= guard + 8'd1;
            if (wvalid) begin
              for (int i = 0; i < 8; i++) begin
                logic [22:0] nx;
                logic [15:0] e;
                nx = prbs7_step(ref_st[i]);
                e  = word[16*i +: 16] ^ nx[15:0];
                if (prbs) begin
                  ref_st[i] <= nx[22:16];
                  if (|(e & 16'h5555)) err_e[i] <= 1'b1;
                  if (|(e & 16'hAAAA)) err_o[i] <= 1'b1;
                end else begin
                  for (int p = 0; p < 8; p++)
                    cnt[32*i + 4*p +: 4] <= cnt[32*i + 4*p +: 4]
                                            + {3'd0, word[16*i + p]} + {3'd0, word[16*i + 8 + p]};
                end
              end
              n <= n + 7'd1;
              if (n + 7'd1 == nwords) st <= DONE;
            end
            if (guard == 8'(GUARD) + {1'b0, nwords}) begin
              fail <= 1'b1;
              st   <= DONE;
            end
          end
          DONE: begin
            done <= 1'b1;
            st   <= IDLE;
          end
          default: st <= IDLE;
        endcase
      end
    end
  end

endmodule
