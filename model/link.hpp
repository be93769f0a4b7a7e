// Link answers
#pragma once
#include <array>
#include <cstdint>
#include <deque>
#include <limits>
#include <random>
#include <vector>

#include "tables.hpp"

namespace condax {

constexpr int kBits = 8;
constexpr double kCycle = 10000.0;   // clk period, ps
constexpr double kTxLatency = 10000.0;   // word captured at one clk edge, sent the next cycle
constexpr double kDramLatency = 10000.0;   // one cycle more of preamble before the first launch
constexpr int kPreambleCycles = 4;   // static preamble before a read burst's first edge
constexpr int kPostambleCycles = 4;   // static postamble after it, then the pair is undriven
constexpr double kZ0 = 40.0;   // the board's line impedance
constexpr double kDacSettleNs = 100.0;   // the DAC's settling budget to 0.5 LSB
constexpr double kRjPs = 2.0;   // random jitter, rms
constexpr double kDramVref = 0.75;   // the DRAM's write sampler, of VDDQ

// What the logic drives, one clk cycle
struct Outputs {
    std::array<uint16_t, kBits> tx_d{};
    bool oe = false, odt_en = false, odt2_en = false;
    std::array<int, kBits> pd_code{}, slew{}, duty{}, vref_e{}, vref_o{};
    int odt_code = 0;
    bool zq_on_b = true;
    int dqs_ph = 3;
    bool dqs_oe = false, dqs_odt_en = false, dqs_en = false;
    int dqs_code = 0;
    bool rd_rst_b = false;
    int dram_cmd = 0;
};

// What the link answers, at a time inside a cycle
struct Event {
    double t;
    bool rclk;
    std::array<uint8_t, kBits> rq;
};

// Faults and sweeps a case sets
struct Knobs {
    bool open_zq = false;
    int zq_stuck = -1;   // -1 free, else the comparator's fixed decision
    int slicer_stuck = -1;   // bit 0 even slicer's fixed decision
    double insertion_ps = 0;   // added to every delay code
    double dram_phase_ps = 0;   // DRAM launch against clk, latched at each burst
    int64_t slip_at = -1;   // cycle at which a runt dqs_d edge is forced, gate open
};

class Link {
public:
    Link(const Tables& t, const Knobs& k, uint64_t seed);

    // ZQ comparator decision on the pad driven by o
    bool zq_decision(const Outputs& o);
    // Advance one cycle: the logic drives o from T = n kCycle
    void cycle(int64_t n, const Outputs& o);
    // Take the events before time t, in time order
    std::vector<Event> take(double t);

    Knobs knobs;
    // Counters for the bench
    int64_t runt_edges = 0, noise_edges = 0, samples = 0;
    // The DRAM's write sampler: bits taken and PRBS7 recurrence errors, all DQ
    int64_t write_bits = 0, write_errors = 0;
    double dram_v(int i, double t) const;
    // Slicer clock edges, when logged: time and true for dqs_d
    bool log_edges = false;
    std::vector<std::pair<double, bool>> edges;
    double zq_pad_v = 0;

    // Pad level of bit i at time t (public for tests)
    double pad_v(int i, double t) const;
    double read_v(int i, double t) const;
    double vref_v(int i, bool odd, double t) const;
    double offset_v(int i, bool odd) const { return odd ? off_o_[i] : off_e_[i]; }

private:
    struct Crossing { double t; bool rise; };
    struct Sample { double t; bool d; bool runt; };
    struct Burst { double pre, start, stop; };   // preamble, first bit and end at the DRAM
    struct Level { double t = -1e18; double from = 0, to = 0; };

    const Tables& T_;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double off_zq_ = 0;
    std::array<double, kBits> off_e_{}, off_o_{};

    int64_t n_ = -1;
    Outputs o_, prev_;
    // Tx history: cycle -> words, and the levels that went with it
    struct TxWord { int64_t n; Outputs o; };
    std::deque<TxWord> tx_;
    std::array<Level, kBits> low_;   // settling low level of each bit
    std::array<Level, kBits> ve_, vo_;   // settling Vref of each slicer
    std::array<double, kBits> rho_{};   // source reflection in high impedance
    std::vector<Burst> bursts_;
    bool strobe_high_ = false;   // differential state at the pads
    std::deque<Crossing> cross_;
    std::vector<Sample> samp_;
    std::deque<Event> ev_;
    // Deserialiser
    bool started_ = false, r_ = false, odd_load_ = false;
    int cnt_ = 0;
    std::array<uint8_t, kBits> qe_{}, qo_{}, se_{}, so_{}, q_{};
    // Write sampler history of each DQ, newest in bit 0
    std::array<uint32_t, kBits> wr_hist_{};
    std::array<int, kBits> wr_seen_{};
    void write_sampler(int64_t n);

    const Outputs& tx_at(int64_t m) const;
    double low_level(const Outputs& o, int i) const;
    double low_at(int i, double t) const;
    double dram_driving_dq(double t) const;
    bool dram_strobe(double t) const;
    double delay_ps(int code) const { return T_.delay.at(code) + knobs.insertion_ps; }
    void strobe_crossings(int64_t n, const Outputs& o);
    void sample(const Sample& s);
    void emit(double t);
};

// PRBS7, x^7 + x^6 + 1
inline uint8_t prbs7_next(uint8_t& s) {
    uint8_t b = ((s >> 6) ^ (s >> 5)) & 1;
    s = (uint8_t)(((s << 1) | b) & 0x7f);
    return b;
}

// Bit k of DQ i's read burst; i = 8 and 9 are the two aggressors
int dram_bit(int i, int64_t k);

}  // namespace condax
