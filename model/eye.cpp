// Statistical eye
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "link.hpp"

namespace condax {

double ber_of_q(double q) { return 0.5 * std::erfc(q / std::sqrt(2.0)); }

double q_of_ber(double ber) {
    if (!(ber > 0 && ber < 0.5)) throw std::invalid_argument("ber outside (0, 0.5)");
    // Bisect the Gaussian tail
    double lo = 0, hi = 40;
    for (int k = 0; k < 200; ++k) {
        double m = 0.5 * (lo + hi);
        (ber_of_q(m) > ber ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

size_t worst_index(const std::vector<double>& v) {
    if (v.empty()) throw std::invalid_argument("no values to pick a worst from");
    size_t w = 0;
    for (size_t i = 1; i < v.size(); ++i)
        if (v[i] < v[w]) w = i;
    return w;
}

EyeEdge pulse_eye(const Wave& p, const std::vector<const Wave*>& xt, double v0, double vth, double ui) {
    // Worst one and worst zero at phase t
    auto curves = [&](double t, double& w1, double& w0) {
        double lo = 0, hi = 0;
        int64_t k0 = (int64_t)std::floor((t - p.end()) / ui), k1 = (int64_t)std::ceil((t - p.start()) / ui);
        for (int64_t k = k0; k <= k1; ++k) {
            if (k == 0) continue;
            double c = p.at(t - k * ui);
            lo += std::min(0.0, c);
            hi += std::max(0.0, c);
        }
        for (const Wave* x : xt) {
            int64_t j0 = (int64_t)std::floor((t - x->end()) / ui), j1 = (int64_t)std::ceil((t - x->start()) / ui);
            for (int64_t k = j0; k <= j1; ++k) {
                double c = x->at(t - k * ui);
                lo += std::min(0.0, c);
                hi += std::max(0.0, c);
            }
        }
        w1 = v0 + p.at(t) + lo;
        w0 = v0 + hi;
    };
    auto open = [&](double t) {
        double w1, w0;
        curves(t, w1, w0);
        return std::min(w1 - vth, vth - w0);
    };
    // Find the widest vertical opening
    const double step = 0.5;
    double peak = 0;
    for (double v : p.u) peak = std::max(peak, v);
    double tc = p.start(), best = -1e9;
    for (double t = p.start(); t <= p.end(); t += step) {
        if (p.at(t) < 0.5 * peak) continue;
        double m = open(t);
        if (m > best) { best = m; tc = t; }
    }
    EyeEdge e;
    if (best <= 0) { e.left = e.right = tc; return e; }
    // Walk out to each closing edge
    auto edge = [&](double dir) {
        double t = tc;
        while (std::fabs(t - tc) < ui && open(t + dir * step) > 0) t += dir * step;
        double a = open(t), b = open(t + dir * step);
        return t + dir * step * a / (a - b);
    };
    e.left = edge(-1);
    e.right = edge(+1);
    auto slope = [&](double t) {
        double h = 1.0;
        return std::fabs(open(t + h) - open(t - h)) / (2 * h);
    };
    e.slope_left = slope(e.left);
    e.slope_right = slope(e.right);
    return e;
}

PrbsEye prbs_eye(const Tables& T, double vth) {
    const double ui = T.ui_ps;
    const Wave& p = T.read;
    // Find the main cursor
    size_t ipk = 0;
    for (size_t i = 1; i < p.u.size(); ++i)
        if (p.u[i] > p.u[ipk]) ipk = i;
    double tpk = p.start() + ipk * p.dt;
    // Superpose one PRBS7 period at each phase
    auto level = [&](double phi, int k) {
        double v = T.rd_v0;
        auto add = [&](const Wave& w, int src) {
            int64_t j0 = (int64_t)std::floor((phi + k * ui - w.end()) / ui), j1 = (int64_t)std::ceil((phi + k * ui - w.start()) / ui);
            for (int64_t j = j0; j <= j1; ++j)
                if (dram_bit(src, ((j % 127) + 127) % 127)) v += w.at(phi + (k - j) * ui);
        };
        add(p, 0);
        add(T.x1, kBits);
        add(T.x2, kBits + 1);
        return v;
    };
    PrbsEye e;
    double run = 0, best_h = -1e9;
    for (double phi = tpk - ui; phi <= tpk + ui; phi += 1.0) {
        double lo1 = 1e9, hi0 = -1e9;
        for (int k = 0; k < 127; ++k) {
            double v = level(phi, k);
            if (dram_bit(0, k)) lo1 = std::min(lo1, v);
            else hi0 = std::max(hi0, v);
        }
        best_h = std::max(best_h, lo1 - hi0);
        run = (lo1 > vth && hi0 < vth) ? run + 1.0 : 0.0;
        e.width = std::max(e.width, run);
    }
    e.height = best_h;
    return e;
}

Window slicer_window(const Tables& T, double vth, double dac_step_v, double instant_ps) {
    Window w;
    const double ui = T.ui_ps, q = q_of_ber(kBer);
    EyeEdge isi = pulse_eye(T.read, {}, T.rd_v0, vth, ui);
    EyeEdge all = pulse_eye(T.read, {&T.x1, &T.x2}, T.rd_v0, vth, ui);
    w.isi_width = isi.width();
    w.xtalk = isi.width() - all.width();
    // Gaussian tails at the error rate
    w.rj = 2 * q * kRjPs;
    w.aperture = T.aperture_ps;
    double dv = q * 1e-3 * T.noise_mv + 0.5 * dac_step_v;
    w.noise_dac = (all.slope_left > 0 ? dv / all.slope_left : ui) + (all.slope_right > 0 ? dv / all.slope_right : ui);
    w.duty = std::fabs(T.dqs_duty_ps);
    w.half_step = 0.5 * T.delay.max_step();
    // Fold the trained instant into this eye
    w.centre = all.centre();
    w.instant = instant_ps - ui * std::round((instant_ps - w.centre) / ui);
    w.centring = 2 * std::fabs(w.instant - w.centre);
    if (all.width() <= 0) w.noise_dac = 0;
    // A window is never below zero
    w.window_ps = std::max(0.0, w.isi_width - w.xtalk - w.rj - w.aperture - w.noise_dac - w.duty - w.half_step - w.centring);
    w.window_ui = w.window_ps / ui;
    return w;
}

}  // namespace condax
