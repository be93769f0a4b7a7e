// Model unit tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "eye.hpp"
#include "link.hpp"
#include "tables.hpp"

using namespace condax;
namespace fs = std::filesystem;

static int passed = 0, failed = 0;
static std::string cases;

// Run one named test and report it
static void test(const std::string& name, const std::function<bool(std::string&)>& f) {
    std::string why;
    bool ok = false;
    try {
        ok = f(why);
    } catch (const std::exception& e) {
        why = std::string("exception: ") + e.what();
    }
    std::printf("%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), why.empty() ? "" : ": ", why.c_str());
    std::fflush(stdout);
    (ok ? passed : failed)++;
}

static bool near(double a, double b, double tol, std::string& why, const char* what) {
    if (std::fabs(a - b) <= tol) return true;
    char s[200];
    std::snprintf(s, sizeof s, "%s %.6g, expected %.6g +- %.3g", what, a, b, tol);
    why = s;
    return false;
}

// Triangle pulse of height a, base 2 UI
static Wave triangle(double a, double ui, double t0 = 0) {
    Wave w;
    w.dt = 1.0;
    for (double t = t0; t <= t0 + 2 * ui; t += 1.0) {
        w.t.push_back(t);
        w.u.push_back(a * (1 - std::fabs(t - t0 - ui) / ui));
    }
    w.v = w.u;
    return w;
}

// Copy the tt set with one file replaced
static std::string broken(const std::string& file, const std::string& bad) {
    fs::path d = fs::path("build/model/cases") / bad;
    fs::remove_all(d);
    fs::create_directories(d.parent_path());
    fs::copy(cases + "/model_tables/tt", d, fs::copy_options::recursive);
    if (bad.empty() || bad == "missing") fs::remove(d / file);
    else fs::copy_file(cases + "/model_bad/" + bad, d / file, fs::copy_options::overwrite_existing);
    return d.string();
}

static bool load_fails(const std::string& dir, const std::string& expect, std::string& why,
                       const std::string& channel = "long") {
    try {
        load_tables(dir, channel);
    } catch (const TableError& e) {
        std::string m = e.what();
        if (m.find(expect) != std::string::npos) return true;
        why = "wrong message: " + m;
        return false;
    }
    why = "loaded without an error";
    return false;
}

// Copy the tt set into a named folder
static fs::path tt_copy(const std::string& name) {
    fs::path d = fs::path("build/model/cases") / name;
    fs::remove_all(d);
    fs::create_directories(d.parent_path());
    fs::copy(cases + "/model_tables/tt", d, fs::copy_options::recursive);
    return d;
}

static void write_text(const fs::path& p, const std::string& text) {
    std::ofstream(p) << text;
}

// Edge figures of one slew code: rise and fall 20 to 80%, their delays at 50%
struct Ramp { double rise, fall, tpd_rise, tpd_fall; };

// Rows of linear-ramp pad waves, one string a row, 0 to end ps in 5 ps steps
static std::vector<std::string> ramp_rows(const std::function<Ramp(int)>& of, double end = 800) {
    std::vector<std::string> rows;
    auto ramp = [](double t, double t50, double t2080) { return std::clamp((t - t50) * 0.6 / t2080 + 0.5, 0.0, 1.0); };
    for (int s = 0; s < 16; ++s) {
        Ramp r = of(s);
        for (double t = 0; t <= end; t += 5) {
            char line[120];
            std::snprintf(line, sizeof line, "%d %g %.6f %.6f", s, t, ramp(t, r.tpd_rise, r.rise), 1 - ramp(t, r.tpd_fall, r.fall));
            rows.push_back(line);
        }
    }
    return rows;
}

static std::string joined(const std::vector<std::string>& rows) {
    std::string t = "# slew t_ps rise fall\n";
    for (auto& r : rows) t += r + "\n";
    return t;
}

// The tt set with both wave files from rows
static std::string with_waves(const std::string& name, const std::vector<std::string>& rows) {
    fs::path d = tt_copy(name);
    write_text(d / "pad_wave_long.txt", joined(rows));
    write_text(d / "pad_wave_short.txt", joined(rows));
    return d.string();
}

// Index of slew s's row at time t in ramp_rows
static size_t row_of(int s, double t, double end = 800) { return (size_t)(s * (end / 5 + 1) + t / 5); }

// Outputs of a write at pull-down 31 into the DRAM's Rtt
static Outputs writing(int slew, int duty, uint16_t word) {
    Outputs o;
    o.oe = true;
    o.dram_cmd = 1;
    o.pd_code.fill(31);
    o.slew.fill(slew);
    o.duty.fill(duty);
    o.tx_d.fill(word);
    return o;
}

int main(int argc, char** argv) {
    cases = argc > 1 ? argv[1] : "tests/cases";
    const double ui = 625;

    // Gaussian tail at 1e-12
    test("q_of_ber(1e-12) is 7.03", [](std::string& w) { return near(q_of_ber(1e-12), 7.034, 0.002, w, "Q"); });
    test("ber_of_q inverts q_of_ber", [](std::string& w) { return near(std::log10(ber_of_q(q_of_ber(1e-9))), -9, 1e-6, w, "log10 ber"); });
    test("q_of_ber refuses 0", [](std::string& w) {
        try { q_of_ber(0); } catch (const std::invalid_argument&) { return true; }
        w = "no error";
        return false;
    });

    // Worst picked in both orders
    test("worst of unequal values, both orders", [](std::string& w) {
        bool ok = worst_index({3, 1, 2}) == 1 && worst_index({1, 3, 2}) == 0 && worst_index({2, 3, 1}) == 2;
        if (!ok) w = "wrong index";
        return ok;
    });
    test("worst of nothing fails", [](std::string& w) {
        try { worst_index({}); } catch (const std::invalid_argument&) { return true; }
        w = "no error";
        return false;
    });

    // Eye of a pulse known by hand
    test("triangle eye at half height is 1 UI", [&](std::string& w) {
        Wave p = triangle(0.4, ui);
        EyeEdge e = pulse_eye(p, {}, 1.0, 1.2, ui);
        return near(e.width(), ui, 1.0, w, "width") && near(e.centre(), ui, 1.0, w, "centre") &&
               near(e.slope_left, 0.4 / ui, 1e-5, w, "slope");
    });
    test("triangle eye at quarter height is 0.5 UI", [&](std::string& w) {
        Wave p = triangle(0.4, ui);
        EyeEdge e = pulse_eye(p, {}, 1.0, 1.1, ui);
        return near(e.left, 0.75 * ui, 1.0, w, "left") && near(e.right, 1.25 * ui, 1.0, w, "right");
    });
    test("crosstalk of a known size closes the eye", [&](std::string& w) {
        // A 0.1 A aggressor triangle: each edge moves by 0.1 A / (A / UI) on both sides
        Wave p = triangle(0.4, ui), x = triangle(0.04, ui);
        EyeEdge e = pulse_eye(p, {&x}, 1.0, 1.2, ui);
        return near(e.width(), ui - 2 * 0.1 * ui, 2.0, w, "width");
    });
    test("closed eye has no width", [&](std::string& w) {
        Wave p = triangle(0.4, ui);
        EyeEdge e = pulse_eye(p, {}, 1.0, 1.5, ui);
        return near(e.width(), 0, 1e-9, w, "width");
    });

    // Tables that must load and must fail
    test("hand-written tt set loads", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        return near(T.odt_leg.at(31.5), 240, 1, w, "leg at 31.5") && near(T.ui_ps, 625, 0, w, "UI");
    });
    test("short channel loads without neighbours", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt", "short");
        double x = 0;
        for (double v : T.x1.u) x = std::max(x, std::fabs(v));
        return near(x, 0, 0, w, "crosstalk") && near(T.strobe_ps, 2690, 1e-9, w, "strobe flight");
    });
    test("unknown channel fails", [&](std::string& w) { return load_fails(cases + "/model_tables/tt", "channel must be", w, "nochannel"); });
    test("missing table fails", [&](std::string& w) { return load_fails(broken("dac.txt", "missing"), "dac.txt: missing", w); });
    test("table without its last code fails", [&](std::string& w) {
        return load_fails(broken("odt_leg.txt", "odt_leg_no_last.txt"), "must list codes 0 and 63", w);
    });
    test("garbled number fails", [&](std::string& w) {
        return load_fails(broken("pulldown.txt", "pulldown_garbled.txt"), "not a finite number", w);
    });
    test("missing scalar fails", [&](std::string& w) {
        return load_fails(broken("slicer.txt", "slicer_no_noise.txt"), "missing scalar 'noise_mv'", w);
    });
    test("edge grid with a hole fails", [&](std::string& w) {
        return load_fails(broken("edges_long.txt", "edges_hole.txt"), "grid hole?", w);
    });
    test("long channel without its edges fails, the short one loads", [&](std::string& w) {
        std::string d = broken("edges_long.txt", "missing");
        if (!load_fails(d, "edges_long.txt: missing", w)) return false;
        load_tables(d, "short");
        return true;
    });
    test("edge row with a garbled number fails", [&](std::string& w) {
        return load_fails(broken("edges_long.txt", "edges_garbled.txt"), "edges_long.txt:6: not a finite number: '10x67.31'", w);
    });
    test("each channel takes its own duty shifts", [&](std::string& w) {
        // Long: the rise 2 ps a code, the fall 4; short: the fall 6 ps a code
        fs::path d = tt_copy("edges_channels");
        std::string rows;
        for (int s = 0; s < 16; ++s) rows += std::to_string(s) + " 8 150 136 300 312\n";
        for (int du = 0; du < 16; ++du)
            if (du != 8) rows += "8 " + std::to_string(du) + " 150 136 " + std::to_string(300 + 2 * (du - 8)) + " " + std::to_string(312 + 4 * (du - 8)) + "\n";
        write_text(d / "edges_long.txt", rows);
        Tables L = load_tables(d.string(), "long"), S = load_tables(d.string(), "short");
        return near(L.duty_shift[5][12][0], 8, 1e-9, w, "long rise shift") && near(L.duty_shift[5][12][1], 16, 1e-9, w, "long fall shift") &&
               near(S.duty_shift[5][12][0], 0, 1e-9, w, "short rise shift") && near(S.duty_shift[5][12][1], 24, 1e-9, w, "short fall shift");
    });
    test("edge cross loads and adds about its centre", [&](std::string& w) {
        fs::path d = "build/model/cases/edges_cross";
        fs::remove_all(d);
        fs::create_directories(d.parent_path());
        fs::copy(cases + "/model_tables/tt", d, fs::copy_options::recursive);
        fs::copy_file(cases + "/model_edges/edges_cross.txt", d / "edges_long.txt", fs::copy_options::overwrite_existing);
        Tables T = load_tables(d.string());
        auto a = T.edges.at(0, 15), b = T.edges.at(15, 0);
        // Slew 0 keeps duty 15's fall change: 200 + (138 - 136)
        return near(a[1], 202, 1e-9, w, "fall at 0, 15") && near(a[3], 354, 1e-9, w, "tpd fall at 0, 15") &&
               near(b[1], 97, 1e-9, w, "fall at 15, 0") && near(b[3], 264, 1e-9, w, "tpd fall at 15, 0");
    });
    test("unsettled pulse fails", [&](std::string& w) {
        return load_fails(broken("pulse_read_long.txt", "pulse_unsettled.txt"), "does not settle", w);
    });
    test("extra column fails", [&](std::string& w) {
        return load_fails(broken("delay.txt", "delay_columns.txt"), "expected 2 columns", w);
    });

    // Our pad's waves
    auto unequal = [](int s) { return Ramp{120.0 + 3 * s, 80.0 + 2 * s, 250.0 + s, 330.0 - s}; };
    test("linear-ramp waves give their 20 to 80% times and delays", [&](std::string& w) {
        Tables T = load_tables(with_waves("wave_ramp", ramp_rows(unequal)));
        for (int s = 0; s < 16; ++s) {
            auto e = T.edge_at(s, 8);
            Ramp r = unequal(s);
            std::string at = " at slew " + std::to_string(s);
            if (!near(e[0], r.rise, 1e-3, w, ("rise 20 to 80%" + at).c_str()) || !near(e[1], r.fall, 1e-3, w, ("fall 20 to 80%" + at).c_str()) ||
                !near(e[2], r.tpd_rise, 1e-3, w, ("rise delay" + at).c_str()) || !near(e[3], r.tpd_fall, 1e-3, w, ("fall delay" + at).c_str()))
                return false;
        }
        return true;
    });
    test("each channel reads its own waves", [&](std::string& w) {
        fs::path d = with_waves("wave_channels", ramp_rows(unequal));
        write_text(d / "pad_wave_short.txt", joined(ramp_rows([](int) { return Ramp{150, 60, 200, 210}; })));
        auto l = load_tables(d.string(), "long").edge_at(4, 8), s = load_tables(d.string(), "short").edge_at(4, 8);
        return near(l[0], 132, 1e-3, w, "long rise") && near(s[0], 150, 1e-3, w, "short rise") &&
               near(s[3], 210, 1e-3, w, "short fall delay");
    });
    test("step and plateau give the interpolated first crossings", [&](std::string& w) {
        // Rise: 0 to 0.5 at 100 ps, to 1 at 300 ps; fall: 1 to 0.5 at 150 ps, to 0 at 400 ps
        std::vector<std::string> rows;
        for (int s = 0; s < 16; ++s)
            for (double t = 0; t <= 600; t += 5) {
                double r = t < 100 ? 0 : t < 300 ? 0.5 : 1, f = t < 150 ? 1 : t < 400 ? 0.5 : 0;
                char line[80];
                std::snprintf(line, sizeof line, "%d %g %g %g", s, t, r, f);
                rows.push_back(line);
            }
        auto e = load_tables(with_waves("wave_step", rows)).edge_at(9, 8);
        // 20% at 95 + 0.4 x 5, 80% at 295 + 0.6 x 5; fall 80% at 147, 20% at 398
        return near(e[0], 201, 1e-9, w, "rise 20 to 80%") && near(e[2], 100, 1e-9, w, "rise delay") &&
               near(e[1], 251, 1e-9, w, "fall 20 to 80%") && near(e[3], 150, 1e-9, w, "fall delay");
    });
    test("a ringing wave within its end bounds loads", [&](std::string& w) {
        auto rows = ramp_rows(unequal);
        rows[row_of(3, 500)] = "3 500 1.4 -0.3";
        rows[row_of(3, 800)] = "3 800 1.04 -0.04";
        Tables T = load_tables(with_waves("wave_ringing", rows));
        return near(T.pad[3].rise.at(500), 1.4, 1e-9, w, "overshoot") && near(T.pad[3].fall.at(900), -0.04, 1e-9, w, "held last value") &&
               near(T.pad[3].rise.at(-50), 0, 1e-9, w, "held first value");
    });

    // Find where bit 0's pad crosses mid-swing, rising or falling, near a time
    auto mid_crossing = [](const Link& L, double lo, double hi, double around, bool up) {
        double mid = 0.5 * (lo + hi);
        for (double t = around - 300; t < around + 300; t += 0.01) {
            double v = L.pad_v(0, t);
            if (up ? v >= mid : v <= mid) return t;
        }
        return -1.0;
    };
    // Drive one word every cycle into the DRAM's Rtt, at slew 5 and a duty code
    auto pad_run = [](const Tables& T, Link& L, uint16_t word, int duty) {
        Outputs o = writing(5, duty, word);
        for (int n = 0; n < 4; ++n) L.cycle(n, o);
        return 1.8 * T.pulldown.at(31) / (T.pulldown.at(31) + 40);
    };
    test("lone 1 and a run cross mid-swing at the data edge plus the delay", [&](std::string& w) {
        Tables T = load_tables(with_waves("wave_pad", ramp_rows([](int) { return Ramp{120, 80, 250, 330}; })));
        Knobs k;
        // Bit 4 of cycle 1, then bits 4 to 7
        double edge = kCycle + kTxLatency + 4 * ui;
        for (uint16_t word : {0x0010, 0x00f0}) {
            Link L(T, k, 3);
            double lo = pad_run(T, L, word, 8), fall_at = edge + (word == 0x0010 ? 1 : 4) * ui;
            std::string what = word == 0x0010 ? "lone 1" : "run";
            if (!near(mid_crossing(L, lo, 1.8, edge + 250, true), edge + 250, 0.02, w, (what + " rise").c_str()) ||
                !near(mid_crossing(L, lo, 1.8, fall_at + 330, false), fall_at + 330, 0.02, w, (what + " fall").c_str()))
                return false;
        }
        return true;
    });
    test("the duty code moves only the fall", [&](std::string& w) {
        // The tt set's duty line moves the fall 6 ps a code and the rise not at all
        Tables T = load_tables(with_waves("wave_duty", ramp_rows([](int) { return Ramp{120, 80, 250, 330}; })));
        Knobs k;
        double edge = kCycle + kTxLatency + 4 * ui;
        Link L(T, k, 3);
        double lo = pad_run(T, L, 0x0010, 11);
        auto e = T.edge_at(5, 11);
        return near(e[2], 250, 1e-3, w, "rise delay") && near(e[3], 348, 1e-3, w, "fall delay") &&
               near(mid_crossing(L, lo, 1.8, edge + 250, true), edge + 250, 0.02, w, "rise") &&
               near(mid_crossing(L, lo, 1.8, edge + ui + 348, false), edge + ui + 348, 0.02, w, "fall");
    });
    test("a ring 3.3 UI after its edge reaches the pad", [&](std::string& w) {
        // A bump of 0.2 from 2000 to 2100 ps on every rise wave
        auto rows = ramp_rows([](int) { return Ramp{120, 80, 250, 330}; }, 2400);
        for (int s = 0; s < 16; ++s)
            for (double t = 2000; t <= 2100; t += 5) rows[row_of(s, t, 2400)] = std::to_string(s) + " " + std::to_string(t) + " 1.2 0";
        Tables T = load_tables(with_waves("wave_late", rows));
        Knobs k;
        Link L(T, k, 3);
        double lo = pad_run(T, L, 0xfff0, 8), edge = kCycle + kTxLatency + 4 * ui;
        return near(L.pad_v(0, edge + 2050), 1.8 + 0.2 * (1.8 - lo), 1e-6, w, "pad in the ring") &&
               near(L.pad_v(0, edge + 2300), 1.8, 1e-6, w, "pad after it");
    });

    // Our DQS pair's crossing on straight ramps
    test("equal ramps cross at their 50% time", [&](std::string& w) {
        Tables T = load_tables(with_waves("pair_equal", ramp_rows([](int) { return Ramp{100, 100, 300, 300}; })));
        auto x = T.strobe_at(5, 8);
        return near(x[0], 300, 0.01, w, "rising crossing") && near(x[1], 300, 0.01, w, "falling crossing");
    });
    test("a fall moved by delta moves the crossings by delta/2", [&](std::string& w) {
        // The tt set's duty code 12 moves the fall 24 ps and the rise not
        Tables T = load_tables(with_waves("pair_shift", ramp_rows([](int) { return Ramp{100, 100, 300, 300}; })));
        auto x = T.strobe_at(5, 12);
        return near(T.duty_shift[5][12][1], 24, 1e-9, w, "fall shift") && near(x[0], 312, 0.1, w, "rising crossing") &&
               near(x[1], 312, 0.1, w, "falling crossing");
    });
    test("unequal ramps cross at their slope-weighted delay", [&](std::string& w) {
        // Rise 120 ps at 250, fall 80 ps at 330 + 36: (250/120 + 366/80) / (1/120 + 1/80) = 319.6;
        // the shift on the rise instead would give 312.4, the plain mean 308
        Tables T = load_tables(with_waves("pair_unequal", ramp_rows([](int) { return Ramp{120, 80, 250, 330}; })));
        auto x = T.strobe_at(5, 14);
        return near(x[0], 319.6, 0.1, w, "rising crossing") && near(x[1], 319.6, 0.1, w, "falling crossing");
    });
    test("pair crossing lands where the pads' superposed waves cross", [&](std::string& w) {
        // Drive DQS_t's pattern and its complement on bits 0 and 1 of one Link, no settling rho
        Tables T = load_tables(with_waves("pair_link", ramp_rows([](int) { return Ramp{120, 80, 250, 330}; })));
        Knobs k;
        Link L(T, k, 3);
        Outputs o = writing(5, 14, 0x5555);
        o.tx_d[1] = 0xaaaa;
        for (int n = 0; n < 4; ++n) L.cycle(n, o);
        // Find v0 rising through v1 after the rising data edge of bit 2 in cycle 1
        double edge = kCycle + kTxLatency + 2 * ui, t = edge + 100;
        while (t < edge + 600 && L.pad_v(0, t) < L.pad_v(1, t)) t += 0.01;
        return near(t - edge, T.strobe_at(5, 14)[0], 0.02, w, "crossing after the data edge");
    });

    // Wave tables that must fail
    auto wave_fails = [&](const std::string& name, const std::function<void(std::vector<std::string>&)>& change,
                          const std::string& expect, std::string& w) {
        auto rows = ramp_rows(unequal);
        change(rows);
        return load_fails(with_waves(name, rows), expect, w);
    };
    test("missing wave file fails", [&](std::string& w) {
        fs::path d = tt_copy("wave_missing");
        fs::remove(d / "pad_wave_long.txt");
        return load_fails(d.string(), "pad_wave_long.txt: missing", w);
    });
    test("wave file without a slew code fails", [&](std::string& w) {
        return wave_fails("wave_no_code", [](auto& r) {
            r.erase(r.begin() + row_of(7, 0), r.begin() + row_of(8, 0));
        }, "slew code 7 missing", w);
    });
    test("wave file with a slew code twice fails", [&](std::string& w) {
        return wave_fails("wave_twice", [](auto& r) {
            std::vector<std::string> again(r.begin() + row_of(3, 0), r.begin() + row_of(4, 0));
            r.insert(r.begin() + row_of(5, 0), again.begin(), again.end());
        }, "slew code 3 listed twice", w);
    });
    test("wave file with slew codes out of order fails", [&](std::string& w) {
        return wave_fails("wave_order", [](auto& r) {
            std::rotate(r.begin(), r.begin() + row_of(1, 0), r.begin() + row_of(2, 0));
        }, "slew codes not ascending at code 0", w);
    });
    test("wave file with a slew code past 15 fails", [&](std::string& w) {
        return wave_fails("wave_code16", [](auto& r) { r.push_back("16 0 0 1"); }, "slew code 16 outside 0 to 15", w);
    });
    test("wave file with times out of order fails", [&](std::string& w) {
        return wave_fails("wave_times", [](auto& r) { std::swap(r[row_of(2, 40)], r[row_of(2, 45)]); },
                          "times not ascending at slew code 2, t = 40", w);
    });
    test("wave file with a fractional slew code fails", [&](std::string& w) {
        return wave_fails("wave_fraction", [](auto& r) { r[row_of(2, 100)] = "2.5 100 0 1"; }, "slew code not an integer: 2.5", w);
    });
    test("wave file with three columns fails", [&](std::string& w) {
        return wave_fails("wave_columns", [](auto& r) { r[row_of(2, 100)] = "2 100 0"; }, "expected 4 columns, got 3", w);
    });
    test("wave file with a non-finite word fails", [&](std::string& w) {
        return wave_fails("wave_nan", [](auto& r) { r[row_of(2, 100)] = "2 100 nan 1"; }, "not a finite number: 'nan'", w);
    });
    test("wave block of three rows fails", [&](std::string& w) {
        return wave_fails("wave_short_block", [](auto& r) {
            r.erase(r.begin() + row_of(5, 0) + 3, r.begin() + row_of(6, 0));
        }, "fewer than four rows at slew code 5", w);
    });
    test("rise not starting at 0 fails", [&](std::string& w) {
        return wave_fails("wave_rise_start", [](auto& r) { r[row_of(6, 0)] = "6 0 0.06 1"; }, "rise must start within 0.05 of 0 and end within 0.05 of 1 at slew code 6 (0.06 to 1)", w);
    });
    test("rise not ending at 1 fails", [&](std::string& w) {
        return wave_fails("wave_rise_end", [](auto& r) { r[row_of(6, 800)] = "6 800 0.94 0"; }, "rise must start within 0.05 of 0 and end within 0.05 of 1 at slew code 6 (0 to 0.94)", w);
    });
    test("fall not starting at 1 fails", [&](std::string& w) {
        return wave_fails("wave_fall_start", [](auto& r) { r[row_of(6, 0)] = "6 0 0 0.94"; }, "fall must start within 0.05 of 1 and end within 0.05 of 0 at slew code 6 (0.94 to 0)", w);
    });
    test("fall not ending at 0 fails", [&](std::string& w) {
        return wave_fails("wave_fall_end", [](auto& r) { r[row_of(6, 800)] = "6 800 1 0.06"; }, "fall must start within 0.05 of 1 and end within 0.05 of 0 at slew code 6 (1 to 0.06)", w);
    });
    test("edge table without duty code 8 fails", [&](std::string& w) {
        fs::path d = tt_copy("edges_no_duty8");
        write_text(d / "edges_long.txt", "0 0 200 200 300 300\n0 15 200 200 300 320\n15 0 100 100 300 300\n15 15 100 100 300 320\n");
        return load_fails(d.string(), "must list duty code 8", w);
    });

    // Window terms on the triangle
    test("window terms of a triangle", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        T.read = triangle(0.4, ui, 7000);
        T.rd_v0 = 1.0;
        T.rd_v1 = 1.4;
        T.x1 = triangle(0, ui);
        T.x2 = triangle(0, ui);
        Window x = slicer_window(T, 1.2, 0.0, 7000 + ui + 10);
        return near(x.isi_width, ui, 1, w, "isi") && near(x.xtalk, 0, 0.5, w, "xtalk") &&
               near(x.rj, 2 * 7.034 * 2, 0.02, w, "rj") && near(x.centring, 20, 1, w, "centring") &&
               near(x.noise_dac, 2 * 7.034 * 0.5e-3 / (0.4 / ui), 0.1, w, "noise");
    });

    test("PRBS7 eye of a triangle at half height is 1 UI", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        T.read = triangle(0.4, ui, 7000);
        T.rd_v0 = 1.0;
        T.x1 = triangle(0, ui);
        T.x2 = triangle(0, ui);
        PrbsEye e = prbs_eye(T, 1.2);
        return near(e.width, ui, 2, w, "width") && near(e.height, 0.4, 1e-6, w, "height");
    });
    test("PRBS7 eye no wider than the worst-case eye", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        double vth = 0.5 * (T.rd_v0 + T.rd_v1);
        PrbsEye e = prbs_eye(T, vth);
        EyeEdge x = pulse_eye(T.read, {&T.x1, &T.x2}, T.rd_v0, vth, ui);
        if (e.width >= x.width() && e.width < ui) return true;
        w = "PRBS7 " + std::to_string(e.width) + " ps, worst case " + std::to_string(x.width()) + " ps";
        return false;
    });

    // ZQ answers a search
    // Search ZQ as the logic does, MSB first
    auto zq_search = [&](double offset_mv) {
        Tables T = load_tables(cases + "/model_tables/tt");
        T.offset_mv = offset_mv;
        T.sigma_mv = 0;
        T.noise_mv = 0;
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.zq_on_b = false;
        int code = 0;
        for (int b = 5; b >= 0; --b) {
            o.odt_code = code | (1 << b);
            if (!L.zq_decision(o)) code = o.odt_code;   // kept while the pad stays below vmid
        }
        return std::make_pair(T.odt_leg.at(code), T.odt_leg.at(code + 1));
    };
    test("ZQ search lands within a step below 240 ohm", [&](std::string& w) {
        auto [r, r1] = zq_search(0);
        if (r >= 240 && r1 < 240) return true;
        w = "leg " + std::to_string(r) + " ohm, next code " + std::to_string(r1);
        return false;
    });
    test("ZQ comparator offset of +10 mV lands near 234.7 ohm", [&](std::string& w) {
        // The pad must reach vmid + 10 mV: R = 240 (1.8 / 0.91 - 1)
        auto [r, r1] = zq_search(10);
        if (r >= 234.73 && r1 < 234.73) return true;
        w = "leg " + std::to_string(r) + " ohm, next code " + std::to_string(r1);
        return false;
    });
    test("open ZQ reads high at every code", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        k.open_zq = true;
        Link L(T, k, 3);
        Outputs o;
        o.zq_on_b = false;
        for (int c = 0; c < 64; ++c) {
            o.odt_code = c;
            if (!L.zq_decision(o)) { w = "low at code " + std::to_string(c); return false; }
        }
        return true;
    });

    // Levels at our pad
    test("pull-down against six legs, settled", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.oe = true;
        o.odt_en = true;
        o.odt_code = 31;
        o.pd_code.fill(31);
        for (int n = 0; n < 40; ++n) L.cycle(n, o);
        double rp = T.pulldown.at(31), ru = T.odt_leg.at(31) / 6;
        return near(L.pad_v(0, 39 * kCycle), 1.8 * rp / (rp + ru), 1e-4, w, "pad");
    });
    test("two legs against the pull-down", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.oe = true;
        o.odt2_en = true;
        o.odt_code = 31;
        o.pd_code.fill(31);
        o.dram_cmd = 1;
        for (int n = 0; n < 5; ++n) L.cycle(n, o);
        double rp = T.pulldown.at(31), ru = 1 / (2 / T.odt_leg.at(31) + 1 / 40.0);
        return near(L.pad_v(0, 4 * kCycle), 1.8 * rp / (rp + ru), 1e-4, w, "pad");
    });
    test("high impedance settles only after round trips", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.oe = true;
        o.odt_en = true;
        o.odt_code = 31;
        o.pd_code.fill(31);
        L.cycle(0, o);
        double early = L.pad_v(0, kTxLatency + 100), late = L.pad_v(0, kTxLatency + 9 * 2 * T.strobe_ps);
        double rp = T.pulldown.at(31), ru = T.odt_leg.at(31) / 6, dc = 1.8 * rp / (rp + ru);
        if (std::fabs(early - dc) < 0.1) { w = "settled at once"; return false; }
        return near(late, dc, 1e-3, w, "late");
    });


    // Strobe and pad timing
    auto first_d = [&](int ph, int code, bool dram) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        L.log_edges = true;
        Outputs o;
        o.dqs_code = code;
        o.slew.fill(8);
        o.duty.fill(8);
        o.dqs_oe = !dram;
        o.dram_cmd = dram ? 2 : 1;
        o.rd_rst_b = true;
        for (int n = 0; n < 10; ++n) {
            // Open the gate once the preamble is at the pads
            o.dqs_en = !dram || n >= 1;
            o.dqs_ph = dram ? 3 : (n < 2 ? 3 : ph);
            L.cycle(n, o);
        }
        for (auto& e : L.edges)
            if (e.second) return e.first;
        return -1.0;
    };
    test("loopback launches 00 and 01 are half a UI apart", [&](std::string& w) {
        return near(first_d(0, 10, false) - first_d(1, 10, false), 312.5, 1e-6, w, "00 less 01");
    });
    test("loopback edge at launch, the pair's crossing and line", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        double want = 2 * kCycle + kTxLatency + T.strobe_at(8, 8)[0] + T.delay.at(10);
        return near(first_d(1, 10, false), want, 1e-6, w, "first dqs_d");
    });
    test("launch 10 is one UI after 01", [&](std::string& w) {
        return near(first_d(2, 0, false) - first_d(1, 0, false), 625, 1e-6, w, "10 less 01");
    });
    test("DRAM strobe after preamble, flight and line", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        double want = kDramLatency + kPreambleCycles * kCycle + T.strobe_ps + T.delay.at(20);
        return near(first_d(0, 20, true), want, 1e-6, w, "first dqs_d");
    });
    test("launch 10 then 01 makes no edge where they meet", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        L.log_edges = true;
        Outputs o;
        o.dqs_oe = true;
        o.dqs_en = true;
        o.rd_rst_b = true;
        for (int n = 0; n < 6; ++n) {
            o.dqs_ph = n < 2 ? 3 : (n < 4 ? 2 : 1);
            L.cycle(n, o);
        }
        // Count eight rises a cycle, less the 01 rise that meets the 10 fall (DQS_t stays high)
        int d = 0;
        for (auto& e : L.edges) d += e.second;
        if (d == 3 * 8 - 1) return true;
        w = std::to_string(d) + " dqs_d edges";
        return false;
    });
    // Write PRBS7 words to the DRAM's sampler
    auto write_run = [&](bool prbs, int64_t& bits, int64_t& errors) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.oe = true;
        o.dqs_oe = true;
        o.dqs_ph = 0;
        o.dram_cmd = 1;
        o.pd_code.fill(31);
        o.slew.fill(8);
        o.duty.fill(8);
        uint8_t st = 0x7f;
        std::mt19937 rng(7);
        for (int n = 0; n < 40; ++n) {
            uint16_t w = 0;
            for (int j = 0; j < 16; ++j) w |= (uint16_t)((prbs ? prbs7_next(st) : (rng() & 1)) << j);
            o.tx_d.fill(w);
            L.cycle(n, o);
        }
        bits = L.write_bits;
        errors = L.write_errors;
    };
    test("write PRBS7 reaches the DRAM error-free", [&](std::string& w) {
        int64_t bits, errors;
        write_run(true, bits, errors);
        if (bits > 3000 && errors == 0) return true;
        w = std::to_string(errors) + " errors in " + std::to_string(bits) + " bits";
        return false;
    });
    test("write of random bits fails the PRBS7 check", [&](std::string& w) {
        int64_t bits, errors;
        write_run(false, bits, errors);
        if (errors > bits / 4) return true;
        w = std::to_string(errors) + " errors in " + std::to_string(bits) + " bits";
        return false;
    });
    test("gate open on an undriven pair makes edges", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o;
        o.dqs_en = true;
        for (int n = 0; n < 20; ++n) L.cycle(n, o);
        if (L.noise_edges > 5) return true;
        w = std::to_string(L.noise_edges) + " edges";
        return false;
    });
    test("pad fall: 50% at the pad delay, 20 to 80% as the table", [&](std::string& w) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 3);
        Outputs o = writing(5, 11, 0x0f0f);
        for (int n = 0; n < 3; ++n) L.cycle(n, o);
        auto e = T.edge_at(5, 11);
        double lo = 1.8 * T.pulldown.at(31) / (T.pulldown.at(31) + 40), sw = 1.8 - lo;
        double c = kCycle + kTxLatency + 4 * 625 + e[3];
        // Find the 80% and 20% crossings
        double t80 = 0, t20 = 0;
        for (double t = c - 300; t < c + 300; t += 0.01) {
            double v = L.pad_v(0, t);
            if (!t80 && v < lo + 0.8 * sw) t80 = t;
            if (!t20 && v < lo + 0.2 * sw) t20 = t;
        }
        return near(L.pad_v(0, c), lo + 0.5 * sw, 1e-3, w, "50% level") && near(t20 - t80, e[1], 0.05, w, "20 to 80%");
    });

    // Read through the deserialiser at the eye's centre
    auto read_run = [&](double dly_extra, int change_code_at, int& errors, int& bits, std::vector<int>& frames) {
        Tables T = load_tables(cases + "/model_tables/tt");
        Knobs k;
        Link L(T, k, 5);
        Outputs o;
        o.odt_en = true;
        o.odt_code = 31;
        o.dqs_ph = 3;
        o.vref_e.fill(0);
        o.vref_o.fill(0);
        // Put Vref mid-eye and the strobe at the eye's centre
        double mid = 0.5 * (T.rd_v0 + T.rd_v1);
        int vc = (int)std::lround((mid / T.vdd - 0.472) / 0.007063);
        o.vref_e.fill(vc);
        o.vref_o.fill(vc);
        EyeEdge e = pulse_eye(T.read, {}, T.rd_v0, mid, T.ui_ps);
        double want = e.centre() - T.strobe_ps + dly_extra;
        want -= T.ui_ps * std::floor((want - T.delay.at(0)) / T.ui_ps);
        int best = 0;
        for (int c = 0; c < 128; ++c)
            if (std::fabs(T.delay.at(c) - want) < std::fabs(T.delay.at(best) - want)) best = c;
        o.dqs_code = best;
        std::vector<int> stream;
        int64_t n = 0;
        auto run = [&](int cycles) {
            for (int j = 0; j < cycles; ++j, ++n) {
                if (n == change_code_at) o.dqs_code = (o.dqs_code + 40) % 128;
                L.cycle(n, o);
                for (const Event& ev : L.take((n + 1) * kCycle)) {
                    static bool r = false;
                    if (ev.rclk && !r) {
                        for (int b = 0; b < 8; ++b) stream.push_back((ev.rq[0] >> b) & 1);
                        frames.push_back(ev.rq[0]);
                    }
                    r = ev.rclk;
                }
            }
        };
        o.dram_cmd = 2;
        run(2);
        o.dqs_en = true;   // inside the DRAM's static preamble
        run(1);
        o.rd_rst_b = true;
        run(60);
        errors = 0;
        bits = 0;
        // Check the PRBS7 recurrence past the reset word
        for (size_t k2 = 8 + 7; k2 < stream.size(); ++k2, ++bits)
            errors += stream[k2] != (stream[k2 - 7] ^ stream[k2 - 6]);
    };
    test("read at the eye's centre is error-free", [&](std::string& w) {
        int errors, bits;
        std::vector<int> fr;
        read_run(0, -1, errors, bits, fr);
        if (bits < 500 || errors) { w = std::to_string(errors) + " errors in " + std::to_string(bits) + " bits"; return false; }
        return true;
    });
    test("read half a UI off the centre fails", [&](std::string& w) {
        int errors, bits;
        std::vector<int> fr;
        read_run(0.5 * ui, -1, errors, bits, fr);
        if (errors < bits / 10) { w = std::to_string(errors) + " errors in " + std::to_string(bits) + " bits"; return false; }
        return true;
    });
    test("rclk makes one word every 5 ns", [&](std::string& w) {
        int errors, bits;
        std::vector<int> fr;
        read_run(0, -1, errors, bits, fr);
        // 60 cycles less the preamble and line latency
        if (fr.size() < 100 || fr.size() > 120) { w = std::to_string(fr.size()) + " words"; return false; }
        return true;
    });
    test("code change with the gate open slips the frame", [&](std::string& w) {
        int e0, b0, e1, b1;
        std::vector<int> f0, f1;
        read_run(0, -1, e0, b0, f0);
        read_run(0, 30, e1, b1, f1);
        // The code moves by 40 steps, back one frame later, so errors follow the slip
        if (e1 == 0) { w = "no errors after the slip"; return false; }
        return true;
    });

    test("bit-by-bit pass region centres near the statistical eye", [&](std::string& w) {
        // Sweep the delay code over a read at Vref code 41 (mid-eye at tt)
        Tables T = load_tables(cases + "/model_tables/tt");
        const int vc = 41;
        double vth = T.dac.at(vc) * T.vdd;
        EyeEdge e = pulse_eye(T.read, {&T.x1, &T.x2}, T.rd_v0, vth, ui);
        std::vector<double> pass;
        for (int code = 0; code < 128; ++code) {
            Knobs k;
            Link L(T, k, 5);
            Outputs o;
            o.odt_en = true;
            o.vref_e.fill(vc);
            o.vref_o.fill(vc);
            o.dqs_code = code;
            o.dram_cmd = 2;
            std::vector<int> st;
            bool r = false;
            for (int n = 0; n < 60; ++n) {
                o.dqs_en = n >= 2;
                o.rd_rst_b = n >= 3;
                L.cycle(n, o);
                for (const Event& ev : L.take((n + 1) * kCycle)) {
                    if (ev.rclk && !r)
                        for (int b = 0; b < 8; ++b) st.push_back((ev.rq[0] >> b) & 1);
                    r = ev.rclk;
                }
            }
            int err = 0;
            for (size_t j = 15; j < st.size(); ++j) err += st[j] != (st[j - 7] ^ st[j - 6]);
            double t = T.strobe_ps + T.delay.at(code);
            if (err == 0) pass.push_back(t - ui * std::round((t - e.centre()) / ui));
        }
        if (pass.size() < 10) { w = "too few passing codes"; return false; }
        std::sort(pass.begin(), pass.end());
        // Take the longest run of passing instants
        size_t a = 0, best_a = 0, best_b = 0;
        for (size_t j = 1; j <= pass.size(); ++j)
            if (j == pass.size() || pass[j] - pass[j - 1] > 25) {
                if (j - a > best_b - best_a) { best_a = a; best_b = j; }
                a = j;
            }
        double mid = 0.5 * (pass[best_a] + pass[best_b - 1]);
        return near(mid, e.centre(), 20, w, "pass centre");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
