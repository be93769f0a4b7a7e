// Reset test
`timescale 1ns / 1ps

module reset_tb;

  logic         clk = 1'b0, rclk = 1'b0, rst_n = 1'b0;
  logic         reg_we, zq_hi;
  logic [7:0]   reg_addr;
  logic [15:0]  reg_wdata, reg_rdata;
  logic [63:0]  rq;
  logic [127:0] tx_d;
  logic         oe, odt_en, odt2_en, zq_on_b, dqs_oe, dqs_odt_en, dqs_en, rd_rst_b;
  logic [47:0]  pd_code, vref_e, vref_o;
  logic [31:0]  slew, duty;
  logic [5:0]   odt_code;
  logic [1:0]   dqs_ph, dram_cmd;
  logic [6:0]   dqs_code;

  condax_ctrl dut (.*);

  // Output bits, in port order
  localparam int NOUT = 16 + 128 + 3 + 48 + 32 + 32 + 6 + 1 + 2 + 2 + 48 + 48 + 1 + 7 + 1 + 2;
  logic [NOUT-1:0] outs;
  assign outs = {reg_rdata, tx_d, oe, odt_en, odt2_en, pd_code, slew, duty, odt_code, zq_on_b,
                 dqs_ph, dqs_oe, dqs_odt_en, vref_e, vref_o, dqs_en, dqs_code, rd_rst_b, dram_cmd};

  always #5     clk  = ~clk;
  always #2.5   rclk = ~rclk;

  integer seed = 20261220;
  integer cyc = 0;
  logic [NOUT-1:0] ever_bad = '0;

  // Drive random inputs, fixed seed
  task automatic drive(input bit writes);
    reg_we    = writes ? ($random(seed) % 8 == 0) : 1'b0;
    reg_addr  = $random(seed);
    reg_wdata = $random(seed);
    zq_hi     = $random(seed);
  endtask
  always @(posedge rclk) rq <= {$random(seed), $random(seed)};

  // Count unknown output bits
  function automatic integer unknown(input logic [NOUT-1:0] v);
    integer n;
    n = 0;
    for (int k = 0; k < NOUT; k++) if (v[k] === 1'bx || v[k] === 1'bz) n = n + 1;
    return n;
  endfunction

  // Mark the output bits unknown now
  task automatic mark;
    for (int k = 0; k < NOUT; k++)
      if (outs[k] === 1'bx || outs[k] === 1'bz) ever_bad[k] = 1'b1;
  endtask

  function automatic integer count1(input logic [NOUT-1:0] v);
    integer n;
    n = 0;
    for (int k = 0; k < NOUT; k++) if (v[k] === 1'b1) n = n + 1;
    return n;
  endfunction

  initial begin
    $display("reset_test: condax_ctrl, %0d output bits, seed %0d", NOUT, seed);
    drive(1'b1);
    // Hold reset with inputs moving
    repeat (12) begin
      @(negedge clk);
      drive(1'b1);
    end
    #1;
    $display("reset_test: in reset, unknown output bits %0d", unknown(outs));
    mark();
    rst_n = 1'b1;
    // Run on with random inputs and register writes
    for (cyc = 1; cyc <= 4000; cyc++) begin
      @(negedge clk);
      drive(cyc > 20);
      #1;
      mark();
      if (cyc % 1000 == 0)
        $display("reset_test: cycle %0d, unknown output bits so far %0d", cyc, count1(ever_bad));
    end
    $display("unknown_outputs = %0d", count1(ever_bad));
    $finish;
  end

endmodule
