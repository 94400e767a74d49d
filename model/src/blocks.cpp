// blocks.cpp: see blocks.hpp.
#include "blocks.hpp"

#include <algorithm>
#include <cmath>

namespace jiroa {

namespace {
double sinc(double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(M_PI * x) / (M_PI * x); }
const cplx J(0, 1);
}  // namespace

double Sampled::at(double t) const {
    const double x = (t + t0) / dt;
    if (!(x >= 0) || x >= static_cast<double>(v.size()) - 1) return 0.0;
    const size_t i = static_cast<size_t>(x);
    const double fr = x - static_cast<double>(i);
    return v[i] * (1 - fr) + v[i + 1] * fr;
}

// ---- Driver
Driver::Driver(const Params& p)
    : zs_(1.0 / (p.drv_f_hz * p.drv_cs_f) + p.drv_rsw_ohm),
      vs_(p.drv_vs_v),
      asym_(p.drv_asym_v),
      ramp_(p.drv_edge_s / 0.8),
      ramp_end_(p.drv_edge_end_s / 0.8),
      delay_(p.drv_delay_s),
      width_(p.drv_width_s) {}

cplx Driver::pulse_spectrum(double f) const {
    if (f == 0) return cplx(width_, 0);
    const double w = 2 * M_PI * f;
    return (sinc(f * ramp_) - sinc(f * ramp_end_) * std::exp(-J * w * width_)) / (J * w);
}

double Driver::pulse(double t) const {
    auto step = [&](double x, double ramp) { return std::clamp(x / ramp + 0.5, 0.0, 1.0); };
    return step(t, ramp_) - step(t - width_, ramp_end_);
}

double Driver::split_start_ramp_s() const {
    const double b = split_buffer_ramp_s();
    return std::sqrt(std::max(0.0, ramp_ * ramp_ - b * b));
}

double Driver::split_end_ramp_s() const {
    const double b = split_buffer_ramp_s();
    return std::sqrt(std::max(0.0, ramp_end_ * ramp_end_ - b * b));
}

double Driver::split_drive_integral(double t) const {
    // the integral of a unit step whose ramp of duration te is centred on 0 (an ideal step for te = 0)
    auto ramp_integral = [](double x, double te) {
        if (x <= -te / 2) return 0.0;
        if (x >= te / 2) return x;
        const double u = x + te / 2;
        return u * u / (2 * te);
    };
    return ramp_integral(t, split_start_ramp_s()) - ramp_integral(t - width_, split_end_ramp_s());
}

// ---- RxFrontEnd
RxFrontEnd::RxFrontEnd(const Params& p)
    : gain_(p.fe_gain), pole_(p.fe_pole_hz), delay_(p.fe_delay_s), offset_(p.fe_offset_v),
      lift_(p.fe_lift_v), rin_(p.fe_rin_ohm), cin_(p.fe_cin_f) {}

cplx RxFrontEnd::transfer(double f) const {
    return gain_ * std::exp(-J * (2 * M_PI * f * delay_)) / (1.0 + J * (f / pole_));
}

double RxFrontEnd::step(double t) const {
    if (t <= delay_) return 0.0;
    return gain_ * (1 - std::exp(-(t - delay_) * 2 * M_PI * pole_));
}

// ---- Slicer
Slicer::Slicer(const Params& p)
    : offset_(p.slc_offset_v), aperture_(p.slc_aperture_s), sigma_(p.slc_aperture_width_s / 2.5631),
      sens_(p.slc_sens_v), trim_(p.slc_trim_v) {}

namespace {
const std::string kIndexRange = std::to_string(-kTrimMax) + ".." + std::to_string(kTrimMax);
constexpr int kSignBit = 1 << (kTrimBits - 1);
}

int Slicer::signed_index(int code) {
    if (code < 0 || code > 2 * kSignBit - 1)
        throw ModelError("trim code " + std::to_string(code) + " is not 0.." + std::to_string(2 * kSignBit - 1));
    const int mag = code & (kSignBit - 1);
    return (code & kSignBit) ? mag : -mag;
}

int Slicer::code_of(int s) {
    if (s < -kTrimMax || s > kTrimMax) throw ModelError("signed trim index " + std::to_string(s) + " is not " + kIndexRange);
    return s > 0 ? kSignBit + s : -s;
}

double Slicer::trip(int s, double extra) const {
    if (s < -kTrimMax || s > kTrimMax) throw ModelError("signed trim index " + std::to_string(s) + " is not " + kIndexRange);
    return offset_ + trim_[s + kTrimMax] + extra;
}

cplx Slicer::aperture_transfer(double f) const {
    const double a = 2 * M_PI * f * sigma_;
    return cplx(std::exp(-0.5 * a * a), 0);
}

// ---- DelayCell
DelayCell::DelayCell(const Params& p) : d_(p.dly_delay_s), db_(p.dlyb_delay_s), dead_(p.dly_dead) {}

bool DelayCell::dead(int code) const {
    if (code < 0 || code >= kDlyCodes) throw ModelError("delay code " + std::to_string(code) + " is not 0..31");
    return dead_[code];
}

double DelayCell::ckd(int code) const {
    if (dead(code)) throw ModelError("delay code " + std::to_string(code) + " is dead (dly_dead_codes): it has no delay");
    return d_[code];
}

double DelayCell::ckdb(int code) const {
    if (dead(code)) throw ModelError("delay code " + std::to_string(code) + " is dead (dly_dead_codes): it has no delay");
    return db_[code];
}

// ---- ClockPath
ClockPath::ClockPath(const Params& p, const Driver& drv, const std::vector<double>& pad_pulse, double dt, double t0)
    : ckd_(p.clk_ckd_delay_s), ckdb_(p.clk_ckdb_delay_s) {
    const double ui = p.ui_s;
    launch0_ = kTFirstBit + kClockLaneLag + drv.delay_s();
    Sampled s{pad_pulse, dt, t0};
    const double span = pad_pulse.size() * dt;
    const int kspan = static_cast<int>(std::ceil(span / ui)) + 2;
    // periodic steady state: bits k = -kspan..kspan around clock bit 0 (even k: one, odd k: zero)
    auto v = [&](double t) {
        double sum = 0;
        const int kc = static_cast<int>(std::floor((t - launch0_) / ui));
        for (int k = kc - kspan; k <= kc + 2; ++k) sum += drv.level((k % 2 == 0) ? +1 : -1) * s.at(t - (launch0_ + k * ui));
        return sum;
    };
    const int npts = static_cast<int>(std::round(2 * ui / dt));
    std::vector<double> w(npts + 1);
    double lo = 1e300, hi = -1e300;
    for (int i = 0; i <= npts; ++i) {
        w[i] = v(launch0_ + i * dt);
        lo = std::min(lo, w[i]), hi = std::max(hi, w[i]);
    }
    mean_ = 0.5 * (lo + hi);
    swing_ = hi - lo;
    if (!(swing_ > 1e-6)) throw ModelError("clock path: the clock pad does not swing");
    // first rising crossing after launch0 (searching two periods), then the falling one after it
    auto crossing = [&](double from, bool rising) {
        const int i0 = static_cast<int>(std::ceil((from - launch0_) / dt));
        double prev = v(launch0_ + i0 * dt);
        for (int i = i0 + 1; i < i0 + static_cast<int>(4 * ui / dt); ++i) {
            const double cur = v(launch0_ + i * dt);
            if (rising ? (prev < mean_ && cur >= mean_) : (prev > mean_ && cur <= mean_)) {
                const double fr = (mean_ - prev) / (cur - prev);
                return launch0_ + (i - 1 + fr) * dt;
            }
            prev = cur;
        }
        throw ModelError("clock path: no crossing of the clock pad's mean level");
    };
    rise0_ = crossing(launch0_, true);
    fall0_ = crossing(rise0_, false);
}

}  // namespace jiroa
