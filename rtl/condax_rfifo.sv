// Read FIFO

module condax_rfifo (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         rd_rst_b,
  input  logic         rclk,
  input  logic [63:0]  rq,
  output logic         valid,
  output logic [127:0] word
);

  // Reset the rclk side while the deserialiser is re-framed
  // rd_rst_b is a clk flop; it rises only inside a static preamble, while
  // rclk is stopped, so the release meets no rclk edge.
  logic arst_n;
  assign arst_n = rst_n & rd_rst_b;

  logic [127:0] mem [4];
  logic [63:0]  low;
  logic         half;
  logic [2:0]   wbin, wgray, rgray_w1, rgray_w2;
  logic [2:0]   rbin, rgray, wgray_r1, wgray_r2;

  function automatic logic [2:0] gray(input logic [2:0] b);
    gray = b ^ (b >> 1);
  endfunction

  // Pair two rclk words into one 16-bit word a bit
  function automatic logic [127:0] pair(input logic [63:0] older, input logic [63:0] newer);
    logic [127:0] p;
    for (int i = 0; i < 8; i++) p[16*i +: 16] = {newer[8*i +: 8], older[8*i +: 8]};
    pair = p;
  endfunction

  // Write at rclk, dropping a word when full
  logic wfull;
  assign wfull = (wgray == {~rgray_w2[2:1], rgray_w2[0]});

  always_ff @(posedge rclk or negedge arst_n) begin
    if (!arst_n) begin
      low      <= 64'd0;
      half     <= 1'b0;
      wbin     <= 3'd0;
      wgray    <= 3'd0;
      rgray_w1 <= 3'd0;
      rgray_w2 <= 3'd0;
    end else begin
      rgray_w1 <= rgray;
      rgray_w2 <= rgray_w1;
      half     <= ~half;
      if (!half) begin
        low <= rq;
      end else if (!wfull) begin
        wbin  <= wbin + 3'd1;
        wgray <= gray(wbin + 3'd1);
      end
    end
  end

  // Store the pair (no reset: read only behind the pointers)
  always_ff @(posedge rclk) begin
    if (half && !wfull) mem[wbin[1:0]] <= pair(low, rq);
  end

  // Read at clk, one word a cycle when not empty
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wgray_r1 <= 3'd0;
      wgray_r2 <= 3'd0;
      rbin     <= 3'd0;
      rgray    <= 3'd0;
      valid    <= 1'b0;
      word     <= 128'd0;
    end else if (!rd_rst_b) begin
      wgray_r1 <= 3'd0;
      wgray_r2 <= 3'd0;
      rbin     <= 3'd0;
      rgray    <= 3'd0;
      valid    <= 1'b0;
    end else begin
      wgray_r1 <= wgray;
      wgray_r2 <= wgray_r1;
      valid    <= 1'b0;
      if (wgray_r2 != rgray) begin
        word  <= mem[rbin[1:0]];
        valid <= 1'b1;
        rbin  <= rbin + 3'd1;
        rgray <= gray(rbin + 3'd1);
      end
    end
  end

endmodule
