// Logic cases around the stand-in
`timescale 1ns / 1ps

module check_tb;

  logic         clk = 1'b0, rst_n = 1'b1;
  logic         reg_we = 1'b0;
  logic [7:0]   reg_addr = 8'd0;
  logic [15:0]  reg_wdata = 16'd0, reg_rdata;
  logic [127:0] tx_d;
  logic         oe, odt_en, odt2_en, zq_on_b, zq_hi, dqs_oe, dqs_odt_en, dqs_en, rd_rst_b, rclk;
  logic [47:0]  pd_code, vref_e, vref_o;
  logic [31:0]  slew, duty;
  logic [5:0]   odt_code;
  logic [1:0]   dqs_ph, dram_cmd;
  logic [6:0]   dqs_code;
  logic [63:0]  rq;
  logic         open_zq = 1'b0, dead_rx = 1'b0;

  condax_ctrl dut (.*);
  phy_stub    phy (.*);

  always #5 clk = ~clk;

  integer failures = 0, cases = 0, open_zq_timeouts = 0;

  // Write and read a register
  task automatic wr(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask
  task automatic rd(input logic [7:0] a, output logic [15:0] d);
    @(negedge clk);
    reg_addr = a;
    #1 d = reg_rdata;
  endtask

  task automatic expect_eq(input string what, input integer got, input integer want);
    if (got !== want) begin
      $display("check:   MISS %s = %0d, expected %0d", what, got, want);
      failures = failures + 1;
    end
  endtask
  task automatic expect_in(input string what, input integer got, input integer lo, input integer hi);
    if (got < lo || got > hi) begin
      $display("check:   MISS %s = %0d, expected %0d to %0d", what, got, lo, hi);
      failures = failures + 1;
    end
  endtask

  // Train, bounded by a count of cycles
  task automatic train(output logic [15:0] status);
    logic [15:0] s;
    wr(8'h01, 16'h01FE);
    wr(8'h00, 16'h0001);
    s = 16'h0001;
    for (int c = 0; c < 20000 && (s[0] || !s[1]); c++) rd(8'h01, s);
    status = s;
  endtask

  // Report each step's cycles as it ends
  integer step_start = 0, ncyc = 0;
  logic [3:0] step_q = 4'd0;
  always @(posedge clk) begin
    ncyc = ncyc + 1;
    if (dut.step !== step_q) begin
      if (step_q != 4'd0) $display("check:   step %0d took %0d cycles", step_q, ncyc - step_start);
      step_start = ncyc;
      step_q = dut.step;
    end
  end

  logic [15:0] v, status, cyl, cyh;
  logic [15:0] words [24];
  integer f0;

  initial begin
    $display("check: condax_ctrl around phy_stub");
    // Assert reset by an edge: rclk is still, and its domain resets asynchronously
    #1 rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // ---------------------------------------------------------------- registers
    cases = cases + 1;
    f0 = failures;
    $display("check: case 1, register writes out of range");
    wr(8'h13, 16'd64);   rd(8'h13, v); expect_eq("PD_CODE[3] after 64", v, 32);
    rd(8'h01, v);        expect_eq("reg_err after PD_CODE 64", v[8], 1);
    wr(8'h01, 16'h0100); rd(8'h01, v); expect_eq("reg_err after W1C", v[8], 0);
    wr(8'h13, 16'd63);   rd(8'h13, v); expect_eq("PD_CODE[3] after 63", v, 63);
    rd(8'h01, v);        expect_eq("reg_err after PD_CODE 63", v[8], 0);
    wr(8'h18, 16'd16);   rd(8'h18, v); expect_eq("SLEW[0] after 16", v, 8);
    wr(8'h03, 16'd128);  rd(8'h03, v); expect_eq("DQS_CODE after 128", v, 0);
    wr(8'h04, 16'd5);    rd(8'h04, v); expect_eq("SCALE after a write", v, 0);
    wr(8'h00, 16'h000C); rd(8'h00, v); expect_eq("CTRL traffic after 3", v, 0);
    rd(8'h01, v);        expect_eq("reg_err after the refused writes", v[8], 1);
    wr(8'h13, 16'd32);
    wr(8'h01, 16'h0100);
    $display("check: case 1 %s", failures == f0 ? "passes" : "misses");

    // ---------------------------------------------------------------- PRBS7
    cases = cases + 1;
    f0 = failures;
    $display("check: case 2, PRBS7 generator against x^7 + x^6 + 1");
    wr(8'h00, 16'h0004);
    wait (oe === 1'b1);
    @(negedge clk);
    for (int w = 0; w < 24; w++) begin
      #1 words[w] = tx_d[15:0];
      expect_eq("all bits carry the same word", tx_d[127:112], tx_d[15:0]);
      @(negedge clk);
    end
    wr(8'h00, 16'h0000);
    expect_eq("first word", words[0], 16'h3040);
    for (int n = 7; n < 24 * 16; n++)
      if (words[n / 16][n % 16] !== (words[(n - 6) / 16][(n - 6) % 16] ^ words[(n - 7) / 16][(n - 7) % 16])) begin
        $display("check:   MISS bit %0d breaks the recurrence", n);
        failures = failures + 1;
        break;
      end
    $display("check: case 2 %s", failures == f0 ? "passes" : "misses");

    // ---------------------------------------------------------------- training
    cases = cases + 1;
    f0 = failures;
    $display("check: case 3, training on the stand-in (tt-like delay line)");
    wr(8'h00, 16'h0001);
    wr(8'h02, 16'd10);
    rd(8'h01, v); expect_eq("reg_err after a write while busy", v[8], 1);
    for (int c = 0; c < 20000 && v[0]; c++) rd(8'h01, v);
    rd(8'h01, status);
    rd(8'h05, cyl); rd(8'h06, cyh);
    $display("check:   STATUS 0x%04h, %0d cycles", status, {cyh, cyl});
    expect_eq("done", status[1], 1);
    expect_eq("time-outs", status[7:2], 0);
    expect_in("training cycles", {cyh, cyl}, 1, 10000);
    rd(8'h02, v); $display("check:   ODT_CODE %0d", v); expect_eq("ODT_CODE", v, 30);
    rd(8'h04, v); $display("check:   SCALE %0d/256", v); expect_in("SCALE codes", v >> 8, 36, 38);
    rd(8'h03, v); $display("check:   DQS_CODE %0d", v); expect_in("DQS_CODE", v, 60, 90);
    for (int i = 0; i < 8; i++) begin
      logic [15:0] pd, sl, du, ve, vo, sp;
      real ideal_duty, vns;
      rd(8'h10 + i, pd); rd(8'h18 + i, sl); rd(8'h20 + i, du);
      rd(8'h28 + i, ve); rd(8'h30 + i, vo); rd(8'h38 + i, sp);
      ideal_duty = 8.0 - phy.dcd[i] / 7.0;
      vns = phy.slew0[i] + 0.25 * sl;
      $display("check:   bit %0d: pd %0d (true %0d), slew %0d (%.2f V/ns), duty %0d (ideal %.1f), vref %0d/%0d, slip %0d",
               i, pd, phy.pd_true[i], sl, vns, du, ideal_duty, ve, vo, sp);
      expect_in("pd_code", pd, phy.pd_true[i] - 1, phy.pd_true[i]);
      expect_in("duty", du, $rtoi(ideal_duty - 1.0 + 0.5), $rtoi(ideal_duty + 1.0 + 0.5));
      if (vns < 3.5 || vns > 5.5) begin
        $display("check:   MISS bit %0d slew %.2f V/ns outside 3.5 to 5.5", i, vns);
        failures = failures + 1;
      end
      expect_eq("slip", sp, 15);
    end
    // Read PRBS7 with the trained codes
    wr(8'h00, 16'h0008);
    repeat (300) @(negedge clk);
    for (int i = 0; i < 8; i++) begin
      logic [15:0] e, n;
      rd(8'h40 + i, e); rd(8'h48 + i, n);
      if (i == 0) $display("check:   read PRBS7 bit 0: %0d errors in %0d words", e, n);
      expect_eq("read errors", e, 0);
      expect_in("read words checked", n, 200, 65535);
    end
    wr(8'h00, 16'h0000);
    $display("check: case 3 %s", failures == f0 ? "passes" : "misses");

    // ---------------------------------------------------------------- open ZQ
    cases = cases + 1;
    f0 = failures;
    $display("check: case 4, open ZQ");
    open_zq = 1'b1;
    train(status);
    open_zq = 1'b0;
    $display("check:   STATUS 0x%04h", status);
    if (status[2]) open_zq_timeouts = open_zq_timeouts + 1;
    expect_eq("ZQ time-out", status[2], 1);
    rd(8'h02, v); expect_eq("ODT_CODE keeps its reset value", v, 32);
    $display("check: case 4 %s", failures == f0 ? "passes" : "misses");

    // ---------------------------------------------------------------- dead receiver
    cases = cases + 1;
    f0 = failures;
    $display("check: case 5, every slicer reads 0");
    dead_rx = 1'b1;
    train(status);
    dead_rx = 1'b0;
    $display("check:   STATUS 0x%04h", status);
    expect_eq("done", status[1], 1);
    expect_eq("pull-down time-out", status[3], 1);
    expect_eq("delay-scale time-out", status[4], 1);
    expect_eq("read time-out", status[7], 1);
    rd(8'h10, v); expect_eq("PD_CODE[0] keeps its reset value", v, 32);
    rd(8'h04, v); expect_eq("SCALE", v, 0);
    $display("check: case 5 %s", failures == f0 ? "passes" : "misses");

    // ---------------------------------------------------------------- ff-like line
    cases = cases + 1;
    f0 = failures;
    $display("check: case 6, training on a faster, shorter delay line (6.8 ps a code, 150 ps insertion)");
    phy.ps_code = 6.8;
    phy.ins = 150.0;
    train(status);
    rd(8'h05, cyl); rd(8'h06, cyh);
    $display("check:   STATUS 0x%04h, %0d cycles", status, {cyh, cyl});
    expect_eq("time-outs", status[7:2], 0);
    expect_in("training cycles", {cyh, cyl}, 1, 10000);
    rd(8'h04, v); $display("check:   SCALE %0d/256 (%.1f expected)", v, 312.5 / 6.8); expect_in("SCALE codes", v >> 8, 45, 47);
    rd(8'h03, v); $display("check:   DQS_CODE %0d", v);
    wr(8'h00, 16'h0008);
    repeat (300) @(negedge clk);
    for (int i = 0; i < 8; i++) begin
      logic [15:0] e, n;
      rd(8'h40 + i, e); rd(8'h48 + i, n);
      if (i == 0) $display("check:   read PRBS7 bit 0: %0d errors in %0d words", e, n);
      expect_eq("read errors", e, 0);
      expect_in("read words checked", n, 200, 65535);
    end
    wr(8'h00, 16'h0000);
    $display("check: case 6 %s", failures == f0 ? "passes" : "misses");

    $display("open_zq_timeouts = %0d", open_zq_timeouts);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
