// Corner tables
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace condax {

namespace {

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

[[noreturn]] void fail(const std::string& where, const std::string& what) {
    throw TableError(where + ": " + what);
}

// Parse a finite number or fail
double number(const std::string& tok, const std::string& where) {
    size_t used = 0;
    double v = 0;
    try {
        v = std::stod(tok, &used);
    } catch (...) {
        fail(where, "not a number: '" + tok + "'");
    }
    if (used != tok.size() || !std::isfinite(v)) fail(where, "not a finite number: '" + tok + "'");
    return v;
}

}  // namespace

double TableFile::scalar(const std::string& key) const {
    auto it = scalars.find(key);
    if (it == scalars.end()) fail(path, "missing scalar '" + key + "'");
    return number(it->second, path + " (" + key + ")");
}

std::string TableFile::text(const std::string& key) const {
    auto it = scalars.find(key);
    if (it == scalars.end()) fail(path, "missing scalar '" + key + "'");
    return it->second;
}

TableFile read_table_file(const std::string& path, size_t ncol,
                          const std::vector<std::string>& keys) {
    std::ifstream in(path);
    if (!in) fail(path, "missing");
    TableFile f;
    f.path = path;
    std::set<std::string> known(keys.begin(), keys.end());
    std::string line;
    for (int n = 1; std::getline(in, line); ++n) {
        std::string where = path + ":" + std::to_string(n);
        std::string s = trim(line);
        if (s.empty() || s[0] == '#') continue;
        // Read a scalar
        size_t eq = s.find('=');
        if (eq != std::string::npos) {
            std::string k = trim(s.substr(0, eq)), v = trim(s.substr(eq + 1));
            if (!known.count(k)) fail(where, "unknown scalar '" + k + "'");
            if (f.scalars.count(k)) fail(where, "scalar '" + k + "' set twice");
            if (v.empty()) fail(where, "scalar '" + k + "' has no value");
            f.scalars[k] = v;
            continue;
        }
        // Read a row
        std::istringstream is(s);
        std::vector<double> row;
        std::string tok;
        while (is >> tok) row.push_back(number(tok, where));
        if (row.size() != ncol)
            fail(where, "expected " + std::to_string(ncol) + " columns, got " + std::to_string(row.size()));
        f.rows.push_back(row);
    }
    for (const auto& k : keys)
        if (!f.scalars.count(k)) fail(path, "missing scalar '" + k + "'");
    return f;
}

double CodeTable::at(double c) const {
    if (c <= code.front()) return value.front();
    if (c >= code.back()) return value.back();
    size_t i = std::upper_bound(code.begin(), code.end(), c) - code.begin();
    double a = (c - code[i - 1]) / (code[i] - code[i - 1]);
    return value[i - 1] + a * (value[i] - value[i - 1]);
}

double CodeTable::max_step() const {
    double m = 0;
    for (int c = (int)code.front(); c < (int)code.back(); ++c) m = std::max(m, std::fabs(at(c + 1) - at(c)));
    return m;
}

double Wave::at(double tt) const {
    if (tt < t.front()) return hold ? v.front() : 0.0;
    if (tt > t.back()) return hold ? v.back() : 0.0;
    double x = (tt - t.front()) / dt;
    size_t i = (size_t)x;
    if (i + 1 >= u.size()) return u.back();
    double a = x - i;
    return u[i] + a * (u[i + 1] - u[i]);
}

std::array<double, 4> Tables::edge_at(int slew, int duty) const {
    int s = std::clamp(slew, 0, kSlewCodes - 1), d = std::clamp(duty, 0, kDutyCodes - 1);
    const PadWave& p = pad[s];
    return {p.rise_ps, p.fall_ps, p.tpd_rise_ps + duty_shift[s][d][0], p.tpd_fall_ps + duty_shift[s][d][1]};
}

const std::array<double, 2>& Tables::strobe_at(int slew, int duty) const {
    return strobe_cross[std::clamp(slew, 0, kSlewCodes - 1)][std::clamp(duty, 0, kDutyCodes - 1)];
}

double Tables::edge_wave(int slew, int duty, bool rise, double x) const {
    int s = std::clamp(slew, 0, kSlewCodes - 1), d = std::clamp(duty, 0, kDutyCodes - 1);
    const Wave& w = rise ? pad[s].rise : pad[s].fall;
    x -= duty_shift[s][d][rise ? 0 : 1];
    // Count an edge past its wave's span as settled
    return x > w.end() ? (rise ? 1.0 : 0.0) : w.at(x);
}

namespace {

// Our pair's v_t - v_c at t, DQS_t rising at even UIs from t = 0, levels 0 and 1
double pair_diff(const Tables& T, int slew, int duty, double t) {
    const double ui = T.ui_ps;
    // Toggle for ever: each pin counts from the edge that settled pad_reach_ps back
    int64_t g1 = (int64_t)std::floor(t / ui);
    int64_t g0 = g1 - (int64_t)std::ceil(T.pad_reach_ps / ui);
    auto pin = [&](bool comp) {
        auto bit = [&](int64_t g) { return (int)(((g & 1) == 0) != comp); };
        int b = bit(g0);
        double v = b;
        for (int64_t g = g0 + 1; g <= g1; ++g) {
            int nb = bit(g);
            bool rise = nb > b;
            double a = T.edge_wave(slew, duty, rise, t - g * ui);
            v += rise ? a : a - 1.0;
            b = nb;
        }
        return v;
    };
    return pin(false) - pin(true);
}

}  // namespace

double pair_crossing(const Tables& T, int slew, int duty, bool rising) {
    const double ui = T.ui_ps;
    // Search half a UI either side of the mean delay
    auto e = T.edge_at(slew, duty);
    double edge = rising ? 0.0 : ui, mid = edge + 0.5 * (e[2] + e[3]);
    auto f = [&](double t) { double v = pair_diff(T, slew, duty, t); return rising ? v : -v; };
    std::string what = std::string("our DQS pair makes no ") + (rising ? "rising" : "falling") +
                       " crossing within half a UI of its delay at slew code " + std::to_string(slew) +
                       ", duty code " + std::to_string(duty);
    double a = mid - 0.5 * ui;
    if (f(a) >= 0) throw TableError(T.dir + "/pad_wave_" + T.channel + ".txt: " + what + " (crossed before the search)");
    // Step to the first sample at or past the crossing, then bisect
    const double step = 0.5;
    for (double b = a + step; b <= mid + 0.5 * ui; a = b, b += step) {
        if (f(b) < 0) continue;
        while (b - a > 1e-6) {
            double m = 0.5 * (a + b);
            if (f(m) < 0) a = m;
            else b = m;
        }
        return 0.5 * (a + b) - edge;
    }
    throw TableError(T.dir + "/pad_wave_" + T.channel + ".txt: " + what);
}

std::array<double, 4> EdgeTable::at(double s, double d) const {
    auto locate = [](const std::vector<double>& ax, double x, size_t& i, double& a) {
        x = std::clamp(x, ax.front(), ax.back());
        i = std::upper_bound(ax.begin(), ax.end(), x) - ax.begin();
        if (i >= ax.size()) i = ax.size() - 1;
        if (i == 0) i = 1;
        a = (x - ax[i - 1]) / (ax[i] - ax[i - 1]);
    };
    size_t is, id;
    double as, ad;
    locate(slew, s, is, as);
    locate(duty, d, id, ad);
    std::array<double, 4> r{};
    for (int k = 0; k < 4; ++k) {
        if (cross) {
            // Add the duty's change to the slew's line
            size_t js = std::find(slew.begin(), slew.end(), s0) - slew.begin();
            double vs = along_slew[is - 1][k] * (1 - as) + along_slew[is][k] * as;
            double vd = along_duty[id - 1][k] * (1 - ad) + along_duty[id][k] * ad;
            r[k] = vs + vd - along_slew[js][k];
            continue;
        }
        double lo = cell[is - 1][id - 1][k] * (1 - ad) + cell[is - 1][id][k] * ad;
        double hi = cell[is][id - 1][k] * (1 - ad) + cell[is][id][k] * ad;
        r[k] = lo * (1 - as) + hi * as;
    }
    return r;
}

namespace {

// Check codes ascending, first and last listed
CodeTable code_table(const std::string& dir, const std::string& file, int last,
                     double vmin, double vmax, const std::vector<std::string>& keys = {}) {
    std::string path = dir + "/" + file;
    TableFile f = read_table_file(path, 2, keys);
    if (f.rows.size() < 2) fail(path, "fewer than two rows");
    CodeTable t;
    for (auto& r : f.rows) {
        if (r[0] != std::floor(r[0])) fail(path, "code not an integer: " + std::to_string(r[0]));
        if (!t.code.empty() && r[0] <= t.code.back()) fail(path, "codes not ascending at code " + std::to_string((int)r[0]));
        if (r[1] < vmin || r[1] > vmax) fail(path, "value out of range at code " + std::to_string((int)r[0]));
        t.code.push_back(r[0]);
        t.value.push_back(r[1]);
    }
    if (t.code.front() != 0 || t.code.back() != last)
        fail(path, "must list codes 0 and " + std::to_string(last));
    return t;
}

// Print a number short
std::string str(double x) {
    char s[40];
    std::snprintf(s, sizeof s, "%g", x);
    return s;
}

// Resample on a uniform grid from the first row
void resample(Wave& w, double dt) {
    w.dt = dt;
    size_t n = (size_t)std::floor((w.t.back() - w.t.front()) / w.dt + 1e-9) + 1;
    w.u.resize(n);
    size_t j = 0;
    for (size_t i = 0; i < n; ++i) {
        double tt = w.t.front() + i * w.dt;
        while (j + 2 < w.t.size() && w.t[j + 1] < tt) ++j;
        double a = (tt - w.t[j]) / (w.t[j + 1] - w.t[j]);
        w.u[i] = w.v[j] + std::clamp(a, 0.0, 1.0) * (w.v[j + 1] - w.v[j]);
    }
}

// Load a pulse, resampled at 1 ps
Wave wave(const TableFile& f) {
    if (f.rows.size() < 4) fail(f.path, "fewer than four rows");
    Wave w;
    for (auto& r : f.rows) {
        if (!w.t.empty() && r[0] <= w.t.back()) fail(f.path, "times not ascending at t = " + std::to_string(r[0]));
        w.t.push_back(r[0]);
        w.v.push_back(r[1]);
    }
    resample(w, 1.0);
    return w;
}

// First time a wave reaches a level, linear between rows
double first_reach(const Wave& w, double level, bool up) {
    auto reached = [&](double v) { return up ? v >= level : v <= level; };
    if (reached(w.v[0])) return w.t[0];
    for (size_t j = 1; j < w.v.size(); ++j)
        if (reached(w.v[j])) return w.t[j - 1] + (level - w.v[j - 1]) / (w.v[j] - w.v[j - 1]) * (w.t[j] - w.t[j - 1]);
    return w.t.back();
}

// Load our pad's waves, one block per slew code
void pad_waves(Tables& T, const std::string& path) {
    TableFile f = read_table_file(path, 4, {});
    std::array<std::vector<const std::vector<double>*>, kSlewCodes> block;
    int last = -1;
    for (auto& r : f.rows) {
        if (r[0] != std::floor(r[0])) fail(path, "slew code not an integer: " + str(r[0]));
        if (r[0] < 0 || r[0] >= kSlewCodes) fail(path, "slew code " + str(r[0]) + " outside 0 to 15");
        int s = (int)r[0];
        if (s != last) {
            if (!block[s].empty()) fail(path, "slew code " + str(s) + " listed twice");
            if (s < last) fail(path, "slew codes not ascending at code " + str(s));
            last = s;
        } else if (r[1] <= (*block[s].back())[1]) {
            fail(path, "times not ascending at slew code " + str(s) + ", t = " + str(r[1]));
        }
        block[s].push_back(&r);
    }
    for (int s = 0; s < kSlewCodes; ++s) {
        std::string at = " at slew code " + str(s);
        if (block[s].empty()) fail(path, "slew code " + str(s) + " missing");
        if (block[s].size() < 4) fail(path, "fewer than four rows" + at);
        PadWave& p = T.pad[s];
        p.rise = p.fall = Wave{};
        for (auto* r : block[s]) {
            p.rise.t.push_back((*r)[1]);
            p.rise.v.push_back((*r)[2]);
            p.fall.v.push_back((*r)[3]);
        }
        p.fall.t = p.rise.t;
        // Check the ends against the settled levels
        if (std::fabs(p.rise.v.front()) > 0.05 || std::fabs(p.rise.v.back() - 1) > 0.05)
            fail(path, "rise must start within 0.05 of 0 and end within 0.05 of 1" + at + " (" +
                           str(p.rise.v.front()) + " to " + str(p.rise.v.back()) + ")");
        if (std::fabs(p.fall.v.front() - 1) > 0.05 || std::fabs(p.fall.v.back()) > 0.05)
            fail(path, "fall must start within 0.05 of 1 and end within 0.05 of 0" + at + " (" +
                           str(p.fall.v.front()) + " to " + str(p.fall.v.back()) + ")");
        // Derive the 20 to 80% times and the delays
        p.rise_ps = first_reach(p.rise, 0.8, true) - first_reach(p.rise, 0.2, true);
        p.fall_ps = first_reach(p.fall, 0.2, false) - first_reach(p.fall, 0.8, false);
        p.tpd_rise_ps = first_reach(p.rise, 0.5, true);
        p.tpd_fall_ps = first_reach(p.fall, 0.5, false);
        // Resample with the grid ending on the last row
        double span = p.rise.t.back() - p.rise.t.front();
        double dt = span / std::max(1.0, std::ceil(span));
        p.rise.hold = p.fall.hold = true;
        resample(p.rise, dt);
        resample(p.fall, dt);
    }
}

}  // namespace

Tables load_tables(const std::string& dir, const std::string& channel) {
    if (channel != "long" && channel != "short") throw TableError("channel must be long or short, not " + channel);
    Tables T;
    T.dir = dir;
    T.channel = channel;
    // Read the corner
    TableFile c = read_table_file(dir + "/corner.txt", 0, {"name", "vdd", "temp", "rzq", "dram_ohm", "ui_ps"});
    if (!c.rows.empty()) fail(c.path, "rows not expected");
    T.name = c.text("name");
    T.vdd = c.scalar("vdd");
    T.temp = c.scalar("temp");
    T.rzq = c.scalar("rzq");
    T.dram_ohm = c.scalar("dram_ohm");
    T.ui_ps = c.scalar("ui_ps");
    if (T.vdd < 1.0 || T.vdd > 2.5) fail(c.path, "vdd out of range");
    if (T.ui_ps <= 0 || T.dram_ohm <= 0 || T.rzq <= 0) fail(c.path, "ui_ps, dram_ohm and rzq must be positive");
    // Read the code tables
    T.odt_leg = code_table(dir, "odt_leg.txt", 63, 1, 1e5);
    T.pulldown = code_table(dir, "pulldown.txt", 63, 1, 1e5);
    T.dac = code_table(dir, "dac.txt", 63, 0, 1);
    {
        TableFile d = read_table_file(dir + "/delay.txt", 2, {"duty_ps"});
        T.dqs_duty_ps = d.scalar("duty_ps");
    }
    T.delay = code_table(dir, "delay.txt", 127, 0, 1e5, {"duty_ps"});
    // Read this channel's edge grid
    {
        std::string path = dir + "/edges_" + channel + ".txt";
        TableFile e = read_table_file(path, 6, {});
        std::set<double> ss, dd;
        std::map<std::pair<double, double>, std::array<double, 4>> m;
        for (auto& r : e.rows) {
            if (r[0] != std::floor(r[0]) || r[1] != std::floor(r[1])) fail(path, "codes not integers");
            for (int k = 2; k < 6; ++k)
                if (r[k] <= 0) fail(path, "edge times must be positive");
            if (!m.emplace(std::make_pair(r[0], r[1]), std::array<double, 4>{r[2], r[3], r[4], r[5]}).second)
                fail(path, "slew " + std::to_string((int)r[0]) + " duty " + std::to_string((int)r[1]) + " listed twice");
            ss.insert(r[0]);
            dd.insert(r[1]);
        }
        T.edges.slew.assign(ss.begin(), ss.end());
        T.edges.duty.assign(dd.begin(), dd.end());
        if (T.edges.slew.size() < 2 || T.edges.duty.size() < 2) fail(path, "fewer than two slew or duty codes");
        if (T.edges.slew.front() != 0 || T.edges.slew.back() != 15 || T.edges.duty.front() != 0 || T.edges.duty.back() != 15)
            fail(path, "must list slew and duty codes 0 and 15");
        if (m.size() == T.edges.slew.size() * T.edges.duty.size()) {
            for (double s : T.edges.slew) {
                T.edges.cell.emplace_back();
                for (double d : T.edges.duty) T.edges.cell.back().push_back(m.at({s, d}));
            }
        } else {
            // Take a cross: every row on one slew line or one duty line
            std::map<double, int> ns, nd;
            for (auto& kv : m) { ns[kv.first.first]++; nd[kv.first.second]++; }
            double s0 = -1, d0 = -1;
            for (auto& kv : ns) if (kv.second == (int)T.edges.duty.size()) s0 = kv.first;
            for (auto& kv : nd) if (kv.second == (int)T.edges.slew.size()) d0 = kv.first;
            if (s0 < 0 || d0 < 0 || m.size() != T.edges.slew.size() + T.edges.duty.size() - 1)
                fail(path, "neither a full slew by duty grid nor a cross through one slew and one duty code (grid hole?)");
            T.edges.cross = true;
            T.edges.s0 = s0;
            T.edges.d0 = d0;
            for (double s : T.edges.slew) T.edges.along_slew.push_back(m.at({s, d0}));
            for (double d : T.edges.duty) T.edges.along_duty.push_back(m.at({s0, d}));
        }
        if (!dd.count(8.0)) fail(path, "must list duty code 8, the pad waves' duty code");
    }
    // Read our pad's waves on this channel and move them by the duty code
    pad_waves(T, dir + "/pad_wave_" + channel + ".txt");
    {
        double end = 0, late = 0;
        for (int s = 0; s < kSlewCodes; ++s) {
            end = std::max({end, T.pad[s].rise.end(), T.pad[s].fall.end()});
            auto e8 = T.edges.at(s, 8);
            for (int d = 0; d < kDutyCodes; ++d) {
                auto e = T.edges.at(s, d);
                T.duty_shift[s][d] = {e[2] - e8[2], e[3] - e8[3]};
                late = std::max({late, T.duty_shift[s][d][0], T.duty_shift[s][d][1]});
            }
        }
        T.pad_reach_ps = end + late;
    }
    // Find our DQS pair's crossings at every code
    for (int s = 0; s < kSlewCodes; ++s)
        for (int d = 0; d < kDutyCodes; ++d)
            T.strobe_cross[s][d] = {pair_crossing(T, s, d, true), pair_crossing(T, s, d, false)};
    // Read the slicer
    {
        TableFile s = read_table_file(dir + "/slicer.txt", 0, {"offset_mv", "sigma_mv", "aperture_ps", "noise_mv", "clk_q_ps"});
        if (!s.rows.empty()) fail(s.path, "rows not expected");
        T.offset_mv = s.scalar("offset_mv");
        T.sigma_mv = s.scalar("sigma_mv");
        T.aperture_ps = s.scalar("aperture_ps");
        T.noise_mv = s.scalar("noise_mv");
        T.clk_q_ps = s.scalar("clk_q_ps");
        if (T.sigma_mv < 0 || T.aperture_ps < 0 || T.noise_mv < 0) fail(s.path, "sigma, aperture and noise must not be negative");
    }
    // Read the channel's pulse responses
    {
        TableFile p = read_table_file(dir + "/pulse_read_" + channel + ".txt", 2, {"v0", "v1"});
        T.rd_v0 = p.scalar("v0");
        T.rd_v1 = p.scalar("v1");
        if (T.rd_v1 <= T.rd_v0) fail(p.path, "v1 must be above v0");
        T.read = wave(p);
        // Check the levels against a run of ones
        double sum = 0;
        for (double t = T.read.start(); t <= T.read.end(); t += T.ui_ps) sum += T.read.at(t);
        double tail = T.read.u.back();
        if (std::fabs(T.rd_v0 + sum - T.rd_v1) > 0.05 * (T.rd_v1 - T.rd_v0) || std::fabs(tail) > 0.02 * (T.rd_v1 - T.rd_v0))
            fail(p.path, "pulse does not settle to v1 - v0 within 5% (sum of cursors " + std::to_string(sum) + " V)");
        if (channel == "long") {
            T.x1 = wave(read_table_file(dir + "/pulse_read_long_x1.txt", 2, {}));
            T.x2 = wave(read_table_file(dir + "/pulse_read_long_x2.txt", 2, {}));
        } else {
            // Keep the short channel free of neighbours
            TableFile z;
            z.path = "no crosstalk";
            for (int k = 0; k < 4; ++k) z.rows.push_back({T.read.start() + k * T.ui_ps, 0.0});
            T.x1 = T.x2 = wave(z);
        }
    }
    {
        TableFile p = read_table_file(dir + "/pulse_write_" + channel + ".txt", 2, {"v0", "v1"});
        T.wr_v0 = p.scalar("v0");
        T.wr_v1 = p.scalar("v1");
        if (T.wr_v1 <= T.wr_v0) fail(p.path, "v1 must be above v0");
        T.write = wave(p);
    }
    {
        TableFile s = read_table_file(dir + "/strobe.txt", 0, {"read_long_ps", "read_short_ps"});
        T.strobe_ps = s.scalar("read_" + channel + "_ps");
        if (T.strobe_ps <= 0) fail(s.path, "strobe flight must be positive");
    }
    return T;
}

}  // namespace condax
