// bathtub.cpp: see bathtub.hpp.
#include "bathtub.hpp"

#include <algorithm>
#include <cmath>

#include "params.hpp"

namespace jiroa {

namespace {
// P(Z < x) for Z ~ N(0, s^2); s = 0 gives the step.
double cdf(double x, double s) {
    if (s <= 0) return x < 0 ? 0.0 : (x > 0 ? 1.0 : 0.5);
    return 0.5 * std::erfc(-x / (s * M_SQRT2));
}
}  // namespace

Bathtub::Bathtub(double noise_sigma_v, double sens_v, double jitter_sigma_s, double step_s)
    : sigma_(noise_sigma_v), sens_(sens_v), jit_(jitter_sigma_s), step_(step_s) {
    if (sigma_ < 0 || sens_ < 0 || jit_ < 0 || !(step_ > 0)) throw ModelError("bathtub: bad noise, jitter or step");
}

double Bathtub::ber_noise_only(const BathtubPoint& p) const {
    // the grid: fine against the noise, coarse enough for the interference's span
    double span = 0, small_var = 0;
    for (double h : p.half_swing) span += std::fabs(h);
    double delta = sigma_ > 0 ? sigma_ / 10 : 1e-5;
    delta = std::max(delta, span / 40000.0);
    delta = std::max(delta, 1e-7);
    std::vector<double> big;
    for (double h : p.half_swing) {
        if (std::fabs(h) >= 2 * delta) big.push_back(std::fabs(h));
        else small_var += h * h;
    }
    double bspan = 0;
    for (double h : big) bspan += h;
    const int half = static_cast<int>(std::ceil(bspan / delta)) + static_cast<int>(big.size()) + 2;
    const int m = 2 * half + 1;
    std::vector<double> pdf(m, 0.0), nxt(m);
    pdf[half] = 1.0;
    int lo = half, hi = half;   // occupied range
    for (double h : big) {
        const double x = h / delta;
        const int i = static_cast<int>(std::floor(x));
        const double fr = x - i;
        std::fill(nxt.begin() + std::max(0, lo - i - 1), nxt.begin() + std::min(m, hi + i + 2), 0.0);
        for (int k = lo; k <= hi; ++k) {
            const double w = 0.5 * pdf[k];
            if (w == 0) continue;
            nxt[k + i] += w * (1 - fr);       // +h
            nxt[k + i + 1] += w * fr;
            nxt[k - i] += w * (1 - fr);       // -h
            nxt[k - i - 1] += w * fr;
        }
        lo = std::max(0, lo - i - 1), hi = std::min(m - 1, hi + i + 1);
        std::swap(pdf, nxt);
    }
    const double s = std::sqrt(sigma_ * sigma_ + small_var);
    double e1 = 0, e0 = 0;
    for (int k = lo; k <= hi; ++k) {
        if (pdf[k] == 0) continue;
        const double x = (k - half) * delta + p.shift;
        const double y1 = p.mu_one + x, y0 = p.mu_zero + x;
        // one: wrong below -sens, half within +-sens
        const double a1 = cdf(-sens_ - y1, s), b1 = cdf(sens_ - y1, s);
        e1 += pdf[k] * (a1 + 0.5 * (b1 - a1));
        // zero: wrong above +sens, half within
        const double a0 = 1 - cdf(sens_ - y0, s), b0 = 1 - cdf(-sens_ - y0, s);
        e0 += pdf[k] * (a0 + 0.5 * (b0 - a0));
    }
    return 0.5 * (e1 + e0);
}

Bathtub::Curve Bathtub::sweep(const std::function<BathtubPoint(double)>& point, double range_s) const {
    const int nj = jit_ > 0 ? static_cast<int>(std::ceil(7 * jit_ / step_)) : 0;
    const int n = static_cast<int>(std::round(range_s / step_));
    std::vector<double> bv(2 * (n + nj) + 1);
    for (int i = -(n + nj); i <= n + nj; ++i) bv[i + n + nj] = ber_noise_only(point(i * step_));
    std::vector<double> w(2 * nj + 1, 1.0);
    if (nj > 0) {
        double sum = 0;
        for (int d = -nj; d <= nj; ++d) {
            // the weight of each grid cell: the Gaussian's probability over [d - 1/2, d + 1/2] steps
            const double a = (d - 0.5) * step_, b = (d + 0.5) * step_;
            w[d + nj] = cdf(b, jit_) - cdf(a, jit_);
            sum += w[d + nj];
        }
        for (auto& x : w) x /= sum;
    }
    Curve c;
    for (int i = -n; i <= n; ++i) {
        double b = 0;
        for (int d = -nj; d <= nj; ++d) b += w[d + nj] * bv[i + d + n + nj];
        c.phase_s.push_back(i * step_);
        c.ber.push_back(b);
    }
    return c;
}

double Bathtub::width_below(const Curve& c, double target) {
    int best = 0, run = 0;
    for (size_t i = 0; i <= c.ber.size(); ++i) {
        if (i < c.ber.size() && c.ber[i] < target) ++run;
        else best = std::max(best, run), run = 0;
    }
    if (best == 0 || c.phase_s.size() < 2) return 0.0;
    const double step = c.phase_s[1] - c.phase_s[0];
    return best * step;   // each passing point stands for one step of phase
}

}  // namespace jiroa
