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

Bathtub::Dist Bathtub::dist(const BathtubPoint& p) const {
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
    Dist d;
    d.s = std::sqrt(sigma_ * sigma_ + small_var);
    for (int k = lo; k <= hi; ++k) {
        if (pdf[k] == 0) continue;
        d.x.push_back((k - half) * delta + p.shift);
        d.w.push_back(pdf[k]);
    }
    return d;
}

// The points of the distribution whose error term can matter; the others' terms are exact zeros, left
// out so that the sums come out the same, bit for bit, in fewer erfc calls (the blocks bench's bathtubs
// in a third of the time, docs/notes/ci-time-bathtub.md). With y = mu + x and the Gaussian's sigma s:
// - a one errs below +-sens: its term is at most 0.5 erfc(kOneSigmas / sqrt 2) = 0.5 erfc(27.6) where
//   y - sens > kOneSigmas s, below the smallest double (about 5e-324): zero;
// - a zero errs above +-sens, its term 1 - cdf(.): where y + sens < -kZeroSigmas s, cdf(.) is within
//   0.5 erfc(8.5) = 1e-33 of 1 and rounds to 1 (the doubles next below 1 are 1.1e-16 apart): zero.
// d.x rises (dist() writes it in grid order), so each side's terms are one run of it.
constexpr double kOneSigmas = 39.0;
constexpr double kZeroSigmas = 12.0;

double Bathtub::ber_of(const Dist& d, double mu_one, double mu_zero) const {
    size_t one_end = d.x.size(), zero_begin = 0;
    if (d.s > 0) {
        one_end = std::upper_bound(d.x.begin(), d.x.end(), sens_ + kOneSigmas * d.s - mu_one) - d.x.begin();
        zero_begin = std::lower_bound(d.x.begin(), d.x.end(), -sens_ - kZeroSigmas * d.s - mu_zero) - d.x.begin();
    }
    double e1 = 0, e0 = 0;
    for (size_t k = 0; k < one_end; ++k) {
        const double y1 = mu_one + d.x[k];
        // one: wrong below -sens, half within +-sens
        const double a1 = cdf(-sens_ - y1, d.s), b1 = cdf(sens_ - y1, d.s);
        e1 += d.w[k] * (a1 + 0.5 * (b1 - a1));
    }
    for (size_t k = zero_begin; k < d.x.size(); ++k) {
        const double y0 = mu_zero + d.x[k];
        // zero: wrong above +sens, half within
        const double a0 = 1 - cdf(sens_ - y0, d.s), b0 = 1 - cdf(-sens_ - y0, d.s);
        e0 += d.w[k] * (a0 + 0.5 * (b0 - a0));
    }
    return 0.5 * (e1 + e0);
}

double Bathtub::ber_noise_only(const BathtubPoint& p) const { return ber_of(dist(p), p.mu_one, p.mu_zero); }

std::vector<double> Bathtub::jitter_weights(int& nj) const {
    nj = jit_ > 0 ? static_cast<int>(std::ceil(7 * jit_ / step_)) : 0;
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
    return w;
}

Bathtub::Curve Bathtub::sweep(const std::function<BathtubPoint(double)>& point, double range_s) const {
    int nj = 0;
    const std::vector<double> w = jitter_weights(nj);
    const int n = static_cast<int>(std::round(range_s / step_));
    std::vector<double> bv(2 * (n + nj) + 1);
    for (int i = -(n + nj); i <= n + nj; ++i) bv[i + n + nj] = ber_noise_only(point(i * step_));
    Curve c;
    for (int i = -n; i <= n; ++i) {
        double b = 0;
        for (int d = -nj; d <= nj; ++d) b += w[d + nj] * bv[i + d + n + nj];
        c.phase_s.push_back(i * step_);
        c.ber.push_back(b);
    }
    return c;
}

Bathtub::Curve Bathtub::vsweep(const std::function<BathtubPoint(double)>& point, double phase_s, double range_v,
                               double vstep) const {
    if (!(vstep > 0) || !(range_v >= vstep)) throw ModelError("bathtub: bad voltage sweep");
    int nj = 0;
    const std::vector<double> w = jitter_weights(nj);
    std::vector<BathtubPoint> pts;
    std::vector<Dist> ds;
    for (int d = -nj; d <= nj; ++d) {
        pts.push_back(point(phase_s + d * step_));
        ds.push_back(dist(pts.back()));
    }
    const int n = static_cast<int>(std::round(range_v / vstep));
    Curve c;
    for (int i = -n; i <= n; ++i) {
        const double dv = i * vstep;   // the trip point moved up by dv lowers both y - trip
        double b = 0;
        for (int d = -nj; d <= nj; ++d) b += w[d + nj] * ber_of(ds[d + nj], pts[d + nj].mu_one - dv, pts[d + nj].mu_zero - dv);
        c.phase_s.push_back(dv);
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

Bathtub::Walls Bathtub::walls(const Curve& c, double target) {
    Walls r;
    const size_t n = c.phase_s.size();
    size_t i0 = n;
    for (size_t i = 0; i < n; ++i)
        if (c.phase_s[i] == 0) i0 = i;
    if (i0 == n || n != c.ber.size()) throw ModelError("bathtub: the curve has no point at 0");
    if (!(c.ber[i0] < target)) return r;
    r.inside = true;
    const double lt = std::log10(target);
    auto lg = [&](size_t i) { return std::log10(std::max(c.ber[i], 1e-300)); };
    // the crossing between a passing point a and the failing point b next to it
    auto cross = [&](size_t a, size_t b) {
        const double fa = lg(a), fb = lg(b);
        const double f = fb > fa ? (lt - fa) / (fb - fa) : 0.0;
        return std::fabs(c.phase_s[a] + f * (c.phase_s[b] - c.phase_s[a]));
    };
    bool e = false, l = false;
    for (size_t i = i0; i-- > 0;)
        if (!(c.ber[i] < target)) { r.early = cross(i + 1, i); e = true; break; }
    for (size_t i = i0 + 1; i < n; ++i)
        if (!(c.ber[i] < target)) { r.late = cross(i - 1, i); l = true; break; }
    r.closed = e && l;
    return r;
}

}  // namespace jiroa
