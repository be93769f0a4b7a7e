// CONDAX controller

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

  `include "condax_prbs.svh"
  `include "condax_levels.svh"

  // Reset codes
  localparam logic [5:0] RST_ODT  = 6'd32;
  localparam logic [6:0] RST_DQS  = 7'd0;
  localparam logic [5:0] RST_PD   = 6'd32;
  localparam logic [3:0] RST_SLEW = 4'd8;
  localparam logic [3:0] RST_DUTY = 4'd8;
  localparam logic [5:0] RST_VREF = 6'd39;

  // Vref codes the steps use
  localparam logic [5:0] VREF_PD  = 6'd4;    // 0.5003 VDDQ, the pull-down's VDDQ/2
  localparam logic [5:0] VREF_MID = 6'd39;   // 0.7475 VDDQ, mid-swing
  localparam logic [18:0] LV_DEF  = {6'd18, 7'd79, 6'd61};   // VOL 0.5 VDDQ
  localparam logic [8:0]  T2_DEF  = 9'd246;                    // and its 20 to 80% aim

  // Waits, in clk cycles
  localparam logic [7:0] ZQ_SETTLE   = 8'd8;
  localparam logic [3:0] ZQ_VOTES    = 4'd8;
  localparam logic [7:0] PD_SETTLE   = 8'd24;  // 16 round trips of the 7.3 ns long channel
  localparam logic [7:0] CODE_SETTLE = 8'd2;
  localparam logic [2:0] SKIP_W      = 3'd3;   // words still in the deserialiser and FIFO

  // Words a read point checks: coarse grid, Vref edges, fine delay edges
  localparam logic [6:0] RD_WC = 7'd8;
  localparam logic [6:0] RD_WV = 7'd8;
  localparam logic [6:0] RD_WF = 7'd32;   // wide fine edges
  localparam logic [6:0] RD_WN = 7'd120;  // narrow fine edges: a PRBS7 error rate near 1e-5

  // Step budgets (time-outs), in clk cycles
  localparam logic [12:0] B_ZQ = 13'd500;
  localparam logic [12:0] B_PD = 13'd500;
  localparam logic [12:0] B_DS = 13'd800;
  localparam logic [12:0] B_LV = 13'd500;
  localparam logic [12:0] B_DU = 13'd4000;
  localparam logic [12:0] B_RD = 13'd3500;

  // Delay codes to ps: 312.5 ps a half UI, SCALE in 8.8 codes per half UI
  localparam int unsigned HALF_UI_X256 = 80000;

  // First two words of PRBS7 from the state 0x7F (read burst and write traffic)
  localparam logic [15:0] BURST_W0 = 16'h3040;
  localparam logic [15:0] BURST_W1 = 16'h4F14;

  // Link modes
  typedef enum logic [2:0] {
    M_IDLE, M_ZQ, M_LOOP, M_WRITE, M_LEVEL, M_READ, M_TW, M_TR
  } mode_t;

  typedef enum logic [6:0] {
    S_IDLE, S_START, S_NEXT, S_FAIL, S_DONE, PT_CALL, PT_WAIT,
    VS_INIT, VS_TRIAL, VS_DEC,
    ZQ_TRIAL, ZQ_WAIT, ZQ_VOTE, ZQ_DEC, ZQ_END,
    PD_INIT, PD_TRIAL, PD_DEC, PD_END,
    DS_INIT, DS_E0, DS_E1, DS_BS, DS_BSR, DS_L2, DS_L2E, DS_BS2, DS_BS2R,
    DS_X0, DS_X1, DS_X2, DS_XS, DS_XSR, DS_XE, DS_CH, DS_END,
    LV_INIT, LV_VS, LV_END,
    DU_INIT, DU_PM, DU_PP, DU_ITER, DU_DB, DU_W0, DU_W1, DU_W2,
    DU_XV, DU_XS, DU_XR, DU_XD, DU_S6, DU_NEXT, DU_SCAN, DU_FIT, DU_END,
    RD_INIT, RD_CPT, RD_CR, RD_REG, RD_JOIN, RD_V0, RD_VSI, RD_VUP, RD_VUPR, RD_VDN, RD_VDNR,
    RD_VEND, RD_FL, RD_FLR, RD_FR, RD_FRR, RD_SLIP0, RD_SLIPS, RD_END,
    TR_RUN
  } state_t;

  // ---------------------------------------------------------------- registers
  logic [5:0]  odt_r;
  logic [6:0]  dqs_r;
  logic [15:0] scale_r;
  logic [31:0] cycles_r;
  logic [5:0]  pd_r   [8];
  logic [3:0]  slew_r [8];
  logic [3:0]  duty_r [8];
  logic [5:0]  vre_r  [8];
  logic [5:0]  vro_r  [8];
  logic [3:0]  slip_r [8];
  logic [15:0] errors_r  [8];
  logic [15:0] checked_r [8];
  logic        busy, done_r, reg_err;
  logic [5:0]  tmo;          // time-outs of steps 1, 3, 4, 5, 6, 7
  logic [3:0]  step;
  logic [1:0]  traf, traf_run;
  logic        start_req;

  // ---------------------------------------------------------------- link state
  mode_t       mode;
  state_t      st, pret, vs_ret;
  logic [1:0]  launch;
  logic [12:0] step_t;
  logic [7:0]  t;

  // ---------------------------------------------------------------- engine
  logic         m_restart, m_dram, m_prbs, m_stop;
  logic [6:0]   m_code;
  logic [7:0]   m_settle;
  logic [2:0]   m_skip;
  logic [6:0]   m_nwords;
  logic         m_fix;
  logic [55:0]  m_lref, e_lock;
  logic         vbusy;
  logic         e_go, e_done, e_fail, e_code_we, e_coll, e_idle;
  logic         strobe_on;
  logic [255:0] e_cnt;
  logic [7:0]   e_err_e, e_err_o;
  logic         f_valid;
  logic [127:0] f_word;

  assign e_go = (st == PT_CALL) && e_idle;

  condax_rfifo u_fifo (
    .clk, .rst_n, .rd_rst_b, .rclk, .rq, .valid(f_valid), .word(f_word)
  );

  condax_meas u_meas (
    .clk, .rst_n, .go(e_go), .restart(m_restart), .stop(m_stop), .dram(m_dram),
    .prbs(m_prbs), .settle(m_settle), .skip(m_skip), .nwords(m_nwords),
    .vbusy(vbusy), .fixref(m_fix), .lref(m_lref),
    .wvalid(f_valid), .word(f_word), .done(e_done), .fail(e_fail),
    .code_we(e_code_we), .coll(e_coll), .idle(e_idle), .strobe_on(strobe_on),
    .dqs_en(dqs_en), .rd_rst_b(rd_rst_b), .cnt(e_cnt), .err_e(e_err_e), .err_o(e_err_o),
    .lock(e_lock)
  );

  // ---------------------------------------------------------------- votes
  // Count of bit i at position p mod 8, over 2 nwords samples
  function automatic logic [3:0] cnt_of(input logic [255:0] c, input int i, input int p);
    cnt_of = c[32*i + 4*p +: 4];
  endfunction

  logic [7:0] pat [8];       // majority at each position mod 8
  logic [7:0] dmask [8];     // positions the decision of bit i reads
  logic [7:0] dec;           // decision of bit i over its positions
  always @(*) begin
    for (int i = 0; i < 8; i++) begin
      logic [6:0] sum, half;
      sum  = 7'd0;
      half = 7'd0;
      for (int p = 0; p < 8; p++) begin
        pat[i][p] = cnt_of(e_cnt, i, p) > {1'b0, m_nwords[2:0]};
        if (dmask[i][p]) begin
          sum  = sum + {3'd0, cnt_of(e_cnt, i, p)};
          half = half + {4'd0, m_nwords[2:0]};
        end
      end
      dec[i] = sum > half;
    end
  end

  // ---------------------------------------------------------------- working state
  logic [5:0]  zq_code;
  logic [2:0]  sbit;                 // bit under trial (SAR)
  logic        z_any0, z_any1;
  logic [3:0]  zc;
  logic [5:0]  pcode [8];
  logic [7:0]  any0, any1;
  logic [5:0]  vs_code [8];
  logic [2:0]  vs_bit;
  logic [7:0]  vs_any0, vs_any1;
  // delay scale
  logic [7:0]  ref0, ref1, plo, phi;
  logic [6:0]  lo, hi, mid, c00;
  logic        cpar;
  logic        ds_ok;
  logic [7:0]  s_int;
  logic [6:0]  c2;                   // second crossing, on launch 01 or 10
  logic [15:0] s_frac;               // SCALE from a span of one UI, 8.8
  logic        sf_ok;
  logic        sl_odd;
  logic [1:0]  sl_launch;
  logic [6:0]  xcode;
  // levels
  logic [5:0]  k20 [8];
  logic [5:0]  k50 [8];
  logic [5:0]  k80 [8];
  logic [8:0]  t2 [8];               // twice the 20 to 80% time aimed at, ps
  // duty and slew
  logic [3:0]  pm [8];
  logic [2:0]  rpos [8];
  logic [2:0]  fpos [8];
  logic [7:0]  lane_ok;
  logic [1:0]  phase;
  logic        sub;
  logic [3:0]  fd;
  logic [3:0]  fit [8];
  logic signed [32:0] ya [8];
  logic signed [32:0] yb [8];
  logic signed [32:0] slope [8];
  logic signed [32:0] yc [8];        // slew at its first fit
  logic [3:0]  lx [8];               // the line's lower code
  logic [3:0]  ldx [8];              // and its span in codes
  logic signed [39:0] best [8];
  logic [7:0]  sat_l;
  logic [7:0]  rf_ok;                // both edges of the slew refit inside 20 to 80%
  logic [3:0]  f1 [8];               // first slew fit
  // slew and duty: crossings timed by the delay code
  logic [1:0]  xi;                   // slew: 0 rise 20%, 1 fall 20%, 2 rise 80%, 3 fall 80%; duty: 0 rise, 1 fall at 50%
  logic [10:0] xc [4];               // each crossing, in sixteenths of a code
  logic [3:0]  xsat;                 // crossing at an end of its window
  logic [5:0]  n_lo, n_hi;           // samples past the edge at lo and at hi
  logic [7:0]  dv_r;                 // interpolation: remainder
  logic [2:0]  dv_q;                 // and quotient, a bit a cycle
  logic [1:0]  dv_k;
  logic [6:0]  w_lo, w_hi;           // the window searched
  // duty: each bit's 50% crossing from a sweep about the byte's
  logic [6:0]  sw_c0;                // first code of the sweep
  logic [3:0]  sw_k;                 // code under trial, from sw_c0
  logic [6:0]  acc [8];              // samples before the edge, over the sweep
  logic [10:0] xr_b [8];             // each bit's rise, in sixteenths of a code
  // launch choice, one candidate a cycle
  logic        ch_sg;
  logic [1:0]  ch_m, ch_k;
  logic signed [11:0] ch_best;
  logic        ch_odd, ch_ok;
  logic [1:0]  ch_launch;
  logic [6:0]  ch_code;
  // read
  logic [4:0]  ci;
  logic        rin, rbot, rg_ok;
  logic signed [9:0] run_a, rblen, rg_lo, rg_hi, rb0, ra1;
  logic [16:0] cpass;
  logic signed [9:0] rlo, rhi, fl_lo, fl_hi, fr_lo, fr_hi, fmid;
  logic [1:0]  rpass;                // 0 coarse centre, 1 after the wide fine edges, 2 after the narrow ones
  logic [6:0]  rcode;
  logic signed [7:0] ue_lo [8];
  logic signed [7:0] ue_hi [8];
  logic signed [7:0] uo_lo [8];
  logic signed [7:0] uo_hi [8];
  logic signed [7:0] de_lo [8];
  logic signed [7:0] de_hi [8];
  logic signed [7:0] do_lo [8];
  logic signed [7:0] do_hi [8];
  logic [2:0]  viter;
  logic [47:0] cap [8];
  logic [3:0]  si;
  logic [7:0]  found;
  logic [6:0]  lk [17];              // bit 0's PRBS7 lock at each coarse point
  logic [6:0]  eye_l [8];            // each bit's lock in the eye's own frame
  logic [1:0]  rk;                   // frame of the point: 0 in range, 1 one UI above, 2 one UI below
  // traffic
  logic [6:0]  gen_st;
  logic [15:0] gen_w;
  logic [6:0]  chk_st [8];
  logic [1:0]  chk_n;
  logic [15:0] prev_w [8];

  // Slew phases of step 6
  logic du_slw;
  assign du_slw = (phase == 2'd1) || (phase == 2'd2);

  // Samples past the edge under search, over the byte's bits
  logic [5:0] n_x, n_tot;
  logic       after_x;
  always @(*) begin
    n_x   = 6'd0;
    n_tot = 6'd0;
    for (int i = 0; i < 8; i++) begin
      logic [3:0] c, w;
      logic [2:0] ps;
      ps = xi[0] ? fpos[i] : rpos[i];
      c  = cnt_of(e_cnt, i, int'(ps));
      w = {m_nwords[2:0], 1'b0};
      if (lane_ok[i]) begin
        n_x   = n_x + {2'd0, xi[0] ? w - c : c};
        n_tot = n_tot + {2'd0, w};
      end
    end
    after_x = {n_x, 1'b0} > {1'b0, n_tot};
  end

  // ---------------------------------------------------------------- arithmetic
  // Half-width of the window that holds an edge's 20 and 80% crossings: 3 S / 4, 234 ps
  logic [7:0] a_win;
  assign a_win = 8'((10'(s_int) * 10'd3) >> 2);
  // Half-width that brackets every bit's edges about the crossing: S / 4, a quarter UI
  logic [7:0] a_pos;
  assign a_pos = {2'd0, s_int[7:2]};

  // Clamp a delay code
  function automatic logic [6:0] clamp7(input logic signed [10:0] v);
    if (v < 0)             clamp7 = 7'd0;
    else if (v > 11'sd127) clamp7 = 7'd127;
    else                   clamp7 = v[6:0];
  endfunction

  // Clamp a Vref code
  function automatic logic [5:0] code6(input logic signed [7:0] v);
    if (v < 0)            code6 = 6'd0;
    else if (v > 8'sd63)  code6 = 6'd63;
    else                  code6 = v[5:0];
  endfunction

  // Coarse grid code of the read step
  function automatic logic signed [9:0] coarse(input logic [4:0] k);
    coarse = (k == 5'd16) ? 10'sd127 : $signed({2'b00, k, 3'b000});
  endfunction

  // Map a code one UI away back into the delay range
  logic signed [9:0] two_s;
  assign two_s = $signed({1'b0, 9'((scale_r + 16'h0040) >> 7)});
  function automatic logic signed [9:0] real_code(input logic signed [9:0] v,
                                                  input logic signed [9:0] ui);
    if (v > 10'sd127)    real_code = v - ui;
    else if (v < 10'sd0) real_code = v + ui;
    else                 real_code = v;
  endfunction
  function automatic logic in_range(input logic signed [9:0] v);
    in_range = (v >= 10'sd0) && (v <= 10'sd127);
  endfunction
  // Frame of a code: 1 when it maps one UI down, 2 when one UI up
  function automatic logic [1:0] frame_of(input logic signed [9:0] v);
    if (v > 10'sd127)    frame_of = 2'd1;
    else if (v < 10'sd0) frame_of = 2'd2;
    else                 frame_of = 2'd0;
  endfunction

  // PRBS7 state one bit later, and one bit earlier
  // Sampling one UI later shifts every word by one bit of the burst.
  function automatic logic [6:0] prbs_fwd(input logic [6:0] v);
    prbs_fwd = {v[5:0], v[6] ^ v[5]};
  endfunction
  function automatic logic [6:0] prbs_back(input logic [6:0] v);
    prbs_back = {v[0] ^ v[6], v[6:1]};
  endfunction

  // Expected state of each bit at a read point, from the eye's own frame
  always @(*) begin
    for (int i = 0; i < 8; i++) begin
      case (rk)
        2'd1:    m_lref[7*i +: 7] = prbs_back(eye_l[i]);
        2'd2:    m_lref[7*i +: 7] = prbs_fwd(eye_l[i]);
        default: m_lref[7*i +: 7] = eye_l[i];
      endcase
    end
  end

  // ---------------------------------------------------------------- Vref settling
  // The DAC settles as one exponential, 100 ns to 0.5 LSB for a full-scale
  // step (tau about 2.1 cycles). A change of J codes waits until J e^(-t/tau)
  // is below 0.25 LSB; measurement points hold until then.
  function automatic logic [3:0] dac_wait(input logic [5:0] j);
    if (j == 6'd0)       dac_wait = 4'd0;
    else if (j <= 6'd1)  dac_wait = 4'd3;
    else if (j <= 6'd2)  dac_wait = 4'd5;
    else if (j <= 6'd4)  dac_wait = 4'd6;
    else if (j <= 6'd8)  dac_wait = 4'd8;
    else if (j <= 6'd16) dac_wait = 4'd9;
    else if (j <= 6'd32) dac_wait = 4'd11;
    else                 dac_wait = 4'd12;
  endfunction

  logic [5:0] vp_e [8];
  logic [5:0] vp_o [8];
  logic [3:0] vcnt, vw;
  always @(*) begin
    logic [5:0] j, d;
    j = 6'd0;
    for (int i = 0; i < 8; i++) begin
      d = (vre_r[i] > vp_e[i]) ? vre_r[i] - vp_e[i] : vp_e[i] - vre_r[i];
      if (d > j) j = d;
      d = (vro_r[i] > vp_o[i]) ? vro_r[i] - vp_o[i] : vp_o[i] - vro_r[i];
      if (d > j) j = d;
    end
    vw    = dac_wait(j);
    vbusy = (vcnt != 4'd0) || (j != 6'd0);
  end

  // Count down the largest Vref step's settling
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vcnt <= 4'd0;
      for (int i = 0; i < 8; i++) begin
        vp_e[i] <= RST_VREF;
        vp_o[i] <= RST_VREF;
      end
    end else begin
      for (int i = 0; i < 8; i++) begin
        vp_e[i] <= vre_r[i];
        vp_o[i] <= vro_r[i];
      end
      if (vw > vcnt) vcnt <= vw;
      else if (vcnt != 4'd0) vcnt <= vcnt - 4'd1;
    end
  end

  // Candidate crossing of the kept slicer: ce + (2 sg + m + 4 k) S
  // sg 0 even, 1 odd; m -1, 0, 1 for launches 10, 00, 01; k -2 to 1 strobe cycles
  logic signed [11:0] ch_c, ch_d;
  always @(*) begin
    logic signed [11:0] ce, s;
    logic signed [4:0]  n;
    s    = $signed({4'd0, s_int});
    ce   = cpar ? $signed({5'd0, c00}) - (s <<< 1) : $signed({5'd0, c00});
    n    = $signed({4'd0, ch_sg}) <<< 1;
    n    = n + $signed({3'd0, ch_m}) - 5'sd1 + ($signed({3'd0, ch_k}) <<< 2) - 5'sd8;
    ch_c = ce + 12'(n) * s;
    ch_d = (ch_c > 12'sd64) ? ch_c - 12'sd64 : 12'sd64 - ch_c;
  end

  // Burst start found in a captured window
  function automatic logic burst_at(input logic [47:0] w, input logic [3:0] s);
    logic [15:0] x, y;
    x = w[{2'b00, s} +: 16];
    y = w[{2'b00, s} + 6'd16 +: 16];
    burst_at = (x == BURST_W0) || (x == BURST_W1) || (y == BURST_W0) || (y == BURST_W1);
  endfunction

  // A sample that read 1 reads 0 now: a falling edge crossed (later sampling)
  function automatic logic fell(input logic [7:0] now, input logic [7:0] was);
    fell = |(was & ~now);
  endfunction
  // A sample that read 0 reads 1 now: a falling edge crossed (earlier sampling)
  function automatic logic rose(input logic [7:0] now, input logic [7:0] was);
    rose = |(~was & now);
  endfunction

  // Step budget
  logic [12:0] budget;
  always @(*) begin
    case (step)
      4'd1:    budget = B_ZQ;
      4'd3:    budget = B_PD;
      4'd4:    budget = B_DS;
      4'd5:    budget = B_LV;
      4'd6:    budget = B_DU;
      4'd7:    budget = B_RD;
      default: budget = 13'h1FFF;
    endcase
  end

  // Time-out flag of a step
  function automatic logic [5:0] tmo_bit(input logic [3:0] s);
    case (s)
      4'd1:    tmo_bit = 6'b000001;
      4'd3:    tmo_bit = 6'b000010;
      4'd4:    tmo_bit = 6'b000100;
      4'd5:    tmo_bit = 6'b001000;
      4'd6:    tmo_bit = 6'b010000;
      4'd7:    tmo_bit = 6'b100000;
      default: tmo_bit = 6'b000000;
    endcase
  endfunction

  // ---------------------------------------------------------------- register writes
  logic       wr_ok;
  logic [7:0] ra;
  assign ra = reg_addr;
  always @(*) begin
    wr_ok = 1'b0;
    if (!busy) begin
      case (ra[7:3])
        5'h02: wr_ok = reg_wdata <= 16'd63;                   // PD_CODE
        5'h03: wr_ok = reg_wdata <= 16'd15;                   // SLEW
        5'h04: wr_ok = reg_wdata <= 16'd15;                   // DUTY
        5'h05, 5'h06: wr_ok = reg_wdata <= 16'd63;            // VREF_E, VREF_O
        5'h07: wr_ok = reg_wdata <= 16'd15;                   // SLIP
        5'h08: wr_ok = 1'b1;                                  // ERRORS
        5'h00: begin
          case (ra[2:0])
            3'd0: wr_ok = (reg_wdata[15:4] == 12'd0) && (reg_wdata[3:2] != 2'd3) && !reg_wdata[1];
            3'd1: wr_ok = 1'b1;
            3'd2: wr_ok = reg_wdata <= 16'd63;
            3'd3: wr_ok = (reg_wdata <= 16'd127) && (traf_run == 2'd0);
            default: wr_ok = 1'b0;
          endcase
        end
        default: wr_ok = 1'b0;
      endcase
    end
  end

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      odt_r    <= RST_ODT;
      dqs_r    <= RST_DQS;
      scale_r  <= 16'd0;
      cycles_r <= 32'd0;
      busy     <= 1'b0;
      done_r   <= 1'b0;
      reg_err  <= 1'b0;
      tmo      <= 6'd0;
      step     <= 4'd0;
      traf     <= 2'd0;
      traf_run <= 2'd0;
      start_req <= 1'b0;
      mode     <= M_IDLE;
      st       <= S_IDLE;
      pret     <= S_IDLE;
      vs_ret   <= S_IDLE;
      launch   <= 2'b00;
      step_t   <= 13'd0;
      t        <= 8'd0;
      m_restart <= 1'b0;
      m_dram   <= 1'b0;
      m_prbs   <= 1'b0;
      m_stop   <= 1'b0;
      m_code   <= 7'd0;
      m_settle <= 8'd0;
      m_skip   <= 3'd0;
      m_nwords <= 7'd1;
      m_fix    <= 1'b0;
      rk       <= 2'd0;
      zq_code  <= 6'd0;
      sbit     <= 3'd0;
      z_any0   <= 1'b0;
      z_any1   <= 1'b0;
      zc       <= 4'd0;
      any0     <= 8'd0;
      any1     <= 8'd0;
      vs_bit   <= 3'd0;
      vs_any0  <= 8'd0;
      vs_any1  <= 8'd0;
      ref0     <= 8'd0;
      ref1     <= 8'd0;
      plo      <= 8'd0;
      phi      <= 8'd0;
      lo       <= 7'd0;
      hi       <= 7'd0;
      mid      <= 7'd0;
      c00      <= 7'd0;
      cpar     <= 1'b0;
      ds_ok    <= 1'b0;
      s_int    <= 8'd0;
      c2       <= 7'd0;
      s_frac   <= 16'd0;
      sf_ok    <= 1'b0;
      sl_odd   <= 1'b0;
      sl_launch <= 2'b00;
      xcode    <= 7'd64;
      lane_ok  <= 8'd0;
      phase    <= 2'd0;
      sub      <= 1'b0;
      fd       <= 4'd0;
      sat_l    <= 8'd0;
      xi       <= 2'd0;
      xsat     <= 4'd0;
      w_lo     <= 7'd0;
      w_hi     <= 7'd0;
      for (int k = 0; k < 4; k++) xc[k] <= 11'd0;
      n_lo     <= 6'd0;
      n_hi     <= 6'd0;
      dv_r     <= 8'd0;
      dv_q     <= 3'd0;
      dv_k     <= 2'd0;
      rf_ok    <= 8'd0;
      sw_c0    <= 7'd0;
      sw_k     <= 4'd0;
      ch_sg    <= 1'b0;
      ch_m     <= 2'd0;
      ch_k     <= 2'd0;
      ch_best  <= 12'sd2047;
      ch_odd   <= 1'b0;
      ch_ok    <= 1'b0;
      ch_launch <= 2'b00;
      ch_code  <= 7'd64;
      rin      <= 1'b0;
      rbot     <= 1'b0;
      rg_ok    <= 1'b0;
      run_a    <= 10'sd0;
      rblen    <= 10'sd0;
      rg_lo    <= 10'sd0;
      rg_hi    <= 10'sd0;
      rb0      <= 10'sd0;
      ra1      <= 10'sd0;
      ci       <= 5'd0;
      cpass    <= 17'd0;
      rlo      <= 10'sd0;
      rhi      <= 10'sd0;
      fl_lo    <= 10'sd0;
      fl_hi    <= 10'sd0;
      fr_lo    <= 10'sd0;
      fr_hi    <= 10'sd0;
      fmid     <= 10'sd0;
      rpass    <= 2'd0;
      rcode    <= 7'd0;
      viter    <= 3'd0;
      si       <= 4'd0;
      found    <= 8'd0;
      gen_st   <= 7'h0C;
      gen_w    <= BURST_W0;
      chk_n    <= 2'd0;
      for (int i = 0; i < 8; i++) begin
        pd_r[i]   <= RST_PD;
        slew_r[i] <= RST_SLEW;
        duty_r[i] <= RST_DUTY;
        vre_r[i]  <= RST_VREF;
        vro_r[i]  <= RST_VREF;
        slip_r[i] <= 4'd0;
        errors_r[i]  <= 16'd0;
        checked_r[i] <= 16'd0;
        pcode[i]  <= 6'd0;
        vs_code[i] <= 6'd0;
        dmask[i]  <= 8'h55;
        k20[i]    <= LV_DEF[18:13];
        k50[i]    <= 6'd40;
        k80[i]    <= LV_DEF[5:0];
        pm[i]     <= 4'd0;
        rpos[i]   <= 3'd0;
        fpos[i]   <= 3'd0;
        fit[i]    <= 4'd0;
        ya[i]     <= 33'sd0;
        yb[i]     <= 33'sd0;
        slope[i]  <= 33'sd0;
        yc[i]     <= 33'sd0;
        lx[i]     <= 4'd0;
        f1[i]     <= 4'd0;
        ldx[i]    <= 4'd0;
        best[i]   <= 40'sd0;
        acc[i]    <= 7'd0;
        xr_b[i]   <= 11'd0;
        t2[i]     <= T2_DEF;
        ue_lo[i]  <= 8'sd0;
        ue_hi[i]  <= 8'sd0;
        uo_lo[i]  <= 8'sd0;
        uo_hi[i]  <= 8'sd0;
        de_lo[i]  <= 8'sd0;
        de_hi[i]  <= 8'sd0;
        do_lo[i]  <= 8'sd0;
        do_hi[i]  <= 8'sd0;
        cap[i]    <= 48'd0;
        chk_st[i] <= 7'd0;
        prev_w[i] <= 16'd0;
        eye_l[i]  <= 7'd0;
      end
      for (int k = 0; k < 17; k++) lk[k] <= 7'd0;
    end else begin
      m_stop <= 1'b0;
      t      <= t + 8'd1;
      if (busy) begin
        cycles_r <= cycles_r + 32'd1;
        step_t   <= step_t + 13'd1;
      end

      // Write a register
      if (reg_we) begin
        if (!wr_ok) begin
          reg_err <= 1'b1;
        end else begin
          case (ra[7:3])
            5'h02: pd_r[ra[2:0]]   <= reg_wdata[5:0];
            5'h03: slew_r[ra[2:0]] <= reg_wdata[3:0];
            5'h04: duty_r[ra[2:0]] <= reg_wdata[3:0];
            5'h05: vre_r[ra[2:0]]  <= reg_wdata[5:0];
            5'h06: vro_r[ra[2:0]]  <= reg_wdata[5:0];
            5'h07: slip_r[ra[2:0]] <= reg_wdata[3:0];
            5'h08: begin
              errors_r[ra[2:0]]  <= 16'd0;
              checked_r[ra[2:0]] <= 16'd0;
            end
            default: begin
              case (ra[2:0])
                3'd0: begin
                  traf <= reg_wdata[3:2];
                  if (reg_wdata[0]) begin
                    start_req <= 1'b1;
                    busy      <= 1'b1;
                  end
                end
                3'd1: begin
                  if (reg_wdata[1]) done_r <= 1'b0;
                  tmo <= tmo & ~reg_wdata[7:2];
                  if (reg_wdata[8]) reg_err <= 1'b0;
                end
                3'd2: odt_r <= reg_wdata[5:0];
                3'd3: dqs_r <= reg_wdata[6:0];
                default: ;
              endcase
            end
          endcase
        end
      end

      // Capture the words of the slip point
      if (e_coll && pret == RD_SLIPS)
        for (int i = 0; i < 8; i++) cap[i] <= {f_word[16*i +: 16], cap[i][47:16]};

      // Load the delay code while the gate is shut
      if (e_code_we) dqs_r <= m_code;

      // Make the write PRBS7
      if (mode == M_TW) begin
        logic [22:0] g;
        g      = prbs7_step(gen_st);
        gen_st <= g[22:16];
        gen_w  <= g[15:0];
      end else begin
        gen_st <= 7'h0C;        // the state after the first word
        gen_w  <= BURST_W0;
      end

      // Check the read PRBS7 on the aligned words
      if (st == TR_RUN && traf_run == 2'd2 && e_idle && f_valid) begin
        if (chk_n != 2'd3) chk_n <= chk_n + 2'd1;
        for (int i = 0; i < 8; i++) begin
          logic [31:0] two;
          logic [15:0] al;
          logic [22:0] nx;
          two = {f_word[16*i +: 16], prev_w[i]};
          al  = two[{1'b0, slip_r[i]} +: 16];
          nx  = prbs7_step(chk_st[i]);
          prev_w[i] <= f_word[16*i +: 16];
          if (chk_n == 2'd2) chk_st[i] <= prbs7_lock(al[15:9]);
          if (chk_n == 2'd3) begin
            chk_st[i] <= nx[22:16];
            if (errors_r[i] > 16'hFFFF - 16'd16) errors_r[i] <= 16'hFFFF;
            else errors_r[i] <= errors_r[i] + {11'd0, ones16(al ^ nx[15:0])};
            if (checked_r[i] != 16'hFFFF) checked_r[i] <= checked_r[i] + 16'd1;
          end
        end
      end else if (st != TR_RUN) begin
        chk_n <= 2'd0;
      end

      case (st)
        // ------------------------------------------------------------ idle
        S_IDLE: begin
          if (start_req) begin
            start_req <= 1'b0;
            st        <= S_START;
          end else if (traf != traf_run) begin
            traf_run <= traf;
            if (traf == 2'd0) begin
              m_stop <= 1'b1;
              mode   <= M_IDLE;
            end else begin
              mode   <= mode_t'((traf == 2'd1) ? M_TW : M_TR);
              launch <= 2'b00;
              m_restart <= 1'b1; m_code <= dqs_r; m_settle <= CODE_SETTLE;
              m_skip <= 3'd0; m_nwords <= 7'd1; m_prbs <= 1'b0; m_dram <= (traf == 2'd2); m_fix <= 1'b0;
              pret <= TR_RUN; st <= PT_CALL;
            end
          end
        end
        TR_RUN: begin
          if (start_req || traf != traf_run) st <= S_IDLE;
        end
        S_START: begin
          m_stop   <= 1'b1;
          traf_run <= 2'd0;
          busy     <= 1'b1;
          done_r   <= 1'b0;
          tmo      <= 6'd0;
          cycles_r <= 32'd0;
          step     <= 4'd1;
          step_t   <= 13'd0;
          mode     <= M_ZQ;
          zq_code  <= 6'd0;
          sbit     <= 3'd5;
          z_any0   <= 1'b0;
          z_any1   <= 1'b0;
          st       <= ZQ_TRIAL;
        end

        // ------------------------------------------------------------ point and Vref search
        PT_CALL: if (e_idle) st <= PT_WAIT;
        PT_WAIT: if (e_done) st <= state_t'((e_fail && busy) ? S_FAIL : pret);

        // Search each bit's Vref, highest code still below the sample
        VS_INIT: begin
          for (int i = 0; i < 8; i++) vs_code[i] <= 6'd0;
          vs_any0 <= 8'd0;
          vs_any1 <= 8'd0;
          vs_bit  <= 3'd5;
          st      <= VS_TRIAL;
        end
        VS_TRIAL: begin
          for (int i = 0; i < 8; i++) begin
            if (sl_odd) vro_r[i] <= vs_code[i] | (6'd1 << vs_bit);
            else        vre_r[i] <= vs_code[i] | (6'd1 << vs_bit);
          end
          m_restart <= 1'b0; m_settle <= 8'd0; m_skip <= SKIP_W;
          m_nwords <= 7'd2; m_prbs <= 1'b0;
          pret <= VS_DEC; st <= PT_CALL;
        end
        VS_DEC: begin
          for (int i = 0; i < 8; i++) begin
            if (dec[i]) begin
              vs_code[i] <= vs_code[i] | (6'd1 << vs_bit);
              vs_any1[i] <= 1'b1;
            end else begin
              vs_any0[i] <= 1'b1;
            end
          end
          if (vs_bit == 3'd0) st <= vs_ret;
          else begin
            vs_bit <= vs_bit - 3'd1;
            st     <= VS_TRIAL;
          end
        end

        // ------------------------------------------------------------ 1 ZQ
        // Try the next bit of the ODT code
        ZQ_TRIAL: begin
          odt_r <= zq_code | (6'd1 << sbit);
          t     <= 8'd0;
          st    <= ZQ_WAIT;
        end
        ZQ_WAIT: if (t == ZQ_SETTLE) begin
          zc <= 4'd0;
          t  <= 8'd0;
          st <= ZQ_VOTE;
        end
        // Vote over several comparator decisions
        ZQ_VOTE: begin
          zc <= zc + {3'd0, zq_hi};
          if (t == {4'd0, ZQ_VOTES} - 8'd1) st <= ZQ_DEC;
        end
        // Keep the bit while the pad stays below vmid
        ZQ_DEC: begin
          if (zc <= (ZQ_VOTES >> 1)) begin
            zq_code <= zq_code | (6'd1 << sbit);
            z_any0  <= 1'b1;
          end else begin
            z_any1  <= 1'b1;
          end
          if (sbit == 3'd0) st <= ZQ_END;
          else begin
            sbit <= sbit - 3'd1;
            st   <= ZQ_TRIAL;
          end
        end
        // Refuse a search whose decisions were all the same (open ZQ)
        ZQ_END: begin
          if (z_any0 && z_any1) odt_r <= zq_code;
          else begin
            odt_r <= RST_ODT;
            tmo   <= tmo | tmo_bit(4'd1);
          end
          mode <= M_IDLE;
          st   <= S_NEXT;
        end

        // ------------------------------------------------------------ 3 pull-down
        // Start the loopback strobe, even slicers at VDDQ/2
        PD_INIT: begin
          mode   <= M_LOOP;
          launch <= 2'b01;
          for (int i = 0; i < 8; i++) begin
            vre_r[i] <= VREF_PD;
            pcode[i] <= 6'd0;
            dmask[i] <= 8'h55;
          end
          any0 <= 8'd0;
          any1 <= 8'd0;
          sbit <= 3'd5;
          m_restart <= 1'b1; m_code <= dqs_r; m_settle <= PD_SETTLE; m_skip <= SKIP_W;
          m_nwords <= 7'd4; m_prbs <= 1'b0; m_dram <= 1'b0;
          pret <= PD_TRIAL; st <= PT_CALL;
        end
        // Try the next bit of every pull-down code
        PD_TRIAL: begin
          for (int i = 0; i < 8; i++) pd_r[i] <= pcode[i] | (6'd1 << sbit);
          m_restart <= 1'b0; m_settle <= PD_SETTLE; m_skip <= SKIP_W; m_nwords <= 7'd4;
          pret <= PD_DEC; st <= PT_CALL;
        end
        // Keep the bit while the pad stays above Vref
        PD_DEC: begin
          for (int i = 0; i < 8; i++) begin
            if (dec[i]) begin
              pcode[i] <= pcode[i] | (6'd1 << sbit);
              any1[i]  <= 1'b1;
            end else begin
              any0[i]  <= 1'b1;
            end
          end
          if (sbit == 3'd0) st <= PD_END;
          else begin
            sbit <= sbit - 3'd1;
            st   <= PD_TRIAL;
          end
        end
        PD_END: begin
          for (int i = 0; i < 8; i++) begin
            pd_r[i]  <= (any0[i] && any1[i]) ? pcode[i] : RST_PD;
            vre_r[i] <= RST_VREF;
          end
          if (!(&(any0 & any1))) tmo <= tmo | tmo_bit(4'd3);
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_NEXT;
        end

        // ------------------------------------------------------------ 4 delay scale
        // Write condition, 11110000, slicers mid-swing, launch on ck90
        DS_INIT: begin
          mode   <= M_WRITE;
          launch <= 2'b00;
          for (int i = 0; i < 8; i++) begin
            vre_r[i] <= VREF_MID;
            vro_r[i] <= VREF_MID;
          end
          m_restart <= 1'b1; m_code <= 7'd0; m_settle <= CODE_SETTLE; m_skip <= SKIP_W;
          m_nwords <= 7'd4; m_prbs <= 1'b0; m_dram <= 1'b0;
          pret <= DS_E0; st <= PT_CALL;
        end
        DS_E0: begin
          ref0 <= pat[0];
          m_code <= 7'd127;
          pret <= DS_E1; st <= PT_CALL;
        end
        // Need a falling crossing inside the range
        DS_E1: begin
          if (!fell(pat[0], ref0)) st <= S_FAIL;
          else begin
            lo  <= 7'd0;
            hi  <= 7'd127;
            plo <= ref0;
            phi <= pat[0];
            st  <= DS_BS;
          end
        end
        // Find the first falling-edge crossing on ck90
        // Rising and falling crossings split by the duty error, so every
        // launch times the falling edge alone.
        DS_BS: begin
          if (hi - lo > 7'd1) begin
            mid    <= 7'((8'(lo) + 8'(hi)) >> 1);
            m_code <= 7'((8'(lo) + 8'(hi)) >> 1);
            pret <= DS_BSR; st <= PT_CALL;
          end else begin
            c00    <= hi;
            cpar   <= (|(plo & ~phi & 8'hAA)) && !(|(plo & ~phi & 8'h55));
            launch <= 2'b01;
            m_code <= hi;
            pret <= DS_L2; st <= PT_CALL;
          end
        end
        DS_BSR: begin
          if (!fell(pat[0], ref0)) begin
            lo  <= mid;
            plo <= pat[0];
          end else begin
            hi  <= mid;
            phi <= pat[0];
          end
          st <= DS_BS;
        end
        // Find the same crossing launched on ck0 (above) or ck180 (below)
        DS_L2: begin
          ref1   <= pat[0];
          m_code <= (launch == 2'b01) ? 7'd127 : 7'd0;
          pret <= DS_L2E; st <= PT_CALL;
        end
        DS_L2E: begin
          if ((launch == 2'b01) ? fell(pat[0], ref1) : rose(pat[0], ref1)) begin
            lo <= (launch == 2'b01) ? c00 : 7'd0;
            hi <= (launch == 2'b01) ? 7'd127 : c00;
            st <= DS_BS2;
          end else if (launch == 2'b01) begin
            launch <= 2'b10;
            m_code <= c00;
            pret <= DS_L2; st <= PT_CALL;
          end else begin
            st <= S_FAIL;
          end
        end
        DS_BS2: begin
          if (hi - lo > 7'd1) begin
            mid    <= 7'((8'(lo) + 8'(hi)) >> 1);
            m_code <= 7'((8'(lo) + 8'(hi)) >> 1);
            pret <= DS_BS2R; st <= PT_CALL;
          end else begin
            s_int <= (launch == 2'b01) ? {1'b0, hi - c00} : {1'b0, c00 - hi};
            c2    <= hi;
            sf_ok <= 1'b0;
            st    <= DS_X0;
          end
        end
        DS_BS2R: begin
          if ((launch == 2'b01) ? !fell(pat[0], ref1) : rose(pat[0], ref1)) lo <= mid;
          else hi <= mid;
          st <= DS_BS2;
        end
        // Refine SCALE over one UI: a third crossing, one UI above the first
        // on ck90 or one below the second on ck180, when it lies in range.
        // A whole code on one UI is then half a code on SCALE.
        DS_X0: begin
          logic [8:0] q, p1, p2;
          q  = {3'd0, s_int[7:2]};
          p1 = 9'(c00) + {s_int, 1'b0};
          p2 = 9'(c00) - 9'(s_int);
          if (launch == 2'b01 && p1 + q <= 9'd127) begin
            launch <= 2'b00;
            lo     <= 7'(p1 - q);
            hi     <= 7'(p1 + q);
            m_code <= 7'(p1 - q);
            pret <= DS_X1; st <= PT_CALL;
          end else if (launch == 2'b01 && 9'(c00) >= 9'(s_int) + q) begin
            launch <= 2'b10;
            lo     <= 7'(p2 - q);
            hi     <= 7'(p2 + q);
            m_code <= 7'(p2 - q);
            pret <= DS_X1; st <= PT_CALL;
          end else st <= DS_XE;
        end
        DS_X1: begin
          ref1   <= pat[0];
          m_code <= hi;
          pret <= DS_X2; st <= PT_CALL;
        end
        DS_X2: st <= state_t'(fell(pat[0], ref1) ? DS_XS : DS_XE);
        DS_XS: begin
          if (hi - lo > 7'd1) begin
            mid    <= 7'((8'(lo) + 8'(hi)) >> 1);
            m_code <= 7'((8'(lo) + 8'(hi)) >> 1);
            pret <= DS_XSR; st <= PT_CALL;
          end else begin
            logic [7:0]  span;
            logic [15:0] sf;
            span = (launch == 2'b00) ? 8'(hi) - 8'(c00) : 8'(c2) - 8'(hi);
            sf   = {1'b0, span, 7'd0};
            // Keep the span only when it agrees with SCALE within a code
            if (sf + 16'd256 > {s_int, 8'd0} && sf < {s_int, 8'd0} + 16'd256) begin
              s_frac <= sf;
              sf_ok  <= 1'b1;
            end
            st <= DS_XE;
          end
        end
        DS_XSR: begin
          if (!fell(pat[0], ref1)) lo <= mid;
          else hi <= mid;
          st <= DS_XS;
        end
        DS_XE: begin
          ch_sg   <= 1'b0;
          ch_m    <= 2'd0;
          ch_k    <= 2'd0;
          ch_best <= 12'sd2047;
          ch_ok   <= 1'b0;
          st      <= DS_CH;
        end
        // Keep the slicer and launch whose crossing lies nearest mid-range
        DS_CH: begin
          if (ch_c >= 0 && ch_c <= 12'sd127 && ch_d < ch_best) begin
            ch_best   <= ch_d;
            ch_odd    <= ch_sg;
            ch_launch <= (ch_m == 2'd2) ? 2'b01 : (ch_m == 2'd0) ? 2'b10 : 2'b00;
            ch_code   <= ch_c[6:0];
            ch_ok     <= 1'b1;
          end
          ch_k <= ch_k + 2'd1;
          if (ch_k == 2'd3) begin
            ch_m <= (ch_m == 2'd2) ? 2'd0 : ch_m + 2'd1;
            if (ch_m == 2'd2) begin
              ch_sg <= 1'b1;
              if (ch_sg) st <= DS_END;
            end
          end
        end
        // Codes per half UI
        DS_END: begin
          if (s_int < 8'd4 || !ch_ok) st <= S_FAIL;
          else begin
            scale_r   <= sf_ok ? s_frac : {s_int, 8'd0};
            ds_ok     <= 1'b1;
            sl_odd    <= ch_odd;
            sl_launch <= ch_launch;
            xcode     <= ch_code;
            m_stop    <= 1'b1;
            st        <= S_NEXT;
          end
        end

        // ------------------------------------------------------------ 5 levels
        // Two ODT legs on, DQ low, the chosen slicer
        LV_INIT: begin
          mode   <= M_LEVEL;
          launch <= sl_launch;
          for (int i = 0; i < 8; i++) dmask[i] <= sl_odd ? 8'hAA : 8'h55;
          m_restart <= 1'b1; m_code <= xcode; m_settle <= CODE_SETTLE; m_skip <= SKIP_W;
          m_nwords <= 7'd2; m_prbs <= 1'b0; m_dram <= 1'b0;
          pret <= LV_VS; st <= PT_CALL;
        end
        LV_VS: begin
          vs_ret <= LV_END;
          st     <= VS_INIT;
        end
        // Back-compute VOL and the 20, 50 and 80% codes
        LV_END: begin
          for (int i = 0; i < 8; i++) begin
            logic [18:0] lv;
            lv = (vs_any0[i] && vs_any1[i]) ? levels_of(vs_code[i]) : LV_DEF;
            k20[i]   <= lv[18:13];
            k50[i]   <= lv[12:7] + {5'd0, lv[6]};
            k80[i]   <= lv[5:0];
            t2[i]    <= (vs_any0[i] && vs_any1[i]) ? t2080_of(vs_code[i]) : T2_DEF;
            vre_r[i] <= RST_VREF;
            vro_r[i] <= RST_VREF;
          end
          if (!(&(vs_any0 & vs_any1))) tmo <= tmo | tmo_bit(4'd5);
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_NEXT;
        end

        // ------------------------------------------------------------ 6 duty, slew, duty
        // Find each bit's rising and falling sample about the crossing
        DU_INIT: begin
          if (!ds_ok) st <= S_FAIL;
          else begin
            mode   <= M_WRITE;
            launch <= sl_launch;
            for (int i = 0; i < 8; i++) begin
              if (sl_odd) vro_r[i] <= k50[i];
              else        vre_r[i] <= k50[i];
            end
            m_restart <= 1'b1; m_code <= clamp7(11'(xcode) - 11'(a_pos));
            m_settle <= CODE_SETTLE; m_skip <= SKIP_W; m_nwords <= 7'd4;
            m_prbs <= 1'b0; m_dram <= 1'b0;
            pret <= DU_PM; st <= PT_CALL;
          end
        end
        DU_PM: begin
          for (int i = 0; i < 8; i++)
            pm[i] <= sl_odd ? {pat[i][7], pat[i][5], pat[i][3], pat[i][1]}
                            : {pat[i][6], pat[i][4], pat[i][2], pat[i][0]};
          m_code <= clamp7(11'(xcode) + 11'(a_pos));
          pret <= DU_PP; st <= PT_CALL;
        end
        DU_PP: begin
          logic [7:0] ok;
          for (int i = 0; i < 8; i++) begin
            logic [3:0] p4, r, f;
            p4 = sl_odd ? {pat[i][7], pat[i][5], pat[i][3], pat[i][1]}
                        : {pat[i][6], pat[i][4], pat[i][2], pat[i][0]};
            r  = ~pm[i] & p4;
            f  = pm[i] & ~p4;
            ok[i] = (r != 4'd0) && ((r & (r - 4'd1)) == 4'd0) && (f != 4'd0) && ((f & (f - 4'd1)) == 4'd0);
            for (int q = 0; q < 4; q++) begin
              if (r[q]) rpos[i] <= 3'(2 * q + (sl_odd ? 1 : 0));
              if (f[q]) fpos[i] <= 3'(2 * q + (sl_odd ? 1 : 0));
            end
          end
          lane_ok <= ok;
          sat_l   <= 8'd0;
          w_lo    <= clamp7(11'(xcode) - 11'(a_win));
          w_hi    <= clamp7(11'(xcode) + 11'(a_win));
          phase   <= 2'd0;
          sub     <= 1'b0;
          st      <= state_t'((ok == 8'd0) ? S_FAIL : DU_ITER);
        end
        // Measure at the trial codes: duty at 4 and 12 (phase 0), slew at 4
        // and 12 (phase 1), slew at its fit (phase 2), duty at 4 and 12
        // again at the trained slew (phase 3)
        DU_ITER: begin
          logic [3:0] fc;
          // Refit every bit at bit 0's first fit: the strobe takes bit 0's
          // codes, so a bit at another slew code would lie off the crossing.
          // A fit within a code of a trial code moves two codes from it,
          // towards the target: a shorter line would amplify the noise.
          if (slew_r[0] >= 4'd3 && slew_r[0] <= 4'd5)        fc = (ya[0] > 0) ? 4'd2 : 4'd6;
          else if (slew_r[0] >= 4'd11 && slew_r[0] <= 4'd13) fc = (yb[0] > 0) ? 4'd10 : 4'd14;
          else                                               fc = slew_r[0];
          for (int i = 0; i < 8; i++) begin
            if (lane_ok[i]) begin
              if (phase == 2'd1) slew_r[i] <= sub ? 4'd12 : 4'd4;
              else if (!du_slw)  duty_r[i] <= sub ? 4'd12 : 4'd4;
              else begin
                f1[i]     <= slew_r[i];
                slew_r[i] <= fc;
              end
            end
          end
          m_restart <= 1'b1;
          m_code    <= xcode;
          m_settle  <= CODE_SETTLE; m_skip <= SKIP_W; m_nwords <= 7'd2;
          xi        <= 2'd0;
          st        <= DU_XV;
        end
        // Time each edge's crossings with the delay code
        // Slew: each bit's slicer sits at its 20% code (xi 0, 1), then at its
        // 80% code (xi 2, 3). Duty: at its 50% code (xi 0, 1). The search
        // reads each bit's sample after the rise (xi even) or the fall (xi
        // odd) and follows most of the byte.
        DU_XV: begin
          for (int i = 0; i < 8; i++) begin
            logic [5:0] k;
            k = !du_slw ? k50[i] : xi[1] ? k80[i] : k20[i];
            dmask[i] <= 8'd1 << (xi[0] ? fpos[i] : rpos[i]);
            if (sl_odd) vro_r[i] <= k;
            else        vre_r[i] <= k;
          end
          lo   <= w_lo;
          hi   <= w_hi;
          n_lo <= 6'd0;
          n_hi <= n_tot;
          st   <= DU_XS;
        end
        // Bisect the window; the ends count as before and after the edge
        DU_XS: begin
          if (hi - lo > 7'd1) begin
            mid    <= 7'((8'(lo) + 8'(hi)) >> 1);
            m_code <= 7'((8'(lo) + 8'(hi)) >> 1);
            pret <= DU_XR; st <= PT_CALL;
          end else begin
            xsat[xi] <= (lo == w_lo) || (hi == w_hi);
            dv_r     <= {2'd0, n_tot} - {1'b0, n_lo, 1'b0};
            dv_q     <= 3'd0;
            dv_k     <= 2'd3;
            st       <= DU_XD;
          end
        end
        DU_XR: begin
          if (after_x) begin
            hi   <= mid;
            n_hi <= n_x;
          end else begin
            lo   <= mid;
            n_lo <= n_x;
          end
          st <= DU_XS;
        end
        // Place the crossing between lo and hi, where half the samples are
        // past it: 16 (n_tot - 2 n_lo) / (2 (n_hi - n_lo)), a bit a cycle
        DU_XD: begin
          logic [8:0] r2, b;
          r2 = {dv_r, 1'b0};
          b  = {2'd0, n_hi - n_lo, 1'b0};
          if (r2 >= b) begin
            dv_r <= 8'(r2 - b);
            dv_q <= {dv_q[1:0], 1'b1};
          end else begin
            dv_r <= r2[7:0];
            dv_q <= {dv_q[1:0], 1'b0};
          end
          dv_k <= dv_k - 2'd1;
          if (dv_k == 2'd0) begin
            xc[xi] <= {lo, 4'd0} + {7'd0, (r2 >= b) ? {dv_q[2:0], 1'b1} : {dv_q[2:0], 1'b0}};
            if (du_slw) begin
              xi <= xi + 2'd1;
              st <= state_t'((xi == 2'd3) ? DU_S6 : DU_XV);
            end else if (phase == 2'd0) begin
              xi <= xi + 2'd1;
              st <= state_t'(xi[0] ? DU_DB : DU_XV);
            end else st <= DU_W0;
          end
        end
        // Duty at slew 8: the byte's fall less its rise, to start the slew from
        DU_DB: begin
          for (int i = 0; i < 8; i++) begin
            logic signed [11:0] y;
            y = $signed({1'b0, xc[1]}) - $signed({1'b0, xc[0]});
            if (!sub) ya[i] <= 33'(y);
            else      yb[i] <= 33'(y);
            if (xsat[0] || xsat[1]) sat_l[i] <= 1'b1;
          end
          st <= DU_NEXT;
        end
        // Duty at the trained slew: sweep 12 codes about the byte's crossing,
        // one capture a code, to time each bit's edge
        DU_W0: begin
          logic [6:0] c;
          c = xc[xi][10:4];
          c = (c < 7'd5) ? 7'd0 : (c > 7'd121) ? 7'd116 : c - 7'd5;
          sw_c0  <= c;
          sw_k   <= 4'd0;
          m_code <= c;
          for (int i = 0; i < 8; i++) acc[i] <= 7'd0;
          pret <= DU_W1; st <= PT_CALL;
        end
        // Count each bit's samples still before its edge
        // A bit already past at the first code, or not yet at the last, has
        // its edge outside the sweep: its reading is void.
        DU_W1: begin
          for (int i = 0; i < 8; i++) begin
            logic [3:0] c, w, px;
            logic [2:0] ps;
            ps = xi[0] ? fpos[i] : rpos[i];
            c  = cnt_of(e_cnt, i, int'(ps));
            w  = {m_nwords[2:0], 1'b0};
            px = xi[0] ? w - c : c;
            acc[i] <= acc[i] + {3'd0, w - px};
            if (lane_ok[i] && ((sw_k == 4'd0 && {px, 1'b0} > {1'b0, w}) ||
                               (sw_k == 4'd11 && {px, 1'b0} < {1'b0, w})))
              sat_l[i] <= 1'b1;
          end
          if (sw_k == 4'd11) st <= DU_W2;
          else begin
            sw_k   <= sw_k + 4'd1;
            m_code <= sw_c0 + 7'(sw_k) + 7'd1;
            pret <= DU_W1; st <= PT_CALL;
          end
        end
        // Place each bit's crossing: 16 sw_c0 + 16 acc / w, w = 4 samples a code
        // The fall's crossing less the rise's grows with the high time.
        DU_W2: begin
          for (int i = 0; i < 8; i++) begin
            logic [10:0]        x;
            logic signed [11:0] y;
            x = {sw_c0, 4'd0} + {2'd0, acc[i], 2'd0};
            y = $signed({1'b0, x}) - $signed({1'b0, xr_b[i]});
            if (!xi[0])    xr_b[i] <= x;
            else if (!sub) ya[i] <= 33'(y);
            else           yb[i] <= 33'(y);
          end
          xi <= xi + 2'd1;
          st <= state_t'(xi[0] ? DU_NEXT : DU_XV);
        end
        // Both edges' 20 to 80% times against the aim: t2 SCALE - (tr + tf) 312.5 ps 256,
        // the times in sixteenths of a code
        // The sum of the two times sets the code: it centres the pair on
        // 4.39 V/ns on a log scale within 1% where the edges differ by 30%.
        // An edge with a crossing at an end of its window, or out of order,
        // counts the other edge twice; a byte with neither fails.
        // The byte takes one slew code, fitted on the sum of its bits: the
        // drivers are copies.
        DU_S6: begin
          logic signed [12:0] dr, df, tsum;
          logic               rok, fok;
          logic signed [32:0] ys;
          dr  = $signed({2'd0, xc[2]}) - $signed({2'd0, xc[0]});
          df  = $signed({2'd0, xc[1]}) - $signed({2'd0, xc[3]});
          rok = !xsat[0] && !xsat[2] && dr > 13'sd0;
          fok = !xsat[1] && !xsat[3] && df > 13'sd0;
          tsum = (rok && fok) ? dr + df : rok ? dr + dr : df + df;
          ys = 33'sd0;
          for (int i = 0; i < 8; i++) begin
            if (lane_ok[i] && (rok || fok))
              ys = ys + $signed({24'd0, t2[i]}) * $signed({17'd0, scale_r})
                 - $signed(33'(HALF_UI_X256 / 16)) * 33'(tsum);
            if (!rok && !fok) sat_l[i] <= 1'b1;
            if (phase == 2'd2) rf_ok[i] <= rok && fok;
          end
          // Give every bit the byte's sum
          for (int i = 0; i < 8; i++) begin
            if (phase == 2'd2) yc[i] <= ys;
            else if (!sub)     ya[i] <= ys;
            else               yb[i] <= ys;
          end
          st <= DU_NEXT;
        end
        // Second code of the pair, or the line to fit
        // The slew's rate is concave in its code, so the line through 4 and
        // 12 misses a target near either end; the refit takes the first fit
        // and the trial code on the target's other side (or the nearer one).
        DU_NEXT: begin
          if (!sub && phase != 2'd2) begin
            sub <= 1'b1;
            st  <= DU_ITER;
          end else begin
            for (int i = 0; i < 8; i++) begin
              logic [3:0]         xp;
              logic signed [32:0] yp;
              // Take the trial code on the target's side of the refit point
              if (yc[i] > 0) xp = (slew_r[i] > 4'd12) ? 4'd12 : 4'd4;
              else           xp = (slew_r[i] < 4'd4) ? 4'd4 : 4'd12;
              yp = (xp == 4'd4) ? ya[i] : yb[i];
              if (phase != 2'd2) begin
                lx[i]    <= 4'd4;
                ldx[i]   <= 4'd8;
                slope[i] <= yb[i] - ya[i];
              end else if (slew_r[i] < xp) begin
                lx[i]    <= slew_r[i];
                ldx[i]   <= xp - slew_r[i];
                ya[i]    <= yc[i];
                slope[i] <= yp - yc[i];
              end else begin
                lx[i]    <= xp;
                ldx[i]   <= slew_r[i] - xp;
                ya[i]    <= yp;
                slope[i] <= yc[i] - yp;
              end
              best[i] <= {1'b0, {39{1'b1}}};
            end
            fd <= 4'd0;
            st <= DU_SCAN;
          end
        end
        // Scan the codes for the zero of the line through the pair
        DU_SCAN: begin
          for (int i = 0; i < 8; i++) begin
            logic signed [39:0] e;
            e = 40'(ya[i]) * $signed({36'd0, ldx[i]}) + 40'(slope[i]) * ($signed({36'd0, fd}) - $signed({36'd0, lx[i]}));
            if (e < 0) e = -e;
            if (e < best[i]) begin
              best[i] <= e;
              fit[i]  <= fd;
            end
          end
          fd <= fd + 4'd1;
          if (fd == 4'd15) st <= DU_FIT;
        end
        // Take the fit where the line rises with the code
        // The refit keeps the first fit when its line is flat, or when an
        // edge of its point lay outside 20 to 80%: the duty fitted at slew 8
        // may leave an edge far from the crossing at a slow code
        DU_FIT: begin
          for (int i = 0; i < 8; i++) begin
            if (phase == 2'd2) begin
              if (lane_ok[i] && ldx[i] != 4'd0 && slope[i] > 0 && rf_ok[i]) slew_r[i] <= fit[i];
              else if (lane_ok[i]) slew_r[i] <= f1[i];
            end else if (lane_ok[i] && slope[i] > 0 && !sat_l[i]) begin
              if (phase == 2'd1) slew_r[i] <= fit[i];
              else               duty_r[i] <= fit[i];
            end else if (lane_ok[i]) begin
              lane_ok[i] <= 1'b0;
            end
          end
          sub   <= 1'b0;
          sat_l <= 8'd0;
          phase <= phase + 2'd1;
          st    <= state_t'((phase == 2'd3) ? DU_END : DU_ITER);
        end
        DU_END: begin
          for (int i = 0; i < 8; i++) begin
            if (!lane_ok[i]) begin
              slew_r[i] <= RST_SLEW;
              duty_r[i] <= RST_DUTY;
            end
            vre_r[i] <= RST_VREF;
            vro_r[i] <= RST_VREF;
          end
          if (lane_ok != 8'hFF) tmo <= tmo | tmo_bit(4'd6);
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_NEXT;
        end

        // ------------------------------------------------------------ 7 read
        // Coarse grid of the delay code, PRBS7 from the DRAM
        RD_INIT: begin
          mode <= M_READ;
          for (int i = 0; i < 8; i++) begin
            vre_r[i] <= RST_VREF;
            vro_r[i] <= RST_VREF;
          end
          ci    <= 5'd0;
          cpass <= 17'd0;
          rpass <= 2'd0;
          rk    <= 2'd0;
          st    <= RD_CPT;
        end
        RD_CPT: begin
          m_restart <= 1'b1; m_code <= (ci == 5'd16) ? 7'd127 : {ci[3:0], 3'b000}; m_settle <= CODE_SETTLE;
          m_skip <= SKIP_W; m_nwords <= RD_WC; m_prbs <= 1'b1; m_dram <= 1'b1; m_fix <= 1'b0;
          pret <= RD_CR; st <= PT_CALL;
        end
        // Keep each point's result and bit 0's lock, which tells its eye
        RD_CR: begin
          cpass[ci] <= ~|(e_err_e | e_err_o);
          lk[ci]    <= e_lock[6:0];
          if (ci == 5'd16) begin
            ci    <= 5'd0;
            rin   <= 1'b0;
            rbot  <= 1'b1;
            rg_ok <= 1'b0;
            rblen <= -10'sd1;
            rb0   <= 10'sd0;
            ra1   <= 10'sd127;
            st    <= RD_REG;
          end else begin
            ci <= ci + 5'd1;
            st <= RD_CPT;
          end
        end
        // Scan the grid for the longest passing run, one point a cycle
        // Two passing neighbours locked on different words sit in two eyes:
        // a crossing narrower than the grid lies between them and cuts the run.
        RD_REG: begin
          logic signed [9:0] a, c;
          logic              pass, last, cut_here, cut_next;
          logic [4:0]        cp, cn;
          cp       = (ci == 5'd0) ? 5'd0 : ci - 5'd1;
          cn       = (ci == 5'd16) ? 5'd16 : ci + 5'd1;
          c        = coarse(ci);
          pass     = cpass[ci];
          cut_here = (ci != 5'd0) && pass && cpass[cp] && (lk[ci] != lk[cp]);
          cut_next = (ci != 5'd16) && pass && cpass[cn] && (lk[cn] != lk[ci]);
          last     = (ci == 5'd16) || !cpass[cn] || cut_next;
          a        = (pass && (!rin || cut_here)) ? c : run_a;
          if (pass && (!rin || cut_here)) begin
            rin   <= 1'b1;
            run_a <= c;
          end
          if (pass && last) begin
            rin <= 1'b0;
            if (c - a > rblen) begin
              rblen <= c - a;
              rg_lo <= a;
              rg_hi <= c;
              rg_ok <= 1'b1;
            end
            if (ci == 5'd16) ra1 <= a;
          end
          // The run from code 0 ends here
          if (rbot && pass && !cut_here) rb0 <= c;
          if (!pass || cut_here) rbot <= 1'b0;
          ci <= ci + 5'd1;
          if (ci == 5'd16) st <= RD_JOIN;
        end
        // Join the runs at both ends when they are one eye, one UI apart:
        // the lock one UI later is the lock one bit later.
        RD_JOIN: begin
          if (!rg_ok) st <= S_FAIL;
          else begin
            rlo <= rg_lo;
            rhi <= rg_hi;
            if (cpass[0] && cpass[16] && rb0 < ra1 && prbs_fwd(lk[0]) == lk[16]
                && ds_ok && two_s <= 10'sd135 && rb0 + two_s - ra1 > rblen) begin
              rlo <= ra1;
              rhi <= rb0 + two_s;
            end
            st <= RD_V0;
          end
        end
        // Centre the delay code, then each phase's Vref (not after the
        // narrow edges: they were judged at the Vref of this centre's start)
        // The first centre locks on the burst to learn each bit's eye; every
        // later point checks against that eye, moved by a bit when its code
        // lies one UI away.
        RD_V0: begin
          logic signed [9:0] c, v;
          v = (rlo + rhi) >>> 1;
          c = real_code(v, two_s);
          rcode <= clamp7(11'(c));
          rk    <= ds_ok ? frame_of(v) : 2'd0;
          m_restart <= 1'b1; m_code <= clamp7(11'(c)); m_settle <= CODE_SETTLE;
          m_skip <= SKIP_W; m_nwords <= RD_WV; m_prbs <= 1'b1; m_dram <= 1'b1; m_fix <= (rpass != 2'd0);
          if (rpass == 2'd2) st <= RD_SLIP0;
          else begin
            pret <= RD_VSI; st <= PT_CALL;
          end
        end
        RD_VSI: begin
          for (int i = 0; i < 8; i++) begin
            if (rpass == 2'd0) eye_l[i] <= (rk == 2'd1) ? prbs_fwd(e_lock[7*i +: 7]) : e_lock[7*i +: 7];
            ue_lo[i] <= 8'sd39; ue_hi[i] <= 8'sd64;
            uo_lo[i] <= 8'sd39; uo_hi[i] <= 8'sd64;
            de_lo[i] <= -8'sd1; de_hi[i] <= 8'sd39;
            do_lo[i] <= -8'sd1; do_hi[i] <= 8'sd39;
          end
          // Re-frame every Vref point against the eye's lock: a point that
          // ran on in the burst would lock on a word the old Vref sampled
          m_fix <= 1'b1;
          viter <= 3'd0;
          st    <= state_t'((rpass == 2'd0 && |(e_err_e | e_err_o)) ? S_FAIL : RD_VUP);
        end
        // Search the upper Vref edges, then the lower ones: small steps
        // settle fast
        RD_VUP: begin
          for (int i = 0; i < 8; i++) begin
            logic signed [7:0] me, mo;
            me = (ue_lo[i] + ue_hi[i]) >>> 1;
            mo = (uo_lo[i] + uo_hi[i]) >>> 1;
            vre_r[i] <= code6(me);
            vro_r[i] <= code6(mo);
          end
          m_restart <= 1'b1; m_settle <= CODE_SETTLE;
          pret <= RD_VUPR; st <= PT_CALL;
        end
        RD_VUPR: begin
          for (int i = 0; i < 8; i++) begin
            if (!e_err_e[i]) ue_lo[i] <= $signed({2'b00, vre_r[i]}); else ue_hi[i] <= $signed({2'b00, vre_r[i]});
            if (!e_err_o[i]) uo_lo[i] <= $signed({2'b00, vro_r[i]}); else uo_hi[i] <= $signed({2'b00, vro_r[i]});
          end
          viter <= viter + 3'd1;
          if (viter == 3'd4) begin
            viter <= 3'd0;
            st    <= RD_VDN;
          end else st <= RD_VUP;
        end
        RD_VDN: begin
          for (int i = 0; i < 8; i++) begin
            logic signed [7:0] me, mo;
            me = (de_lo[i] + de_hi[i] + 8'sd1) >>> 1;
            mo = (do_lo[i] + do_hi[i] + 8'sd1) >>> 1;
            vre_r[i] <= code6(me);
            vro_r[i] <= code6(mo);
          end
          pret <= RD_VDNR; st <= PT_CALL;
        end
        RD_VDNR: begin
          for (int i = 0; i < 8; i++) begin
            if (!e_err_e[i]) de_hi[i] <= $signed({2'b00, vre_r[i]}); else de_lo[i] <= $signed({2'b00, vre_r[i]});
            if (!e_err_o[i]) do_hi[i] <= $signed({2'b00, vro_r[i]}); else do_lo[i] <= $signed({2'b00, vro_r[i]});
          end
          viter <= viter + 3'd1;
          st    <= state_t'((viter == 3'd5) ? RD_VEND : RD_VDN);
        end
        // Search each fine edge from two grid steps outside the coarse edge
        // to one inside it (or the middle): a coarse point may pass on a few
        // words and fail on more, and its failing neighbour may pass
        RD_VEND: begin
          logic signed [9:0] v;
          v = (rlo + rhi) >>> 1;
          for (int i = 0; i < 8; i++) begin
            logic signed [7:0] ce, co;
            ce = (de_hi[i] + ue_lo[i]) >>> 1;
            co = (do_hi[i] + uo_lo[i]) >>> 1;
            vre_r[i] <= code6(ce);
            vro_r[i] <= code6(co);
          end
          if (rpass == 2'd0) begin
            fl_lo <= rlo - 10'sd16;
            fl_hi <= (rlo + 10'sd8 < v) ? rlo + 10'sd8 : v;
            fr_lo <= (rhi - 10'sd8 > v) ? rhi - 10'sd8 : v;
            fr_hi <= rhi + 10'sd16;
          end else begin
            // Narrow edges at the new Vref, 4 codes about the wide ones
            fl_lo <= rlo - 10'sd4;
            fl_hi <= (rlo + 10'sd4 < v) ? rlo + 10'sd4 : v;
            fr_lo <= (rhi - 10'sd4 > v) ? rhi - 10'sd4 : v;
            fr_hi <= rhi + 10'sd4;
          end
          st <= RD_FL;
        end
        // Fine edges of the passing region (codes one UI away allowed)
        RD_FL: begin
          if (fl_hi - fl_lo > 10'sd1) begin
            logic signed [9:0] m, r;
            m = (fl_lo + fl_hi) >>> 1;
            r = ds_ok ? real_code(m, two_s) : m;
            fmid <= m;
            if (!in_range(r)) fl_lo <= m;
            else begin
              rk <= ds_ok ? frame_of(m) : 2'd0;
              m_restart <= 1'b1; m_code <= r[6:0]; m_settle <= CODE_SETTLE;
              m_nwords <= (rpass == 2'd0) ? RD_WF : RD_WN;
              m_fix <= 1'b1;
              pret <= RD_FLR; st <= PT_CALL;
            end
          end else st <= RD_FR;
        end
        RD_FLR: begin
          if (~|(e_err_e | e_err_o)) fl_hi <= fmid; else fl_lo <= fmid;
          st <= RD_FL;
        end
        RD_FR: begin
          if (fr_hi - fr_lo > 10'sd1) begin
            logic signed [9:0] m, r;
            m = (fr_lo + fr_hi) >>> 1;
            r = ds_ok ? real_code(m, two_s) : m;
            fmid <= m;
            if (!in_range(r)) fr_hi <= m;
            else begin
              rk <= ds_ok ? frame_of(m) : 2'd0;
              m_restart <= 1'b1; m_code <= r[6:0]; m_settle <= CODE_SETTLE;
              m_nwords <= (rpass == 2'd0) ? RD_WF : RD_WN;
              m_fix <= 1'b1;
              pret <= RD_FRR; st <= PT_CALL;
            end
          end else begin
            rlo   <= fl_hi;
            rhi   <= fr_lo;
            rpass <= rpass + 2'd1;
            st    <= RD_V0;
          end
        end
        RD_FRR: begin
          if (~|(e_err_e | e_err_o)) fr_lo <= fmid; else fr_hi <= fmid;
          st <= RD_FR;
        end
        // Capture the burst's first words for the bit slip
        RD_SLIP0: begin
          for (int i = 0; i < 8; i++) cap[i] <= 48'd0;
          si    <= 4'd0;
          found <= 8'd0;
          m_restart <= 1'b1; m_code <= rcode; m_settle <= 8'd0; m_skip <= 3'd0;
          m_nwords <= 7'd3; m_prbs <= 1'b0; m_dram <= 1'b1; m_fix <= 1'b0;
          pret <= RD_SLIPS; st <= PT_CALL;
        end
        // Find the slip that starts a word on the burst's word boundary
        RD_SLIPS: begin
          for (int i = 0; i < 8; i++) begin
            if (!found[i] && burst_at(cap[i], si)) begin
              slip_r[i] <= si;
              found[i]  <= 1'b1;
            end
          end
          si <= si + 4'd1;
          if (si == 4'd15) st <= RD_END;
        end
        RD_END: begin
          for (int i = 0; i < 8; i++) if (!found[i]) slip_r[i] <= 4'd0;
          if (found != 8'hFF) tmo <= tmo | tmo_bit(4'd7);
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_NEXT;
        end

        // ------------------------------------------------------------ step order
        S_NEXT: begin
          step_t <= 13'd0;
          case (step)
            4'd1: begin step <= 4'd3; st <= PD_INIT; end
            4'd3: begin step <= 4'd4; st <= DS_INIT; end
            4'd4: begin step <= 4'd5; st <= state_t'(ds_ok ? LV_INIT : S_FAIL); end
            4'd5: begin step <= 4'd6; st <= DU_INIT; end
            4'd6: begin step <= 4'd7; st <= RD_INIT; end
            default: st <= S_DONE;
          endcase
        end
        // Report the time-out; the step's codes go back to reset
        S_FAIL: if (e_idle) begin
          tmo <= tmo | tmo_bit(step);
          case (step)
            4'd1: odt_r <= RST_ODT;
            4'd3: for (int i = 0; i < 8; i++) pd_r[i] <= RST_PD;
            4'd4: begin
              scale_r <= 16'd0;
              ds_ok   <= 1'b0;
            end
            4'd5: for (int i = 0; i < 8; i++) begin
              k20[i]   <= LV_DEF[18:13];
              k50[i]   <= 6'd40;
              k80[i]   <= LV_DEF[5:0];
              t2[i]    <= T2_DEF;
            end
            4'd6: for (int i = 0; i < 8; i++) begin
              slew_r[i] <= RST_SLEW;
              duty_r[i] <= RST_DUTY;
            end
            4'd7: begin
              dqs_r <= RST_DQS;
              for (int i = 0; i < 8; i++) slip_r[i] <= 4'd0;
            end
            default: ;
          endcase
          if (step != 4'd1 && step != 4'd4) for (int i = 0; i < 8; i++) begin
            vre_r[i] <= RST_VREF;
            vro_r[i] <= RST_VREF;
          end
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_NEXT;
        end
        S_DONE: begin
          busy   <= 1'b0;
          done_r <= 1'b1;
          step   <= 4'd0;
          m_stop <= 1'b1;
          mode   <= M_IDLE;
          st     <= S_IDLE;
        end
        default: st <= S_IDLE;
      endcase

      // Time out a step at its budget
      if (busy && step_t >= budget && st != S_FAIL && st != S_NEXT && st != S_DONE)
        st <= S_FAIL;
    end
  end

  // ---------------------------------------------------------------- outputs
  logic ours;
  assign ours = (mode == M_LOOP) || (mode == M_WRITE) || (mode == M_LEVEL) || (mode == M_TW);

  always @(*) begin
    oe         = ours;
    // Hold the idle pads at VDDQ during the ZQ trials, as the lane does
    odt_en     = (mode == M_ZQ) || (mode == M_LOOP) || (mode == M_READ) || (mode == M_TR);
    odt2_en    = (mode == M_LEVEL);
    dqs_oe     = ours;
    dqs_odt_en = (mode == M_ZQ) || (mode == M_READ) || (mode == M_TR);
    zq_on_b    = (mode != M_ZQ);
    dqs_ph     = (ours && strobe_on) ? launch : 2'b11;
    dqs_code   = dqs_r;
    odt_code   = odt_r;
    case (mode)
      M_WRITE, M_LEVEL, M_TW: dram_cmd = 2'd1;
      M_READ, M_TR:           dram_cmd = strobe_on ? 2'd2 : 2'd1;
      default:                dram_cmd = 2'd0;
    endcase
    for (int i = 0; i < 8; i++) begin
      case (mode)
        M_WRITE: tx_d[16*i +: 16] = 16'h0F0F;
        M_TW:    tx_d[16*i +: 16] = gen_w;
        default: tx_d[16*i +: 16] = 16'h0000;
      endcase
      pd_code[6*i +: 6] = pd_r[i];
      slew[4*i +: 4]    = slew_r[i];
      duty[4*i +: 4]    = duty_r[i];
      vref_e[6*i +: 6]  = vre_r[i];
      vref_o[6*i +: 6]  = vro_r[i];
    end
  end

  // Read a register
  always @(*) begin
    reg_rdata = 16'd0;
    case (ra[7:3])
      5'h00: begin
        case (ra[2:0])
          3'd0: reg_rdata = {12'd0, traf, 2'b00};
          3'd1: reg_rdata = {step, 3'd0, reg_err, tmo, done_r, busy};
          3'd2: reg_rdata = {10'd0, odt_r};
          3'd3: reg_rdata = {9'd0, dqs_r};
          3'd4: reg_rdata = scale_r;
          3'd5: reg_rdata = cycles_r[15:0];
          3'd6: reg_rdata = cycles_r[31:16];
          default: reg_rdata = 16'd0;
        endcase
      end
      5'h02: reg_rdata = {10'd0, pd_r[ra[2:0]]};
      5'h03: reg_rdata = {12'd0, slew_r[ra[2:0]]};
      5'h04: reg_rdata = {12'd0, duty_r[ra[2:0]]};
      5'h05: reg_rdata = {10'd0, vre_r[ra[2:0]]};
      5'h06: reg_rdata = {10'd0, vro_r[ra[2:0]]};
      5'h07: reg_rdata = {12'd0, slip_r[ra[2:0]]};
      5'h08: reg_rdata = errors_r[ra[2:0]];
      5'h09: reg_rdata = checked_r[ra[2:0]];
      default: reg_rdata = 16'd0;
    endcase
  end

endmodule
