// Behavioural slice stand-in
`timescale 1ns / 1ps

module phy_stub #(
  parameter int  ODT_TRUE = 30,    // ODT code of 240 ohm a leg
  parameter real RTT     = 40.0    // DRAM termination, ohm
) (
  input  logic         clk,
  input  logic         open_zq,    // ZQ pin at VDDQ
  input  logic         dead_rx,    // every slicer reads 0
  input  logic [127:0] tx_d,
  input  logic         oe, odt_en, odt2_en,
  input  logic [47:0]  pd_code,
  input  logic [31:0]  slew, duty,
  input  logic [5:0]   odt_code,
  input  logic         zq_on_b,
  output logic         zq_hi,
  input  logic [1:0]   dqs_ph,
  input  logic         dqs_oe, dqs_odt_en,
  input  logic [47:0]  vref_e, vref_o,
  input  logic         dqs_en,
  input  logic [6:0]   dqs_code,
  input  logic         rd_rst_b,
  output logic         rclk,
  output logic [63:0]  rq,
  input  logic [1:0]   dram_cmd
);

  localparam real UI = 625.0;
  localparam real Q  = 312.5;

  // Delay line, set by the cases: ps a code and insertion (tt-like by default)
  real ps_code = 8.47;
  real ins     = 300.0;

  // Lane errors the training must find
  int  pd_true [8] = '{28, 29, 30, 31, 32, 33, 34, 35};
  real dcd     [8] = '{20.0, -15.0, 10.0, -25.0, 0.0, 30.0, -5.0, 12.0};  // ps of high time at duty 8
  real slew0   [8] = '{2.6, 2.9, 2.7, 2.8, 3.0, 2.5, 2.75, 2.85};      // V/ns at slew 0
  real skew    [8] = '{0.0, 10.0, -10.0, 20.0, -20.0, 5.0, -5.0, 15.0};  // ps

  // Time origin: the first bit of the first word
  real t0;
  int  kc;
  logic [127:0] hist [64];
  initial begin
    t0 = -1.0;
    kc = 0;
  end
  always @(posedge clk) begin
    if (t0 < 0.0) t0 = $realtime * 1000.0 + 1000.0;
    hist[kc % 64] = tx_d;
    kc = kc + 1;
  end

  // ZQ comparator
  always @(posedge clk) zq_hi <= !zq_on_b && (open_zq || (int'(odt_code) > ODT_TRUE));

  // Conductance trims: ohm against code
  function automatic real r_pd(input int i, input int code);
    return 40.0 * (pd_true[i] + 16.0) / (code + 16.0);
  endfunction
  function automatic real r_odt(input int code);
    return 40.0 * (ODT_TRUE + 16.0) / (code + 16.0);
  endfunction
  function automatic real dac(input int code);
    return 0.472 + 0.007063 * code;
  endfunction

  // Burst start, in ticks of 312.5 ps from t0
  int  kb;
  logic [1:0] cmd_q;
  initial begin
    kb = -1;
    cmd_q = 2'd0;
  end
  always @(posedge clk) begin
    if (dram_cmd == 2'd2 && cmd_q != 2'd2) kb = 2 * ($rtoi(($realtime * 1000.0 - t0) / UI) + 4 * 16 + 2);
    if (dram_cmd != 2'd2) kb = -1;
    cmd_q = dram_cmd;
  end

  // Bit m of the wire: ours from tx_d, or the DRAM's burst
  function automatic logic bit_at(input int m);
    int w;
    if (dram_cmd == 2'd2 || dram_cmd == 2'd1 && !oe) begin
      if (kb < 0 || m < kb / 2) return 1'b1;
      return prbs_bit(m - kb / 2);
    end
    if (m < 0) return 1'b0;
    w = m / 16;
    if (w >= kc || w < kc - 60) return 1'b0;
    return hist[w % 64][m % 16];
  endfunction

  // PRBS7 from the state 0x7F, one period
  logic [126:0] prbs_tab;
  initial begin
    logic [6:0] s;
    s = 7'h7F;
    for (int j = 0; j < 127; j++) begin
      prbs_tab[j] = s[6] ^ s[5];
      s = {s[5:0], prbs_tab[j]};
    end
  end
  function automatic logic prbs_bit(input int n);
    return prbs_tab[n % 127];
  endfunction

  // Pad level of bit i at time t, as a ratio of VDDQ
  function automatic real level(input int i, input real t);
    real lo, hi, v, tr, full, d, c, x, sl;
    int  n;
    logic b0, b1;
    lo = 0.5;
    hi = 1.0;
    if (dram_cmd == 2'd0 && oe) return r_pd(i, pd_code[6*i +: 6]) / (r_pd(i, pd_code[6*i +: 6]) + r_odt(odt_code));
    if (odt2_en) return r_pd(i, pd_code[6*i +: 6])
                   / (r_pd(i, pd_code[6*i +: 6]) + 1.0 / (1.0 / RTT + 1.0 / (3.0 * r_odt(odt_code))));
    if (oe) lo = r_pd(i, pd_code[6*i +: 6]) / (r_pd(i, pd_code[6*i +: 6]) + RTT);
    sl   = oe ? slew0[i] + 0.25 * slew[4*i +: 4] : 4.5;
    tr   = 0.6 * (hi - lo) * 1800.0 / sl;
    full = tr / 0.6;
    d    = oe ? dcd[i] + 7.0 * (int'(duty[4*i +: 4]) - 8) : 0.0;
    t    = t - t0 - skew[i];
    n    = $rtoi((t + 10.0 * UI) / UI) - 10;
    v    = bit_at(n - 3) ? hi : lo;
    for (int m = n - 2; m <= n + 2; m++) begin
      b0 = bit_at(m - 1);
      b1 = bit_at(m);
      if (b0 != b1) begin
        c = m * UI + (b1 ? -d / 2.0 : d / 2.0);
        x = (t - c) / full + 0.5;
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        v = v + (b1 ? 1.0 : -1.0) * (hi - lo) * x;
      end
    end
    return v;
  endfunction

  // Deserialiser
  logic [7:0] fr [8];
  int  ne, no;
  logic armed, framing;
  initial begin
    rclk = 1'b0;
    rq = 64'd0;
    ne = 0;
    no = 0;
    armed = 1'b0;
    framing = 1'b0;
  end
  always @(rd_rst_b) begin
    armed   = rd_rst_b;
    framing = 1'b0;
    ne = 0;
    no = 0;
  end

  task automatic sample(input logic odd, input real t);
    for (int i = 0; i < 8; i++) begin
      real vr;
      vr = dac(odd ? vref_o[6*i +: 6] : vref_e[6*i +: 6]);
      if (odd) fr[i][2*no + 1] = !dead_rx && level(i, t) > vr;
      else     fr[i][2*ne]     = !dead_rx && level(i, t) > vr;
    end
  endtask

  task automatic edge_d(input logic rising, input real t);
    if (!armed) return;
    if (rising) begin
      if (!framing) begin
        framing = 1'b1;
        ne = 0;
        no = 0;
      end
      sample(1'b0, t);
      ne = ne + 1;
    end else if (framing && no < ne) begin
      sample(1'b1, t);
      no = no + 1;
      if (no == 4) begin
        for (int i = 0; i < 8; i++) rq[8*i +: 8] = fr[i];
        ne = 0;
        no = 0;
        #0.1 rclk = 1'b1;
        #2.4 rclk = 1'b0;
      end
    end
  endtask

  // Sample with jitter, fixed seed: up to 40 ps either way on a read (in
  // place of the channel's ISI, which bounds the eye), 3 ps otherwise
  integer jseed = 7;
  task automatic delayed(input logic rising, input real d);
    real t;
    t = $realtime * 1000.0 + d + (dqs_oe ? ($random(jseed) % 4) : ($random(jseed) % 41));
    #(d / 1000.0);
    edge_d(rising, t);
  endtask

  // Strobe edges on a 312.5 ps grid, gated at the receiver, delayed by the line
  int k;
  initial begin
    wait (t0 > 0.0);
    #((t0 / 1000.0) - $realtime);
    for (k = 0; ; k++) begin
      logic rise, fall;
      int r;
      rise = 1'b0;
      fall = 1'b0;
      if (dqs_oe && dqs_ph != 2'b11) begin
        r = (dqs_ph == 2'b00) ? 1 : (dqs_ph == 2'b01) ? 0 : 2;
        rise = (k % 4) == r;
        fall = (k % 4) == (r + 2) % 4;
      end else if (!dqs_oe && kb >= 0 && k >= kb) begin
        rise = ((k - kb) % 4) == 0;
        fall = ((k - kb) % 4) == 2;
      end
      if ((rise || fall) && dqs_en) begin
        fork
          delayed(rise, ins + ps_code * dqs_code);
        join_none
      end
      // Wait to the next tick by its absolute time (a 312.5 ps step would round and drift)
      #((t0 + (k + 1) * Q) / 1000.0 - $realtime);
    end
  end

endmodule
