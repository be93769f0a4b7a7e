// Link answers
#include "link.hpp"

#include <algorithm>
#include <cmath>

namespace condax {

int dram_bit(int i, int64_t k) {
    // Hold the line high before the burst
    if (k < 0) return 1;
    static const std::array<uint8_t, 127> seq = [] {
        std::array<uint8_t, 127> s{};
        uint8_t st = 0x7f;
        for (int j = 0; j < 127; ++j) s[j] = prbs7_next(st);
        return s;
    }();
    // Start each DQ at 0x7F; the two aggressors run 40 and 80 bits ahead
    int ahead = i < kBits ? 0 : 40 * (i - kBits + 1);
    return seq[(k + ahead) % 127];
}

Link::Link(const Tables& t, const Knobs& k, uint64_t seed) : knobs(k), T_(t), rng_(seed) {
    // Draw each slicer's offset
    off_zq_ = 1e-3 * (T_.offset_mv + T_.sigma_mv * gauss_(rng_));
    for (int i = 0; i < kBits; ++i) {
        off_e_[i] = 1e-3 * (T_.offset_mv + T_.sigma_mv * gauss_(rng_));
        off_o_[i] = 1e-3 * (T_.offset_mv + T_.sigma_mv * gauss_(rng_));
    }
    for (int i = 0; i < kBits; ++i) {
        low_[i] = {-1e18, T_.vdd, T_.vdd};
        double v0 = T_.dac.at(0) * T_.vdd;
        ve_[i] = {-1e18, v0, v0};
        vo_[i] = {-1e18, v0, v0};
    }
}

bool Link::zq_decision(const Outputs& o) {
    if (knobs.zq_stuck >= 0) return knobs.zq_stuck;
    // Divide the leg against the board's resistor
    double v = 0;
    if (!o.zq_on_b) {
        double r = T_.odt_leg.at(o.odt_code);
        v = knobs.open_zq ? T_.vdd : T_.vdd * T_.rzq / (T_.rzq + r);
    }
    zq_pad_v = v;
    double noise = 1e-3 * T_.noise_mv * gauss_(rng_);
    return v - 0.5 * T_.vdd > off_zq_ + noise;
}

double Link::low_level(const Outputs& o, int i) const {
    if (!o.oe) return T_.vdd;
    // Sum the pull-up conductances
    double rleg = T_.odt_leg.at(o.odt_code);
    double g = 0;
    if (o.odt_en) g += 6.0 / rleg;
    else if (o.odt2_en) g += 2.0 / rleg;
    if (o.dram_cmd == 1) g += 1.0 / T_.dram_ohm;
    double rpd = T_.pulldown.at(o.pd_code[i]);
    return T_.vdd * rpd * g / (1.0 + rpd * g);
}

const Outputs& Link::tx_at(int64_t m) const {
    for (auto it = tx_.rbegin(); it != tx_.rend(); ++it)
        if (it->n <= m) return it->o;
    return tx_.front().o;
}

double Link::low_at(int i, double t) const {
    // Settle the low level by round trips
    const Level& L = low_[i];
    if (t < L.t) return L.from;
    if (L.from == L.to) return L.to;
    double n = std::floor((t - L.t) / (2.0 * T_.strobe_ps));
    return L.to + (L.from - L.to) * std::pow(rho_[i], std::min(n, 60.0));
}

double Link::pad_v(int i, double t) const {
    const double ui = T_.ui_ps;
    double low = low_at(i, t), swing = T_.vdd - low;
    auto bit = [&](int64_t g, const Outputs*& o) {
        int64_t m = (int64_t)std::floor((double)g / 16.0);
        o = &tx_at(m);
        if (!o->oe) return 1;
        return (int)((o->tx_d[i] >> (g - 16 * m)) & 1);
    };
    // Take the last edge launched by t and the settled level before the waves' reach
    int64_t g1 = (int64_t)std::floor((t - kTxLatency) / ui);
    int64_t g0 = g1 - (int64_t)std::ceil(T_.pad_reach_ps / ui);
    const Outputs* o = nullptr;
    int b = bit(g0, o);
    double v = b ? T_.vdd : low;
    // Add each edge's wave, moved by its duty code
    for (int64_t g = g0 + 1; g <= g1; ++g) {
        int nb = bit(g, o);
        if (nb == b) continue;
        bool rise = nb > b;
        double a = T_.edge_wave(o->slew[i], o->duty[i], rise, t - (g * ui + kTxLatency));
        v += swing * (rise ? a : a - 1.0);
        b = nb;
    }
    return v;
}

double Link::read_v(int i, double t) const {
    const double ui = T_.ui_ps;
    for (auto it = bursts_.rbegin(); it != bursts_.rend(); ++it) {
        const Burst& B = *it;
        // Superpose the pulse responses
        auto sum = [&](const Wave& p, int bi) {
            double s = 0;
            int64_t k0 = (int64_t)std::ceil((t - B.start - p.end()) / ui);
            int64_t k1 = (int64_t)std::floor((t - B.start - p.start()) / ui);
            for (int64_t k = k0; k <= k1; ++k) {
                double launch = B.start + k * ui;
                int b = launch >= B.stop ? 1 : dram_bit(bi, k);
                if (b) s += p.at(t - launch);
            }
            return s;
        };
        return T_.rd_v0 + sum(T_.read, i) + sum(T_.x1, kBits) + sum(T_.x2, kBits + 1);
    }
    return T_.vdd;
}

double Link::dram_driving_dq(double t) const {
    double flight = T_.strobe_ps;
    for (const Burst& B : bursts_)
        if (t >= B.pre + flight && t < B.stop + kPostambleCycles * kCycle + flight) return true;
    return false;
}

bool Link::dram_strobe(double t) const { return dram_driving_dq(t); }

double Link::vref_v(int i, bool odd, double t) const {
    const Level& L = odd ? vo_[i] : ve_[i];
    if (t < L.t) return L.from;
    double tau = kDacSettleNs * 1e3 / std::log(126.0);
    return L.to + (L.from - L.to) * std::exp(-(t - L.t) / tau);
}

void Link::strobe_crossings(int64_t n, const Outputs& o) {
    const double ui = T_.ui_ps, T0 = n * kCycle;
    // Launch our own strobe with the words, crossing as the pair's waves do
    if (o.dqs_oe && o.dqs_ph != 3) {
        const auto& x = T_.strobe_at(o.slew[0], o.duty[0]);
        double base = T0 + kTxLatency;
        for (int j = 0; j < 8; ++j) {
            double r, f;
            if (o.dqs_ph == 0) { r = (2 * j + 0.5) * ui; f = (2 * j + 1.5) * ui; }
            else if (o.dqs_ph == 1) { r = 2 * j * ui; f = (2 * j + 1) * ui; }
            else { r = (2 * j + 1) * ui; f = (2 * j + 2) * ui; }
            cross_.push_back({base + r + x[0], true});
            cross_.push_back({base + f + x[1], false});
        }
    }
    // Add the DRAM's strobe arriving this cycle
    for (const Burst& B : bursts_) {
        double a = T0 - T_.strobe_ps, b = T0 + kCycle - T_.strobe_ps;
        int64_t k0 = std::max<int64_t>(0, (int64_t)std::ceil((a - B.start) / ui));
        for (int64_t k = k0;; ++k) {
            double launch = B.start + k * ui;
            if (launch >= b || launch >= B.stop) break;
            cross_.push_back({launch + T_.strobe_ps, k % 2 == 0});
        }
    }
    std::stable_sort(cross_.begin(), cross_.end(), [](const Crossing& x, const Crossing& y) { return x.t < y.t; });
    // Drop a fall and a rise at one instant: the pair never crossed
    for (size_t j = 0; j + 1 < cross_.size();) {
        if (cross_[j + 1].t - cross_[j].t < 0.5 && cross_[j].rise != cross_[j + 1].rise)
            cross_.erase(cross_.begin() + j, cross_.begin() + j + 2);
        else
            ++j;
    }
}

void Link::emit(double t) {
    Event e{t, r_, q_};
    ev_.push_back(e);
}

void Link::sample(const Sample& s) {
    ++samples;
    if (log_edges) edges.push_back({s.t, s.d});
    double t = s.t + kRjPs * gauss_(rng_);
    std::array<uint8_t, kBits> dec{};
    for (int i = 0; i < kBits; ++i) {
        double v = dram_driving_dq(t) ? read_v(i, t) : pad_v(i, t);
        double thr = vref_v(i, !s.d, t) + offset_v(i, !s.d);
        double noise = 1e-3 * T_.noise_mv * gauss_(rng_);
        dec[i] = v + noise > thr;
        if (i == 0 && s.d && knobs.slicer_stuck >= 0) dec[i] = (uint8_t)knobs.slicer_stuck;
    }
    if (s.d) {
        qe_ = dec;
        if (!o_.rd_rst_b) return;
        for (int i = 0; i < kBits; ++i) so_[i] = (uint8_t)((so_[i] >> 1) | (qo_[i] << 3));
        // Count the frame on dqs_d
        if (!started_) {
            started_ = true;
            cnt_ = 0;
        } else if ((cnt_ = (cnt_ + 1) % 4) == 0) {
            for (int i = 0; i < kBits; ++i) {
                uint8_t w = q_[i] & 0xaa;
                for (int k = 0; k < 4; ++k) w |= (uint8_t)(((se_[i] >> k) & 1) << (2 * k));
                q_[i] = w;
            }
            odd_load_ = true;
            emit(s.t);
        }
    } else {
        qo_ = dec;
        if (!o_.rd_rst_b) return;
        for (int i = 0; i < kBits; ++i) se_[i] = (uint8_t)((se_[i] >> 1) | (qe_[i] << 3));
        bool changed = false;
        if (odd_load_) {
            for (int i = 0; i < kBits; ++i) {
                uint8_t w = q_[i] & 0x55;
                for (int k = 0; k < 4; ++k) w |= (uint8_t)(((so_[i] >> k) & 1) << (2 * k + 1));
                q_[i] = w;
            }
            odd_load_ = false;
            changed = true;
        }
        // Toggle rclk from the divider
        bool r = started_ && (cnt_ == 1 || cnt_ == 2);
        if (r != r_) { r_ = r; changed = true; }
        if (changed) emit(s.t);
    }
}

void Link::cycle(int64_t n, const Outputs& o) {
    const double T0 = n * kCycle, T1 = T0 + kCycle;
    prev_ = n_ < 0 ? Outputs{} : o_;
    o_ = o;
    n_ = n;
    tx_.push_back({n, o});
    while (tx_.size() > 6) tx_.pop_front();
    // Settle levels and Vref
    for (int i = 0; i < kBits; ++i) {
        double to = low_level(o, i);
        if (to != low_[i].to) {
            // Ring in high impedance, step when terminated
            double t = T0 + kTxLatency;
            low_[i] = {t, o.dram_cmd == 0 ? low_at(i, t) : to, to};
        }
        for (int odd = 0; odd < 2; ++odd) {
            Level& L = odd ? vo_[i] : ve_[i];
            double to_v = T_.dac.at(odd ? o.vref_o[i] : o.vref_e[i]) * T_.vdd;
            if (to_v != L.to) L = {T0, vref_v(i, odd, T0), to_v};
        }
    }
    // Take each bit's source reflection
    for (int i = 0; i < kBits; ++i) {
        double rleg = T_.odt_leg.at(o.odt_code), g = 0;
        if (o.odt_en) g += 6.0 / rleg;
        else if (o.odt2_en) g += 2.0 / rleg;
        double rs = 1.0 / (g + 1.0 / T_.pulldown.at(o.pd_code[i]));
        rho_[i] = (rs - kZ0) / (rs + kZ0);
    }
    // Start or stop a read burst
    if (o.dram_cmd == 2 && prev_.dram_cmd != 2) {
        double pre = T0 + knobs.dram_phase_ps;
        bursts_.push_back({pre, pre + kDramLatency + kPreambleCycles * kCycle, std::numeric_limits<double>::infinity()});
    } else if (o.dram_cmd != 2 && prev_.dram_cmd == 2 && !bursts_.empty()) {
        Burst& B = bursts_.back();
        B.stop = std::max(B.start, T0 + knobs.dram_phase_ps);
    }
    while (bursts_.size() > 2 && bursts_.front().stop + (kPostambleCycles + 2) * kCycle + T_.strobe_ps + 20000 < T0) bursts_.erase(bursts_.begin());
    // Reset the deserialiser
    if (!o.rd_rst_b) {
        started_ = false;
        cnt_ = 0;
        odd_load_ = false;
        se_.fill(0);
        so_.fill(0);
        bool any = r_;
        for (auto q : q_) any = any || q;
        r_ = false;
        q_.fill(0);
        if (any) emit(T0);
    }
    // Make runt edges at gate and code changes
    double dly = delay_ps(o.dqs_code);
    if (o.dqs_en && !prev_.dqs_en && strobe_high_) { samp_.push_back({T0 + dly, true, true}); ++runt_edges; }
    if (!o.dqs_en && prev_.dqs_en && strobe_high_) { samp_.push_back({T0 + dly + T_.dqs_duty_ps, false, true}); ++runt_edges; }
    if (o.dqs_en && prev_.dqs_en && o.dqs_code != prev_.dqs_code) { samp_.push_back({T0 + dly, true, true}); ++runt_edges; }
    if (n == knobs.slip_at && o.dqs_en) { samp_.push_back({T0 + 0.37 * kCycle + dly, true, true}); ++runt_edges; }
    // Take the strobe crossings of this cycle
    strobe_crossings(n, o);
    bool ours = o.dqs_oe, theirs = dram_strobe(T0 + 0.5 * kCycle);
    if (ours == theirs && o.dqs_en && (ours || cross_.empty() || cross_.front().t >= T1)) {
        // Toggle at random: nobody, or both, drive the pair
        int k = std::uniform_int_distribution<int>(0, 2)(rng_);
        for (int j = 0; j < k; ++j) {
            double t = T0 + std::uniform_real_distribution<double>(0, kCycle)(rng_);
            strobe_high_ = !strobe_high_;
            samp_.push_back({t + dly + (strobe_high_ ? 0 : T_.dqs_duty_ps), strobe_high_, true});
            ++noise_edges;
        }
    }
    while (!cross_.empty() && cross_.front().t < T1) {
        Crossing c = cross_.front();
        cross_.pop_front();
        if (ours && theirs) continue;
        strobe_high_ = c.rise;
        if (o.dqs_en) samp_.push_back({c.t + dly + (c.rise ? 0 : T_.dqs_duty_ps), c.rise, false});
    }
    write_sampler(n);
    // Decide the samples of this cycle
    std::sort(samp_.begin(), samp_.end(), [](const Sample& x, const Sample& y) { return x.t < y.t; });
    size_t k = 0;
    for (; k < samp_.size() && samp_[k].t < T1; ++k) sample(samp_[k]);
    samp_.erase(samp_.begin(), samp_.begin() + k);
}

double Link::dram_v(int i, double t) const {
    // Superpose our launched ones at the DRAM pad
    const Wave& p = T_.write;
    const double ui = T_.ui_ps;
    double v = T_.wr_v0;
    int64_t g0 = (int64_t)std::floor((t - kTxLatency - p.end()) / ui), g1 = (int64_t)std::ceil((t - kTxLatency - p.start()) / ui);
    for (int64_t g = g0; g <= g1; ++g) {
        int64_t m = (int64_t)std::floor((double)g / 16.0);
        const Outputs& o = tx_at(m);
        int b = o.oe ? (int)((o.tx_d[i] >> (g - 16 * m)) & 1) : 1;
        if (b) v += p.at(t - (g * ui + kTxLatency));
    }
    return v;
}

void Link::write_sampler(int64_t n) {
    // Judge the words of two cycles back, whose neighbours are all launched
    int64_t m = n - 2;
    if (m < 0 || tx_.front().n > m) return;
    const Outputs& o = tx_at(m);
    if (!(o.oe && o.dqs_oe && o.dqs_ph == 0 && o.dram_cmd == 1)) {
        wr_seen_.fill(0);
        return;
    }
    // Sample at our strobe's crossing at the DRAM: mid-bit, the pair's crossing, flight
    const auto& x = T_.strobe_at(o.slew[0], o.duty[0]);
    for (int j = 0; j < 16; ++j) {
        double t = m * kCycle + kTxLatency + (j + 0.5) * T_.ui_ps + x[j % 2] + T_.strobe_ps;
        for (int i = 0; i < kBits; ++i) {
            int b = dram_v(i, t) > kDramVref * T_.vdd;
            wr_hist_[i] = (wr_hist_[i] << 1) | (uint32_t)b;
            if (++wr_seen_[i] > 7) {
                ++write_bits;
                write_errors += b != (int)(((wr_hist_[i] >> 7) ^ (wr_hist_[i] >> 6)) & 1);
            }
        }
    }
}

std::vector<Event> Link::take(double t) {
    std::vector<Event> out;
    while (!ev_.empty() && ev_.front().t < t) {
        out.push_back(ev_.front());
        ev_.pop_front();
    }
    return out;
}

}  // namespace condax
