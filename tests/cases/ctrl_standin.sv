// Harness stand-in controller
// A hand-written test input for the model's harness, not the logic: the
// ports and registers of rtl/README.md, a ZQ search, and nothing else. It
// lets the model's Verilated loop be built and run before rtl/ holds the logic.
module condax_ctrl (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         reg_we,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    output logic [15:0]  reg_rdata,
    output logic [127:0] tx_d,
    output logic         oe,
    output logic         odt_en,
    output logic         odt2_en,
    output logic [47:0]  pd_code,
    output logic [31:0]  slew,
    output logic [31:0]  duty,
    output logic [5:0]   odt_code,
    output logic         zq_on_b,
    input  logic         zq_hi,
    output logic [1:0]   dqs_ph,
    output logic         dqs_oe,
    output logic         dqs_odt_en,
    output logic [47:0]  vref_e,
    output logic [47:0]  vref_o,
    output logic         dqs_en,
    output logic [6:0]   dqs_code,
    output logic         rd_rst_b,
    input  logic         rclk,
    input  logic [63:0]  rq,
    output logic [1:0]   dram_cmd
);
  localparam logic [5:0] ODT_RESET = 6'd32;
  logic busy, done, zq_to, reg_err;
  logic [2:0] bitn;
  logic [1:0] wait_n;
  logic [5:0] trial;
  logic all_hi, all_lo;
  logic [6:0] dqs_r;
  logic [31:0] cycles;

  // Hold every other output idle
  assign tx_d = '0;
  assign oe = 1'b0;
  assign odt_en = 1'b0;
  assign odt2_en = 1'b0;
  assign pd_code = {8{6'd32}};
  assign slew = {8{4'd8}};
  assign duty = {8{4'd8}};
  assign dqs_ph = 2'b11;
  assign dqs_oe = 1'b0;
  assign dqs_odt_en = 1'b0;
  assign vref_e = {8{6'd4}};
  assign vref_o = {8{6'd4}};
  assign dqs_en = 1'b0;
  assign dqs_code = dqs_r;
  assign rd_rst_b = 1'b0;
  assign dram_cmd = 2'd0;
  assign zq_on_b = !busy;

  // Read registers
  always_comb begin
    case (reg_addr)
      8'h01: reg_rdata = {7'd0, reg_err, 5'd0, zq_to, done, busy};
      8'h02: reg_rdata = {10'd0, odt_code};
      8'h03: reg_rdata = {9'd0, dqs_r};
      8'h05: reg_rdata = cycles[15:0];
      8'h06: reg_rdata = cycles[31:16];
      default: reg_rdata = 16'd0;
    endcase
  end

  // Search ZQ, MSB first, three cycles a trial
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 0; done <= 0; zq_to <= 0; reg_err <= 0; odt_code <= ODT_RESET;
      bitn <= 0; wait_n <= 0; trial <= 0; all_hi <= 1; all_lo <= 1; dqs_r <= 0; cycles <= 0;
    end else begin
      if (busy) cycles <= cycles + 1;
      if (reg_we) begin
        if (busy && reg_addr != 8'h01) reg_err <= 1;
        else case (reg_addr)
          8'h00: if (reg_wdata[0]) begin
                   busy <= 1; done <= 0; zq_to <= 0; bitn <= 5; wait_n <= 0;
                   trial <= 6'b100000; odt_code <= 6'b100000; all_hi <= 1; all_lo <= 1; cycles <= 0;
                 end
          8'h01: if (reg_wdata[8]) reg_err <= 0;
          8'h02: if (reg_wdata > 63) reg_err <= 1; else odt_code <= reg_wdata[5:0];
          8'h03: if (reg_wdata > 127) reg_err <= 1; else dqs_r <= reg_wdata[6:0];
          default: if (reg_wdata > 63) reg_err <= 1;
        endcase
      end else if (busy) begin
        wait_n <= wait_n + 1;
        if (wait_n == 2'd2) begin
          wait_n <= 0;
          all_hi <= all_hi & zq_hi;
          all_lo <= all_lo & !zq_hi;
          if (zq_hi) trial[bitn] = 1'b0;
          if (bitn == 0) begin
            busy <= 0;
            if ((all_hi & zq_hi) | (all_lo & !zq_hi)) begin
              zq_to <= 1; odt_code <= ODT_RESET;
            end else begin
              done <= 1; odt_code <= trial;
            end
          end else begin
            trial[bitn - 1] = 1'b1;
            odt_code <= trial;
            bitn <= bitn - 1;
          end
        end
      end
    end
  end
endmodule
