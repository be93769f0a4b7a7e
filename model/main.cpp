// Link model around the logic
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>
#include <type_traits>
#include <vector>

#include "Vcondax_ctrl.h"
#include "eye.hpp"
#include "link.hpp"
#include "tables.hpp"
#include "verilated.h"

using namespace condax;

namespace {

// Register map of the logic
enum : int { CTRL = 0x00, STATUS = 0x01, ODT_CODE = 0x02, DQS_CODE = 0x03, SCALE = 0x04, CYC_LO = 0x05, CYC_HI = 0x06,
             PD_CODE = 0x10, SLEW = 0x18, DUTY = 0x20, VREF_E = 0x28, VREF_O = 0x30, SLIP = 0x38, ERRORS = 0x40, CHECKED = 0x48 };
constexpr int kBusy = 1, kDone = 2, kTimeouts = 0xfc, kRegErr = 0x100;
constexpr int64_t kTrainLimit = 50000;   // 500 us, five times the training budget

// Bits of a wide port
template <typename P>
uint64_t field(const P& p, int lsb, int width) {
    uint64_t v = 0;
    for (int b = 0; b < width; ++b) {
        int k = lsb + b;
        uint64_t bit;
        if constexpr (std::is_integral<P>::value) bit = (uint64_t(p) >> k) & 1;
        else bit = (p[k / 32] >> (k % 32)) & 1;
        v |= bit << b;
    }
    return v;
}

// The logic in its link, one clk cycle a step
struct Bench {
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vcondax_ctrl> dut;
    Link link;
    int64_t n = 0;
    Outputs o;
    bool zq_dec = false;
    FILE* trace = nullptr;   // one line a cycle when CONDAX_TRACE names a file

    Bench(const Tables& t, const Knobs& k, uint64_t seed)
        : ctx(new VerilatedContext), dut(new Vcondax_ctrl(ctx.get())), link(t, k, seed) {
        dut->clk = 0;
        dut->rst_n = 0;
        dut->reg_we = 0;
        dut->reg_addr = 0;
        dut->reg_wdata = 0;
        dut->zq_hi = 0;
        dut->rclk = 0;
        dut->rq = 0;
        dut->eval();
        if (const char* f = std::getenv("CONDAX_TRACE")) trace = std::fopen(f, "w");
        for (int i = 0; i < 4; ++i) step();
        dut->rst_n = 1;
        dut->eval();
        for (int i = 0; i < 4; ++i) step();
    }
    ~Bench() {
        dut->final();
        if (trace) std::fclose(trace);
    }

    void read_outputs() {
        for (int i = 0; i < kBits; ++i) {
            o.tx_d[i] = (uint16_t)field(dut->tx_d, 16 * i, 16);
            o.pd_code[i] = (int)field(dut->pd_code, 6 * i, 6);
            o.slew[i] = (int)field(dut->slew, 4 * i, 4);
            o.duty[i] = (int)field(dut->duty, 4 * i, 4);
            o.vref_e[i] = (int)field(dut->vref_e, 6 * i, 6);
            o.vref_o[i] = (int)field(dut->vref_o, 6 * i, 6);
        }
        o.oe = dut->oe;
        o.odt_en = dut->odt_en;
        o.odt2_en = dut->odt2_en;
        o.odt_code = dut->odt_code;
        o.zq_on_b = dut->zq_on_b;
        o.dqs_ph = dut->dqs_ph;
        o.dqs_oe = dut->dqs_oe;
        o.dqs_odt_en = dut->dqs_odt_en;
        o.dqs_en = dut->dqs_en;
        o.dqs_code = dut->dqs_code;
        o.rd_rst_b = dut->rd_rst_b;
        o.dram_cmd = dut->dram_cmd;
    }

    void deliver(double until) {
        for (const Event& e : link.take(until)) {
            if (trace && e.rclk && !dut->rclk) std::fprintf(trace, " w%02x", e.rq[0]);
            dut->rclk = e.rclk;
            uint64_t q = 0;
            for (int i = 0; i < kBits; ++i) q |= uint64_t(e.rq[i]) << (8 * i);
            dut->rq = q;
            dut->eval();
        }
    }

    // Run one clk cycle
    void step() {
        const double T0 = n * kCycle;
        // Decide ZQ on the pad of the cycle ending
        bool dec = link.zq_decision(o);
        dut->clk = 1;
        dut->eval();
        dut->zq_hi = zq_dec;
        zq_dec = dec;
        dut->eval();
        read_outputs();
        if (trace)
            std::fprintf(trace, "\n%lld st%x oe%d odt%d%d cmd%d dqs%d ph%d en%d rst%d code%d ve%d vo%d tx%04x zq%d",
                         (long long)n, dut->reg_rdata, o.oe, o.odt_en, o.odt2_en, o.dram_cmd, o.dqs_oe, o.dqs_ph,
                         o.dqs_en, o.rd_rst_b, o.dqs_code, o.vref_e[0], o.vref_o[0], o.tx_d[0], o.odt_code);
        int64_t runts = link.runt_edges, noise = link.noise_edges;
        link.cycle(n, o);
        if (trace && link.runt_edges != runts) std::fprintf(trace, " RUNT");
        if (trace && link.noise_edges != noise) std::fprintf(trace, " NOISE");
        deliver(T0 + 0.5 * kCycle);
        dut->clk = 0;
        dut->eval();
        deliver(T0 + kCycle);
        ++n;
    }

    void write(int addr, int data) {
        dut->reg_we = 1;
        dut->reg_addr = addr;
        dut->reg_wdata = data;
        step();
        dut->reg_we = 0;
        dut->eval();
    }
    int read(int addr) {
        dut->reg_addr = addr;
        dut->eval();
        return dut->reg_rdata;
    }
    // Run until training ends, or the limit
    int64_t train() {
        int64_t start = n;
        write(CTRL, 1);
        while (n - start < kTrainLimit) {
            step();
            int s = read(STATUS);
            if (!(s & kBusy) && (s & (kDone | kTimeouts))) return n - start;
        }
        return -1;
    }
};

// Checks of one case, each printed as it is judged
struct Checks {
    std::string name;
    int failed = 0;
    void check(const std::string& what, bool ok, const std::string& detail) {
        std::printf("# %s: %s %s (%s)\n", name.c_str(), ok ? "ok  " : "FAIL", what.c_str(), detail.c_str());
        std::fflush(stdout);
        if (!ok) ++failed;
    }
};

template <typename... A>
std::string fmt(const char* f, A... a) {
    char s[300];
    std::snprintf(s, sizeof s, f, a...);
    return s;
}

void figure(const std::string& k, double v) { std::printf("%s = %.6g\n", k.c_str(), v); }

// Trained codes and the window
struct Trained {
    int odt = 0, dqs = 0, scale = 0;
    std::array<int, kBits> pd{}, slew{}, duty{}, ve{}, vo{}, slip{};
};

Trained read_codes(Bench& b) {
    Trained c;
    c.odt = b.read(ODT_CODE);
    c.dqs = b.read(DQS_CODE);
    c.scale = b.read(SCALE);
    for (int i = 0; i < kBits; ++i) {
        c.pd[i] = b.read(PD_CODE + i);
        c.slew[i] = b.read(SLEW + i);
        c.duty[i] = b.read(DUTY + i);
        c.ve[i] = b.read(VREF_E + i);
        c.vo[i] = b.read(VREF_O + i);
        c.slip[i] = b.read(SLIP + i);
    }
    return c;
}

Window window_of(const Tables& T, const Link& link, const Trained& c, bool print) {
    std::vector<Window> w;
    double instant = T.strobe_ps + T.delay.at(c.dqs) + link.knobs.insertion_ps;
    for (int i = 0; i < kBits; ++i)
        for (int odd = 0; odd < 2; ++odd) {
            int code = odd ? c.vo[i] : c.ve[i];
            double vth = T.dac.at(code) * T.vdd + link.offset_v(i, odd);
            double step = T.vdd * std::fabs(T.dac.at(std::min(code + 1, 63)) - T.dac.at(std::max(code - 1, 0))) / 2;
            w.push_back(slicer_window(T, vth, step, instant));
        }
    std::vector<double> ps;
    for (auto& x : w) ps.push_back(x.window_ps);
    size_t k = worst_index(ps);
    Window x = w[k];
    for (auto& y : w) x.centring_max = std::max(x.centring_max, y.centring);
    if (print) {
        figure("window_ui", x.window_ui);
        figure("window_ps", x.window_ps);
        figure("window_bit", (double)(k / 2));
        figure("window_odd", (double)(k % 2));
        figure("window_isi_width_ps", x.isi_width);
        figure("window_xtalk_ps", x.xtalk);
        figure("window_rj_ps", x.rj);
        figure("window_aperture_ps", x.aperture);
        figure("window_noise_dac_ps", x.noise_dac);
        figure("window_dqs_duty_ps", x.duty);
        figure("window_half_step_ps", x.half_step);
        figure("window_centring_ps", x.centring);
        figure("window_centring_max_ps", x.centring_max);
        // Eye of bit 0's even slicer at its Vref, as the transistor lane measures it
        PrbsEye pe = prbs_eye(T, T.dac.at(c.ve[0]) * T.vdd);
        figure("model_eye_ui", pe.width / T.ui_ps);
        figure("model_eye_mv", pe.height * 1e3);
    }
    return x;
}

// Read PRBS7 traffic for a number of cycles
void read_traffic(Bench& b, int cycles, int64_t& errors, int64_t& checked) {
    for (int i = 0; i < kBits; ++i) b.write(ERRORS + i, 0);
    b.write(CTRL, 2 << 2);
    for (int k = 0; k < cycles; ++k) b.step();
    b.write(CTRL, 0);
    for (int k = 0; k < 20; ++k) b.step();
    errors = 0;
    checked = 0;
    for (int i = 0; i < kBits; ++i) {
        errors += b.read(ERRORS + i);
        int c = b.read(CHECKED + i);
        checked = i == 0 ? c : std::min<int64_t>(checked, c);
    }
}

// Train and judge the trained link
int run_typical(const Tables& T, Knobs k, uint64_t seed, Checks& ck, bool print, int traffic) {
    Bench b(T, k, seed);
    int64_t cyc = b.train();
    int s = b.read(STATUS);
    ck.check("training ends", cyc >= 0, fmt("%lld cycles, STATUS 0x%04x", (long long)cyc, s));
    ck.check("no time-out", (s & kTimeouts) == 0 && (s & kDone), fmt("STATUS 0x%04x", s));
    // Print a hang as the limit, never as a short time
    double train_us = (cyc >= 0 ? cyc : kTrainLimit) * kCycle * 1e-6;
    if (cyc < 0) std::printf("# %s: training did not end within %.0f us; train_us is that limit\n", ck.name.c_str(), train_us);
    int reg_cyc = b.read(CYC_LO) | (b.read(CYC_HI) << 16);
    ck.check("training time within 100 us", cyc >= 0 && train_us <= 100, fmt("%.2f us", train_us));
    Trained c = read_codes(b);
    // Judge the codes on the tables
    double odt_ohm = T.odt_leg.at(c.odt) / 6;
    ck.check("ODT within 36 to 44 ohm", odt_ohm >= 36 && odt_ohm <= 44, fmt("%.2f ohm at code %d", odt_ohm, c.odt));
    double pd_lo = 1e9, pd_hi = 0, sl_lo = 1e9, sl_hi = 0, dcd = 0;
    for (int i = 0; i < kBits; ++i) {
        double r = T.pulldown.at(c.pd[i]);
        pd_lo = std::min(pd_lo, r);
        pd_hi = std::max(pd_hi, r);
        auto e = T.edge_at(c.slew[i], c.duty[i]);
        double swing = T.vdd - T.vdd * r / (r + T.dram_ohm);
        for (double t : {e[0], e[1]}) {
            double sr = 0.6 * swing / t * 1e3;
            sl_lo = std::min(sl_lo, sr);
            sl_hi = std::max(sl_hi, sr);
        }
        dcd = std::max(dcd, std::fabs(e[3] - e[2]));
    }
    ck.check("pull-down within 36 to 44 ohm", pd_lo >= 36 && pd_hi <= 44, fmt("%.2f to %.2f ohm", pd_lo, pd_hi));
    ck.check("slew within 3.5 to 5.5 V/ns", sl_lo >= 3.5 && sl_hi <= 5.5, fmt("%.2f to %.2f V/ns", sl_lo, sl_hi));
    ck.check("duty distortion at most 25 ps", dcd <= 25, fmt("%.1f ps", dcd));
    Window w = window_of(T, b.link, c, print);
    double allowed = 10 + 2 * w.half_step;
    ck.check("strobe centred on every slicer", w.centring_max <= allowed, fmt("%.1f ps against %.1f ps", w.centring_max, allowed));
    int64_t errors = 0, checked = 0;
    read_traffic(b, traffic, errors, checked);
    ck.check("read PRBS7 error-free", errors == 0 && checked > 0, fmt("%lld errors, %lld words checked (fewest of 8 bits)", (long long)errors, (long long)checked));
    // Write PRBS7 to the DRAM's sampler
    int64_t wb0 = b.link.write_bits, we0 = b.link.write_errors;
    b.write(CTRL, 1 << 2);
    for (int j = 0; j < traffic; ++j) b.step();
    b.write(CTRL, 0);
    for (int j = 0; j < 20; ++j) b.step();
    int64_t wbits = b.link.write_bits - wb0, werr = b.link.write_errors - we0;
    ck.check("write PRBS7 error-free at the DRAM", werr == 0 && wbits > 0,
             fmt("%lld errors in %lld bits, all 8 DQ", (long long)werr, (long long)wbits));
    if (print) {
        figure("write_errors", (double)werr);
        figure("write_bits", (double)wbits);
        figure("train_us", train_us);
        figure("train_cycles", (double)(cyc >= 0 ? cyc : kTrainLimit));
        figure("train_cycles_reg", (double)reg_cyc);
        figure("odt_code", c.odt);
        figure("dqs_code", c.dqs);
        figure("scale", c.scale / 256.0);
        // Bit 0's codes also plain: the transistor slice holds bit 0
        figure("pd_code", c.pd[0]);
        figure("slew", c.slew[0]);
        figure("duty", c.duty[0]);
        figure("vref_e", c.ve[0]);
        figure("vref_o", c.vo[0]);
        figure("slip", c.slip[0]);
        for (int i = 0; i < kBits; ++i) {
            std::string s = "_" + std::to_string(i);
            figure("pd_code" + s, c.pd[i]);
            figure("slew" + s, c.slew[i]);
            figure("duty" + s, c.duty[i]);
            figure("vref_e" + s, c.ve[i]);
            figure("vref_o" + s, c.vo[i]);
            figure("slip" + s, c.slip[i]);
        }
        figure("odt_ohm", odt_ohm);
        figure("pd_ohm_min", pd_lo);
        figure("pd_ohm_max", pd_hi);
        figure("slew_vns_min", sl_lo);
        figure("slew_vns_max", sl_hi);
        figure("dcd_ps", dcd);
        figure("read_errors", (double)errors);
        figure("read_words_checked", (double)checked);
        figure("runt_edges", (double)b.link.runt_edges);
        figure("noise_edges", (double)b.link.noise_edges);
    }
    return ck.failed;
}

// Open ZQ: a reported time-out, the ODT at its reset code
int run_open_zq(const Tables& T, Knobs k, uint64_t seed, Checks& ck) {
    k.open_zq = true;
    Bench b(T, k, seed);
    int reset_code = b.read(ODT_CODE);
    int64_t cyc = b.train();
    int s = b.read(STATUS), code = b.read(ODT_CODE);
    ck.check("training ends", cyc >= 0, fmt("%lld cycles", (long long)cyc));
    ck.check("ZQ time-out reported", (s & 4) != 0, fmt("STATUS 0x%04x", s));
    ck.check("ODT keeps its reset code", code == reset_code, fmt("code %d, reset code %d", code, reset_code));
    figure("open_zq_timeouts", (cyc >= 0 && (s & 4) && code == reset_code) ? 1 : 0);
    return ck.failed;
}

// A stuck comparator: a reported time-out, no hang
int run_stuck(const Tables& T, Knobs k, uint64_t seed, Checks& ck) {
    Bench b(T, k, seed);
    int64_t cyc = b.train();
    int s = b.read(STATUS);
    ck.check("training ends", cyc >= 0, fmt("%lld cycles", (long long)cyc));
    ck.check("time-out reported", (s & kTimeouts) != 0, fmt("STATUS 0x%04x", s));
    return ck.failed;
}

// Repeated reads with the DRAM's phase swept, alignment held
int run_strobe_phase(const Tables& T, Knobs k, uint64_t seed, Checks& ck) {
    Bench b(T, k, seed);
    int64_t cyc = b.train();
    int s = b.read(STATUS);
    ck.check("training ends without time-out", cyc >= 0 && (s & kTimeouts) == 0, fmt("STATUS 0x%04x", s));
    Trained c0 = read_codes(b);
    for (int j = 0; j < 8; ++j) {
        b.link.knobs.dram_phase_ps = j * 1370.0;
        int64_t errors = 0, checked = 0;
        read_traffic(b, 300, errors, checked);
        Trained c = read_codes(b);
        bool held = c.slip == c0.slip && c.dqs == c0.dqs;
        ck.check(fmt("burst %d at %.0f ps", j, j * 1370.0), errors == 0 && checked > 0 && held,
                 fmt("%lld errors, %lld words, alignment %s", (long long)errors, (long long)checked, held ? "held" : "changed"));
    }
    return ck.failed;
}

// A slipped divider shows as errors, and the next burst re-frames
int run_slip(const Tables& T, Knobs k, uint64_t seed, Checks& ck) {
    Bench b(T, k, seed);
    int64_t cyc = b.train();
    int s = b.read(STATUS);
    ck.check("training ends", cyc >= 0, fmt("STATUS 0x%04x", s));
    Trained c0 = read_codes(b);
    int64_t errors = 0, checked = 0;
    b.link.knobs.slip_at = b.n + 150;
    read_traffic(b, 300, errors, checked);
    ck.check("slip in a burst is seen", errors > 0, fmt("%lld errors, %lld words", (long long)errors, (long long)checked));
    b.link.knobs.slip_at = -1;
    read_traffic(b, 300, errors, checked);
    Trained c = read_codes(b);
    ck.check("next burst re-framed", errors == 0 && checked > 0 && c.slip == c0.slip,
             fmt("%lld errors, %lld words, alignment %s", (long long)errors, (long long)checked, c.slip == c0.slip ? "held" : "changed"));
    return ck.failed;
}

// Out-of-range and busy register writes
int run_regs(const Tables& T, Knobs k, uint64_t seed, Checks& ck) {
    Bench b(T, k, seed);
    struct W { int addr, value; };
    const W bad[] = {{ODT_CODE, 64}, {DQS_CODE, 128}, {PD_CODE + 3, 64}, {SLEW + 2, 16}, {DUTY + 5, 16},
                     {VREF_E + 1, 64}, {VREF_O + 7, 64}, {SLIP + 0, 16}};
    for (const W& w : bad) {
        b.write(STATUS, kRegErr);
        int before = b.read(w.addr);
        b.write(w.addr, w.value);
        int after = b.read(w.addr), s = b.read(STATUS);
        ck.check(fmt("write 0x%02x = %d refused", w.addr, w.value), after == before && (s & kRegErr),
                 fmt("value %d to %d, STATUS 0x%04x", before, after, s));
    }
    b.write(STATUS, kRegErr);
    ck.check("reg_err clears", (b.read(STATUS) & kRegErr) == 0, fmt("STATUS 0x%04x", b.read(STATUS)));
    b.write(ODT_CODE, 37);
    ck.check("in-range write taken", b.read(ODT_CODE) == 37, fmt("ODT_CODE %d", b.read(ODT_CODE)));
    // Write once the sequencer shows busy
    b.write(CTRL, 1);
    for (int j = 0; j < 20 && !(b.read(STATUS) & kBusy); ++j) b.step();
    int before = b.read(SLEW + 4);
    b.write(SLEW + 4, (before + 5) % 16);
    int s = b.read(STATUS), after = b.read(SLEW + 4);
    ck.check("write while busy refused", (s & kBusy) && (s & kRegErr) && after == before,
             fmt("SLEW[4] %d to %d, STATUS 0x%04x", before, after, s));
    return ck.failed;
}

}  // namespace

int main(int argc, char** argv) {
    std::string dir, cse = "typical", channel = "long";
    uint64_t seed = 1;
    int traffic = 2000;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto next = [&]() -> std::string {
            if (i + 1 >= argc) { std::fprintf(stderr, "%s needs a value\n", a.c_str()); std::exit(2); }
            return argv[++i];
        };
        if (a == "--tables") dir = next();
        else if (a == "--case") cse = next();
        else if (a == "--seed") seed = std::stoull(next());
        else if (a == "--traffic") traffic = std::stoi(next());
        else if (a == "--channel") channel = next();
        else { std::fprintf(stderr, "unknown argument %s\n", a.c_str()); return 2; }
    }
    if (dir.empty()) { std::fprintf(stderr, "usage: condax_model --tables DIR [--case NAME] [--seed N] [--channel long|short] [--traffic CYCLES]\n"); return 2; }
    try {
        Tables T = load_tables(dir, channel);
        std::printf("# condax_model: tables %s (corner %s), %s channel, case %s, seed %llu\n", dir.c_str(), T.name.c_str(),
                    channel.c_str(), cse.c_str(), (unsigned long long)seed);
        Checks ck{cse};
        Knobs k;
        if (cse == "typical") run_typical(T, k, seed, ck, true, traffic);
        else if (cse == "open_zq") run_open_zq(T, k, seed, ck);
        else if (cse == "zq_stuck_high") { k.zq_stuck = 1; run_stuck(T, k, seed, ck); }
        else if (cse == "zq_stuck_low") { k.zq_stuck = 0; run_stuck(T, k, seed, ck); }
        else if (cse == "slicer_stuck") { k.slicer_stuck = 0; run_stuck(T, k, seed, ck); }
        else if (cse.rfind("insertion_", 0) == 0) {
            // Shift the strobe insertion by eighths of a strobe cycle
            int j = std::stoi(cse.substr(10));
            if (j < 0 || j > 7) throw std::invalid_argument("insertion_N takes N from 0 to 7");
            k.insertion_ps = j * 2 * T.ui_ps / 8;
            figure("insertion_ps", k.insertion_ps);
            run_typical(T, k, seed, ck, false, 500);
        }
        else if (cse == "strobe_phase") run_strobe_phase(T, k, seed, ck);
        else if (cse == "regs") run_regs(T, k, seed, ck);
        else if (cse == "slip") run_slip(T, k, seed, ck);
        else throw std::invalid_argument("unknown case " + cse);
        figure("case_failures", ck.failed);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "condax_model: %s\n", e.what());
        return 1;
    }
    return 0;
}
