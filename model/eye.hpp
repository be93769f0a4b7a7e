// Statistical eye
#pragma once
#include <vector>

#include "tables.hpp"

namespace condax {

// Q at a bit error rate: ber = erfc(Q / sqrt 2) / 2
double q_of_ber(double ber);
double ber_of_q(double q);

// Index of the smallest value, the first on a tie
size_t worst_index(const std::vector<double>& v);

// Eye of a pulse at one threshold
struct EyeEdge {
    double left = 0, right = 0;   // open from left to right, ps from launch
    double slope_left = 0, slope_right = 0;   // V/ps of the closing curve
    double width() const { return right - left; }
    double centre() const { return 0.5 * (left + right); }
};

// Worst-case eye by peak distortion: each cursor and each aggressor at its worst
EyeEdge pulse_eye(const Wave& p, const std::vector<const Wave*>& xt, double v0, double vth, double ui);

// Eye of the DRAM's PRBS7 read at one threshold, no noise or jitter
struct PrbsEye {
    double width = 0;   // ps, the longest open run of sampling phases
    double height = 0;   // V, at the best phase
};
PrbsEye prbs_eye(const Tables& T, double vth);

// Window terms, ps, as the budget lists them
struct Window {
    double isi_width = 0, xtalk = 0, rj = 0, aperture = 0, noise_dac = 0, duty = 0, half_step = 0, centring = 0;
    double window_ps = 0, window_ui = 0, centre = 0, instant = 0;
    double centring_max = 0;   // the largest over the slicers, set by the caller
};

// Window of one slicer at its trained threshold and instant
Window slicer_window(const Tables& T, double vth, double dac_step_v, double instant_ps);

constexpr double kBer = 1e-12;

}  // namespace condax
