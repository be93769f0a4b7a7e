// Corner tables
#pragma once
#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace condax {

// Raise on any unreadable table
struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One parsed file: scalars and rows
struct TableFile {
    std::string path;
    std::map<std::string, std::string> scalars;
    std::vector<std::vector<double>> rows;
    double scalar(const std::string& key) const;
    std::string text(const std::string& key) const;
};

// Parse one file with a fixed column count
TableFile read_table_file(const std::string& path, size_t ncol,
                          const std::vector<std::string>& keys);

// Value against an integer code, linear between listed codes
struct CodeTable {
    std::vector<double> code, value;
    double at(double c) const;
    double max_step() const;
};

// Sampled waveform, zero outside its span unless held
struct Wave {
    std::vector<double> t, v;
    double dt = 0;   // uniform resampling step, ps
    std::vector<double> u;   // resampled values from t.front()
    bool hold = false;   // hold the first and last values outside the span
    double at(double tt) const;
    double start() const { return t.front(); }
    double end() const { return t.back(); }
};

// Edge times on a slew by duty grid, or a cross through one point
struct EdgeTable {
    std::vector<double> slew, duty;
    // Grid: [is][id] -> rise, fall, tpd_rise, tpd_fall
    std::vector<std::vector<std::array<double, 4>>> cell;
    // Cross: each axis at the other's centre code, added about the centre
    bool cross = false;
    double s0 = 0, d0 = 0;
    std::vector<std::array<double, 4>> along_slew, along_duty;
    std::array<double, 4> at(double s, double d) const;
};

// Our pad's edges at one slew code, duty code 8, on the loaded channel
struct PadWave {
    Wave rise, fall;   // fraction of the settled swing after the data edge, held outside
    double rise_ps = 0, fall_ps = 0;   // 20 to 80% times
    double tpd_rise_ps = 0, tpd_fall_ps = 0;   // data edge to 50%
};

constexpr int kSlewCodes = 16, kDutyCodes = 16;

// One corner's tables
struct Tables {
    std::string dir, name;
    double vdd = 0, temp = 0, rzq = 0, dram_ohm = 0, ui_ps = 0;
    CodeTable odt_leg, pulldown, dac, delay;
    double dqs_duty_ps = 0;
    EdgeTable edges;
    // Our pad's edges: waves per slew code, moved by the duty code
    std::array<PadWave, kSlewCodes> pad;
    std::array<std::array<std::array<double, 2>, kDutyCodes>, kSlewCodes> duty_shift{};   // rise, fall
    double pad_reach_ps = 0;   // latest time after a data edge at which a shifted wave still moves
    // Our DQS pair's steady crossings after DQS_t's rising and falling data edges
    std::array<std::array<std::array<double, 2>, kDutyCodes>, kSlewCodes> strobe_cross{};   // rise, fall
    // Rise and fall 20 to 80%, rise and fall data-to-pad delay, all ps
    std::array<double, 4> edge_at(int slew, int duty) const;
    // One edge's wave x ps after its data edge, moved by the duty code, settled past its span
    double edge_wave(int slew, int duty, bool rise, double x) const;
    // Our DQS pair's rising and falling crossings after their data edges
    const std::array<double, 2>& strobe_at(int slew, int duty) const;
    double offset_mv = 0, sigma_mv = 0, aperture_ps = 0, noise_mv = 0, clk_q_ps = 0;
    // The read channel: pulse, neighbours, levels, strobe flight
    std::string channel;
    Wave read, x1, x2;
    double rd_v0 = 0, rd_v1 = 0;
    double strobe_ps = 0;
    // The write on the same channel: our data input to the DRAM pad
    Wave write;
    double wr_v0 = 0, wr_v1 = 0;
};

Tables load_tables(const std::string& dir, const std::string& channel = "long");

// Our DQS pair's steady crossing after a DQS_t data edge, from the loaded pad waves
double pair_crossing(const Tables& T, int slew, int duty, bool rising);

}  // namespace condax
