// bus.hpp: Bus, the whole 16-bit bus and the forwarded clock, and LinkResponses, the pulse responses
// that Driver, Channel, RxFrontEnd and Slicer make together.
//
// Equations. For a unit trapezoid of the driver's EMF on line l (Driver), the receiver pad of bit i
// sees  p_il(t) = IFFT[ H_l(f) R(f) ](t)  with H_l from Channel: l = i (through, TV -> RV), l = i-1
// (TA1 -> RV) and l = i+1 (TA2 -> RV): the far-end crosstalk of each neighbour together with its
// near-end crosstalk reflected off the victim's high-impedance source (one nodal solution holds both).
// Bits further than one away are not coupled (the ladder couples A1 and A2 by K^2 only). The front
// end's output and the slicer's view of it are  q = IFFT[H R FE(f)]  and  q_a = IFFT[H R FE(f) Ap(f)].
//   pad_i(t)  = fe_lift_v + sum_l sum_k L_lk p_il(t - t_lk)
//   y_i(t)    = fe_offset_v + sum_l sum_k L_lk q_il(t - t_lk)
//   decision of bit i's slicer at edge m: y_a,i(t_s) + n > trip (Slicer), with
//   t_s = ClockPath edge (CKD rising / CKDB rising at the bit's code) + slc_aperture_s + clock skew + j,
//   t_lk = T_FIRST_BIT + k UI + drv_delay_s + skew_l  (docs/interfaces.md; skews from the case file),
//   L_lk = a_lk drv_vs_v + |a_lk| drv_asym_v (a = +1, -1, or 0 while idle or for a dead line),
//   n ~ N(0, (fe_gain noise_rms_v)^2) (noise_rms_v referred to the pad), j ~ N(0, jitter_rms_s^2),
// both from one std::mt19937_64 seeded by the run's seed; the per-bit offsets and skews drawn from
// N(0, sigma^2) of the case file with its own fixed spread_seed. Responses are sampled every 1 ps over
// 16.384 ns (the pulse has decayed below 1e-4 of its peak by then), read by linear interpolation.
// One byte period a step (jm_step_byte): bits 8n..8n+7 of each line leave, then the decisions of
// receive byte n - latency are made: rising edges 4r..4r+3 (even slicer) and the falling edges after
// them (odd slicer), interleaved E O E O..., Q0 first. The latency (bytes) is fixed when the bus is
// made, so that every sample of that byte lies before the last bit launched, whatever the codes.
// A bit's receive path can be made longer than this (case file rx_delay_ui, d whole UI): its decisions
// then reach jm_get_rx d UI later, rx byte n holding decisions 8n - d .. 8n + 7 - d of the bit's stream
// (0 before the first), so that the byte boundary moves by d mod 8 bits and d div 8 bytes are added, as
// a deserialiser woken in another counter state or a retiming register would; the slicers' own read-back
// (jm_get_slicer_q) is not delayed.
// With no forwarded clock (case clock_dead) or at a dead delay code of the bit (dly_dead_codes) the
// bit's slicers never fire: both hold their last decisions, nothing of the bit is compared, and its
// worst margin is -inf (best_dly never picks it).
#pragma once
#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "blocks.hpp"
#include "channel.hpp"
#include "params.hpp"

namespace jiroa {

struct LinkResponses {
    enum Line { kOwn, kA1, kA2, kLines };      // kA1: the neighbour at TA1 (bit i-1), kA2: bit i+1
    std::array<Sampled, kLines> pad, fe, slc;  // at the pad, the front-end output, through the aperture
    Sampled next_a1;                           // TA1 -> TV: near-end crosstalk at the victim's own pad
    Sampled clk_pad;                           // TCK -> RCK: the clock line's pad
    double dc_through = 0;                     // H_through(0)
    static LinkResponses make(const Params& p, const Channel& ch, int n = 16384, double dt = 1e-12,
                              double t0 = 2e-9);
};

class Bus {
public:
    Bus(const Params& p, const CaseFile& c, const Channel& ch, std::uint64_t seed);

    // jm_* semantics (docs/interfaces.md)
    void set_codes(int bit, int trim_e, int trim_o, int dly);
    void set_idle(bool idle) { idle_ = idle; }
    void put_tx(int bit, int byte);
    void step_byte();
    int rx(int bit) const;
    int slicer_q(int bit) const;
    int best_dly(int bit) const;             // the passing code of the largest timing margin; -1 when none passes
    int best_trim(int bit, int slicer) const;// 7-bit pin code
    // the offset search's view of one slicer (docs/interfaces.md): the trip point at a trim pin code less
    // the idle front-end output, V at the slicer input (positive: the idle level reads 0); and the level
    // resolution of a count of n_dec decisions against N/2 at z sigma of that count (below)
    double trim_residual_v(int bit, int slicer, int code) const;
    double trim_resolution_v(int n_dec, double z) const;

    // for the command-line tool and the tests
    const LinkResponses& responses() const { return r_; }
    const ClockPath& clock() const { return clock_; }
    const Params& params() const { return p_; }
    const CaseFile& case_file() const { return c_; }
    const Slicer& slicer() const { return slicer_; }
    const Driver& driver() const { return drv_; }
    int latency_bytes() const { return latency_; }
    double peak_delay_s() const { return t_peak_; }
    double bit_offset(int bit, int slicer) const { return off_[bit][slicer]; }
    double bit_skew(int bit) const { return skew_[bit]; }
    int dly_code(int bit) const { return bit_[bit].dly_stuck >= 0 ? bit_[bit].dly_stuck : dly_[bit]; }
    // noise-free sampling instant of bit's slicer (0 even, 1 odd) at clock edge m with delay code
    double sample_time(int bit, int slicer, int m, int code) const;
    // Per unit level: the taps c_lj of each line at sampling instant t (y = sum_l sum_j L_l,(k_l - j) c_lj),
    // and the launch index k_l of tap 0; `main` is the own line's tap with the largest |c|.
    struct Taps {
        std::array<std::vector<double>, LinkResponses::kLines> c;
        std::array<long, LinkResponses::kLines> k0{};
        std::array<bool, LinkResponses::kLines> present{};
        int main = 0;
    };
    Taps taps(int bit, double t) const;
    // worst-case (peak-distortion) margin at the slicer input of bit's slicer at trim index s and
    // delay code, noise-free, over every pattern of the own line and both neighbours
    double worst_margin(int bit, int slicer, int code, int s) const;
    // the same with both sampling instants moved by shift_s (the timing window of best_dly)
    double worst_margin_shifted(int bit, int slicer, int code, int s, double shift_s) const;

    // error counting of the bus run (bits sent against decisions, by the timing of the main tap)
    void count_errors(bool on) { counting_ = on; }
    long errors(int bit) const { return errors_[bit]; }
    long compared(int bit) const { return compared_[bit]; }

private:
    static constexpr int kRing = 256;
    static constexpr int kRxRing = 256;   // decided bits kept for the receive path's delay (> kRxDelayMax + 8)
    struct Table {                 // phase-major taps of one response: t[p * J + j] = v(p + j P)
        std::vector<double> t;
        int P = 0, J = 0;
    };
    Table make_table(const Sampled& s) const;
    double line_value(int line_bit, const Table& tb, double t_rel) const;
    void decide_byte(long r);
    void put_rx(int bit, int byte);   // the decided byte into the bit's receive path, rx_ from its delayed end
    static bool tp_ok_bit(int b) { return b >= 0 && b < kBits; }

    Params p_;
    CaseFile c_;
    Driver drv_;
    RxFrontEnd fe_;
    Slicer slicer_;
    DelayCell dly_cell_;
    LinkResponses r_;
    ClockPath clock_;
    std::array<Table, LinkResponses::kLines> tab_;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double noise_out_v_, jitter_s_;
    std::array<BitCase, kBits> bit_;
    std::array<std::array<double, 2>, kBits> off_{};
    std::array<double, kBits> skew_{};
    std::array<int, kBits> trim_e_{}, trim_o_{}, dly_{};
    std::array<int, kBits> tx_byte_{};
    std::array<std::array<double, kRing>, kBits> level_{};    // L_lk by k mod kRing
    std::array<std::array<signed char, kRing>, kBits> sent_{};// the bit sent (1/0), -1 idle
    std::array<int, kBits> rx_{}, q_{};
    std::array<int, kBits> rx_delay_{};                        // rx_delay_ui of each bit
    std::array<std::array<unsigned char, kRxRing>, kBits> rx_bits_{};   // decision 8n + j at (8n + j) mod kRxRing
    std::array<long, kBits> errors_{}, compared_{};
    bool idle_ = false, counting_ = false;
    long n_ = 0;   // bytes stepped
    int latency_ = 0;
    double t_peak_ = 0;   // peak of the own line's response through the aperture, after the launch
};

}  // namespace jiroa
