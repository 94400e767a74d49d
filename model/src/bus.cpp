// bus.cpp: see bus.hpp.
#include "bus.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace jiroa {

namespace {
const cplx J(0, 1);
constexpr double kFmax = 50e9;   // the ladder is below -140 dB from 40 GHz on (channel.hpp)
}  // namespace

LinkResponses LinkResponses::make(const Params& p, const Channel& ch, int n, double dt, double t0) {
    const Driver drv(p);
    const RxFrontEnd fe(p);
    const Slicer sl(p);
    const Channel::Terminations term{drv.source_ohm(), fe.rin_ohm(), fe.cin_f()};
    const Channel::Spectra sp = ch.sweep(term, n, dt, kFmax);
    const int nf = n / 2 + 1;
    std::array<std::vector<cplx>, kLines> pad, fo, sa;
    for (auto* v : {&pad, &fo, &sa})
        for (auto& x : *v) x.assign(nf, cplx(0, 0));
    std::vector<cplx> nx(nf), ck(nf);
    const int src[kLines] = {Channel::SV, Channel::SA1, Channel::SA2};
    for (int k = 0; k < nf; ++k) {
        const double f = k * sp.df();
        const cplx base = drv.pulse_spectrum(f) * std::exp(-J * (2 * M_PI * f * t0));
        const cplx fet = fe.transfer(f), ap = sl.aperture_transfer(f);
        for (int l = 0; l < kLines; ++l) {
            const cplx h = sp.h[k][src[l]][Channel::RV] * base;
            pad[l][k] = h;
            fo[l][k] = h * fet;
            sa[l][k] = h * fet * ap;
        }
        nx[k] = sp.h[k][Channel::SA1][Channel::TV] * base;
        ck[k] = sp.h[k][Channel::SCK][Channel::RCK] * base;
    }
    // The channel is causal: nothing moves before the source's edge starts (t = -ramp/2). What the
    // periodic inverse transform puts there is the tail beyond the window, wrapped round; it is cut.
    const int causal = std::max(0, static_cast<int>(std::floor((t0 - drv.ramp_s() / 2) / dt)));
    auto to_time = [&](const std::vector<cplx>& y) {
        Sampled s{inverse_real(y, n, dt), dt, t0};
        std::fill(s.v.begin(), s.v.begin() + std::min<size_t>(causal, s.v.size()), 0.0);
        return s;
    };
    LinkResponses r;
    for (int l = 0; l < kLines; ++l) {
        r.pad[l] = to_time(pad[l]);
        r.fe[l] = to_time(fo[l]);
        r.slc[l] = to_time(sa[l]);
    }
    r.next_a1 = to_time(nx);
    r.clk_pad = to_time(ck);
    r.dc_through = sp.h[0][Channel::SV][Channel::RV].real();
    return r;
}

Bus::Table Bus::make_table(const Sampled& s) const {
    Table tb;
    const double pr = p_.ui_s / s.dt;
    tb.P = static_cast<int>(std::lround(pr));
    if (std::fabs(pr - tb.P) > 1e-6) throw ModelError("bus: one UI is not a whole number of response samples");
    tb.J = static_cast<int>((s.v.size() + tb.P - 1) / tb.P);
    tb.t.assign(static_cast<size_t>(tb.P + 1) * tb.J, 0.0);
    for (int ph = 0; ph <= tb.P; ++ph)
        for (int j = 0; j < tb.J; ++j) {
            const size_t i = static_cast<size_t>(ph) + static_cast<size_t>(j) * tb.P;
            tb.t[static_cast<size_t>(ph) * tb.J + j] = i < s.v.size() ? s.v[i] : 0.0;
        }
    return tb;
}

Bus::Bus(const Params& p, const CaseFile& c, const Channel& ch, std::uint64_t seed)
    : p_(p), c_(c), drv_(p), fe_(p), slicer_(p), dly_cell_(p), r_(LinkResponses::make(p, ch)),
      clock_(p, drv_, r_.clk_pad.v, r_.clk_pad.dt, r_.clk_pad.t0), rng_(seed) {
    for (int l = 0; l < LinkResponses::kLines; ++l) tab_[l] = make_table(r_.slc[l]);
    noise_out_v_ = fe_.gain() * c.noise_rms_v;
    jitter_s_ = c.jitter_rms_s;
    bit_ = c.bit;
    std::mt19937_64 spread(c.spread_seed);
    std::normal_distribution<double> g(0.0, 1.0);
    for (int b = 0; b < kBits; ++b) {   // always three draws a bit, so a bit's values do not depend on overrides
        const double oe = g(spread) * c.offset_sigma_v, oo = g(spread) * c.offset_sigma_v, sk = g(spread) * c.skew_sigma_s;
        off_[b][0] = bit_[b].has_offset_e ? bit_[b].slicer_offset_e_v : oe;
        off_[b][1] = bit_[b].has_offset_o ? bit_[b].slicer_offset_o_v : oo;
        skew_[b] = bit_[b].has_skew ? bit_[b].skew_s : sk;
        rx_delay_[b] = bit_[b].rx_delay_ui >= 0 ? bit_[b].rx_delay_ui : c.rx_delay_ui;
    }
    static_assert(kRxRing >= kRxDelayMax + 16, "the receive ring holds the longest delay and a byte");
    for (auto& s : sent_) s.fill(-1);
    {
        const Sampled& own = r_.slc[0];
        size_t ip = 0;
        for (size_t i = 0; i < own.v.size(); ++i)
            if (std::fabs(own.v[i]) > std::fabs(own.v[ip])) ip = i;
        t_peak_ = static_cast<double>(ip) * own.dt - own.t0;
    }
    // latency: every sample of receive byte r = n - latency lies before the bits of byte n + 1 leave
    double dmax = 0;
    for (int k = 0; k < kDlyCodes; ++k)
        if (!dly_cell_.dead(k)) dmax = std::max({dmax, dly_cell_.ckd(k), dly_cell_.ckdb(k)});
    double smin = 0;
    for (int b = 0; b < kBits; ++b) smin = std::min(smin, skew_[b]);
    const double ts_max = std::max(clock_.ckd(3, dmax), clock_.ckdb(3, dmax)) + slicer_.aperture_s() +
                          c.clock_skew_s + 8 * jitter_s_ + 4 * slicer_.aperture_sigma_s();
    const double h0 = kTFirstBit + 8 * p.ui_s + drv_.delay_s() + smin - drv_.ramp_s() / 2;
    latency_ = std::max(0, static_cast<int>(std::ceil((ts_max - h0) / (8 * p.ui_s))));
}

void Bus::set_codes(int bit, int trim_e, int trim_o, int dly) {
    if (bit < 0 || bit >= kBits) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    Slicer::signed_index(trim_e);
    Slicer::signed_index(trim_o);
    if (dly < 0 || dly >= kDlyCodes) throw ModelError("delay code " + std::to_string(dly) + " is not 0..31");
    trim_e_[bit] = trim_e, trim_o_[bit] = trim_o, dly_[bit] = dly;
}

void Bus::put_tx(int bit, int byte) {
    if (bit < 0 || bit >= kBits) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    if (byte < 0 || byte > 255) throw ModelError("tx byte " + std::to_string(byte) + " is not 0..255");
    tx_byte_[bit] = byte;
}

double Bus::sample_time(int bit, int slicer, int m, int code) const {
    (void)bit;
    const double base = slicer == 0 ? clock_.ckd(m, dly_cell_.ckd(code)) : clock_.ckdb(m, dly_cell_.ckdb(code));
    return base + slicer_.aperture_s() + c_.clock_skew_s;
}

double Bus::line_value(int lb, const Table& tb, double t) const {
    const Sampled& s = r_.slc[0];
    const double trel = t - (kTFirstBit + drv_.delay_s() + skew_[lb]);
    const double x = (trel + s.t0) / s.dt;
    if (!(x >= 0)) return 0.0;
    const long ktop = static_cast<long>(std::floor(x / tb.P));
    const double idx = x - static_cast<double>(ktop) * tb.P;
    int i0 = static_cast<int>(idx);
    if (i0 >= tb.P) i0 = tb.P - 1;
    const double fr = idx - i0;
    const double* a = &tb.t[static_cast<size_t>(i0) * tb.J];
    const double* b = a + tb.J;
    const auto& lv = level_[lb];
    double sum = 0;
    for (int j = 0; j < tb.J; ++j) {
        const double c = a[j] + fr * (b[j] - a[j]);
        sum += lv[static_cast<size_t>(ktop - j) & (kRing - 1)] * c;
    }
    return sum;
}

void Bus::decide_byte(long r) {
    const double ui = p_.ui_s;
    for (int b = 0; b < kBits; ++b) {
        const int code = dly_code(b);
        // no forwarded clock, or a dead delay code (the bit's clock does not toggle): its slicers never
        // fire and hold their last decisions
        if (c_.clock_dead || dly_cell_.dead(code)) {
            int byte = 0;
            for (int q = 0; q < 4; ++q) byte |= (q_[b] & 1) << (2 * q) | ((q_[b] >> 1) & 1) << (2 * q + 1);
            put_rx(b, byte);
            continue;
        }
        const int trims[2] = {trim_e_[b], trim_o_[b]};
        int byte = 0;
        for (int q = 0; q < 4; ++q) {
            const long m = 4 * r + q;
            for (int sl = 0; sl < 2; ++sl) {
                const double t0 = sample_time(b, sl, static_cast<int>(m), code);
                const double t = t0 + jitter_s_ * gauss_(rng_);
                double y = fe_.offset_v() + line_value(b, tab_[0], t);
                if (b > 0) y += line_value(b - 1, tab_[1], t);
                if (b < kBits - 1) y += line_value(b + 1, tab_[2], t);
                const double trip = slicer_.trip(Slicer::signed_index(trims[sl]), off_[b][sl]);
                const double margin = y + noise_out_v_ * gauss_(rng_) - trip;
                const int d = slicer_.decide(margin, rng_);
                byte |= d << (2 * q + sl);
                q_[b] = (q_[b] & ~(1 << sl)) | (d << sl);
                if (counting_) {
                    // the bit sampled: the own line's bit whose peak-centred UI holds the sample
                    const double trel = t0 - (kTFirstBit + drv_.delay_s() + skew_[b]);
                    const long k = static_cast<long>(std::floor((trel - t_peak_ + ui / 2) / ui));
                    if (k >= 0 && k > n_ * 8 + 7 - kRing + 64) {
                        const int s = sent_[b][static_cast<size_t>(k) & (kRing - 1)];
                        if (s >= 0) {
                            ++compared_[b];
                            if (s != d) ++errors_[b];
                        }
                    }
                }
            }
        }
        put_rx(b, byte);
    }
}

void Bus::put_rx(int b, int byte) {
    // this step's 8 decisions join the bit's stream; the byte handed on is the one rx_delay_ui UI older
    const long first = 8 * n_;
    for (int j = 0; j < 8; ++j) rx_bits_[b][static_cast<size_t>(first + j) & (kRxRing - 1)] = (byte >> j) & 1;
    const int d = rx_delay_[b];
    int out = 0;
    for (int j = 0; j < 8; ++j) {
        const long i = first + j - d;
        if (i >= 0) out |= rx_bits_[b][static_cast<size_t>(i) & (kRxRing - 1)] << j;
    }
    rx_[b] = out;
}

void Bus::step_byte() {
    for (int b = 0; b < kBits; ++b) {
        const bool quiet = idle_ || bit_[b].line_dead;
        for (int j = 0; j < 8; ++j) {
            const long k = 8 * n_ + j;
            const int bitval = (tx_byte_[b] >> j) & 1;
            const size_t slot = static_cast<size_t>(k) & (kRing - 1);
            level_[b][slot] = quiet ? 0.0 : drv_.level(bitval ? +1 : -1);
            sent_[b][slot] = quiet ? -1 : bitval;
        }
        for (int j = 8; j < 72; ++j) {   // bits not launched yet are zero
            const size_t slot = static_cast<size_t>(8 * n_ + j) & (kRing - 1);
            level_[b][slot] = 0.0;
            sent_[b][slot] = -1;
        }
    }
    decide_byte(n_ - latency_);
    ++n_;
}

int Bus::rx(int bit) const {
    if (bit < 0 || bit >= kBits) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    return rx_[bit];
}

int Bus::slicer_q(int bit) const {
    if (bit < 0 || bit >= kBits) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    return q_[bit];
}

Bus::Taps Bus::taps(int bit, double t) const {
    Taps tp;
    const int lines[3] = {bit, bit - 1, bit + 1};
    for (int l = 0; l < LinkResponses::kLines; ++l) {
        const int lb = lines[l];
        tp.present[l] = lb >= 0 && lb < kBits && !bit_[lb].line_dead;
        if (lb < 0 || lb >= kBits) continue;
        const Sampled& s = r_.slc[l];
        const double trel = t - (kTFirstBit + drv_.delay_s() + skew_[lb]);
        const long ktop = static_cast<long>(std::floor((trel + s.t0) / p_.ui_s));
        tp.k0[l] = ktop;
        const int nt = tab_[l].J;
        tp.c[l].resize(nt);
        for (int j = 0; j < nt; ++j) tp.c[l][j] = s.at(trel - (ktop - j) * p_.ui_s);
    }
    int best = 0;
    for (size_t j = 0; j < tp.c[0].size(); ++j)
        if (std::fabs(tp.c[0][j]) > std::fabs(tp.c[0][best])) best = static_cast<int>(j);
    tp.main = best;
    return tp;
}

double Bus::worst_margin(int bit, int slicer, int code, int s) const {
    return worst_margin_shifted(bit, slicer, code, s, 0.0);
}

double Bus::worst_margin_shifted(int bit, int slicer, int code, int s, double shift_s) const {
    if (!tp_ok_bit(bit)) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    if (bit_[bit].line_dead || c_.clock_dead || dly_cell_.dead(code)) return -std::numeric_limits<double>::infinity();
    const double t = sample_time(bit, slicer, 1000, code) + shift_s;
    const Taps tp = taps(bit, t);
    const double hi = drv_.level(+1), lo = drv_.level(-1);
    double one = fe_.offset_v(), zero = fe_.offset_v();
    for (int l = 0; l < LinkResponses::kLines; ++l) {
        if (!tp.present[l]) continue;
        for (size_t j = 0; j < tp.c[l].size(); ++j) {
            const double c = tp.c[l][j];
            if (l == 0 && static_cast<int>(j) == tp.main) {
                one += hi * c, zero += lo * c;
            } else {
                one += std::min(hi * c, lo * c);
                zero += std::max(hi * c, lo * c);
            }
        }
    }
    const double trip = slicer_.trip(s, off_[bit][slicer]);
    return std::min(one - trip, trip - zero);
}

int Bus::best_trim(int bit, int slicer) const {
    if (!tp_ok_bit(bit)) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    if (slicer != 0 && slicer != 1) throw ModelError("slicer " + std::to_string(slicer) + " is not 0 (even) or 1 (odd)");
    int best = -kTrimMax;
    double bd = std::numeric_limits<double>::infinity();
    for (int s = -kTrimMax; s <= kTrimMax; ++s) {
        const double d = std::fabs(slicer_.trip(s, off_[bit][slicer]) - fe_.offset_v());
        if (d < bd) bd = d, best = s;
    }
    return Slicer::code_of(best);
}

double Bus::trim_residual_v(int bit, int slicer, int code) const {
    if (!tp_ok_bit(bit)) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    if (slicer != 0 && slicer != 1) throw ModelError("slicer " + std::to_string(slicer) + " is not 0 (even) or 1 (odd)");
    return slicer_.trip(Slicer::signed_index(code), off_[bit][slicer]) - fe_.offset_v();
}

double Bus::trim_resolution_v(int n_dec, double z) const {
    // The offset search (docs/interfaces.md) judges each trial by whether at most N/2 of N decisions are
    // ones. At a residual r (trip point less idle level) the model slicer (Slicer::decide) gives a 1 with
    // P1(r) = 1 - (Phi((r + sens)/sigma) + Phi((r - sens)/sigma)) / 2, sigma the noise at the slicer
    // (noise_rms_v x fe_gain), so P1(0) = 1/2. A count of N decisions at p = 1/2 has a standard deviation
    // of sqrt(N)/2: a trial misjudges a residual r at z of those sigma when |P1(r) - 1/2| = z / (2 sqrt N).
    // Returns that |r| (V): the band around the crossing within which the search may end a code either
    // side; +inf when z / (2 sqrt N) >= 1/2 (no count resolves anything). With no noise it is sens.
    if (n_dec < 1) throw ModelError("trim_resolution_v: N = " + std::to_string(n_dec) + " decisions (at least 1)");
    if (!(z > 0)) throw ModelError("trim_resolution_v: z must be positive");
    const double target = 0.5 + z / (2.0 * std::sqrt(static_cast<double>(n_dec)));
    if (target >= 1.0) return std::numeric_limits<double>::infinity();
    const double sens = slicer_.sens_v(), sigma = noise_out_v_;
    auto phi = [](double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); };
    auto p1 = [&](double r) {
        if (sigma <= 0) return r > sens ? 0.0 : (r < -sens ? 1.0 : 0.5);
        return 1.0 - 0.5 * (phi((r + sens) / sigma) + phi((r - sens) / sigma));
    };
    double lo = 0.0, hi = sens + 40.0 * sigma + 1e-9;   // P1(-lo) < target <= P1(-hi)
    for (int i = 0; i < 200; ++i) {
        const double mid = 0.5 * (lo + hi);
        if (p1(-mid) >= target) hi = mid; else lo = mid;
    }
    return hi;
}

int Bus::best_dly(int bit) const {
    // The model's own best code: of the passing codes (both slicers' worst-case margin above the
    // slicer's sensitivity), the one of the largest timing margin, the first on a tie; -1 when none
    // passes. A code's timing margin is the time by which both slicers' sampling instants can move
    // earlier, or later, before either slicer's worst-case margin falls to the sensitivity (the walls
    // of its passing window, looked for up to one UI either way, past the ends of the delay range),
    // the smaller of the two: so the code nearest the middle of the worst-case timing window, even
    // where an end of the range cuts the eye (docs/notes/logic-deskew-ui-measure.md). 1 ps steps.
    if (!tp_ok_bit(bit)) throw ModelError("bit " + std::to_string(bit) + " is not 0..15");
    const int se = Slicer::signed_index(best_trim(bit, 0)), so = Slicer::signed_index(best_trim(bit, 1));
    const double sens = slicer_.sens_v(), step = 1e-12;
    const int n_max = static_cast<int>(std::lround(p_.ui_s / step));
    auto open_at = [&](int c, double shift) {
        return std::min(worst_margin_shifted(bit, 0, c, se, shift), worst_margin_shifted(bit, 1, c, so, shift)) > sens;
    };
    int best = -1;
    double best_m = -1;
    for (int c = 0; c < kDlyCodes; ++c) {
        if (!open_at(c, 0.0)) continue;
        int early = 0, late = 0;
        while (early < n_max && open_at(c, -(early + 1) * step)) ++early;
        while (late < n_max && open_at(c, (late + 1) * step)) ++late;
        const double m = std::min(early, late) * step;
        if (m > best_m) best_m = m, best = c;
    }
    return best;
}

}  // namespace jiroa
