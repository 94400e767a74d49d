// bathtub.hpp: Bathtub, the statistical BER of one slicer against its sampling phase.
//
// Method (statistical, not a bit-by-bit run). At each sampling phase the slicer's input is
//     y = mu_b + X + N,   b = 1 or 0 (the bit aimed at, equally likely),
// where mu_b holds the main cursor of the bit aimed at, the front-end offset and the trip point
// (mu_one = fe_offset + L(+1) c_main - trip, mu_zero = fe_offset + L(-1) c_main - trip), X is the
// interference of every other tap of the own line's pulse response (ISI) and of both neighbours'
// responses (crosstalk) over independent, equally likely data (each tap j adds +-h_j about a fixed
// shift: h_j = drv_vs_v c_j, shift = drv_asym_v sum c_j), and N is Gaussian (the input-referred noise
// through the front end's gain). X's distribution is built exactly on a voltage grid by convolving the
// two-point distributions of the taps with |h_j| >= 2 grid steps (each split linearly between two grid
// points); the smaller taps join the Gaussian as their variance sum h_j^2. The slicer errs when
// y is on the wrong side of +-slc_sens_v, and half the time within it (Slicer):
//     P(err | 1) = P(y < -sens) + P(|y| < sens)/2,  P(err | 0) = P(y > sens) + P(|y| < sens)/2,
//     BER_v(phase) = (P(err | 1) + P(err | 0)) / 2.
// Jitter (Gaussian, sigma_j, independent from sample to sample) is then averaged over:
//     BER(phase) = sum_d w(d) BER_v(phase + d), w the Gaussian weights on the phase grid.
// Figures (estimates that rest on the assumed Gaussian noise and jitter):
//   width_below: the eye width, the longest contiguous run of phases with BER below the target
//     anywhere in the sweep (not a margin: it says nothing of where the slicer samples);
//   walls: from the sampling instant (phase 0) to the nearer phase on each side where the BER reaches
//     the target (early = before the instant, late = after it), each crossing placed by linear
//     interpolation of log10 BER between the two grid points about it; the timing margin is
//     min(early, late). An instant whose own BER is at or above the target is outside the window: no
//     margin (inside = false), never a zero;
//   vsweep: at one phase, the BER with the trip point moved by dv (the slicer's threshold at its input
//     moved up for dv > 0: mu_one - dv, mu_zero - dv), jitter averaged as above; the voltage margin is
//     the distance from dv = 0 to the nearer dv where the BER reaches the target (the same walls rule).
#pragma once
#include <functional>
#include <vector>

namespace jiroa {

struct BathtubPoint {
    double mu_one = 0, mu_zero = 0;     // see above (V at the slicer input, trip point taken out)
    std::vector<double> half_swing;     // h_j of each interfering tap
    double shift = 0;                   // common shift of the interference
};

class Bathtub {
public:
    Bathtub(double noise_sigma_v, double sens_v, double jitter_sigma_s, double step_s);
    double ber_noise_only(const BathtubPoint& p) const;
    struct Curve {
        std::vector<double> phase_s, ber;
    };
    // BER at phases -range..+range in steps of step_s.
    Curve sweep(const std::function<BathtubPoint(double)>& point, double range_s) const;
    // BER at phase `phase_s` (jitter averaged) against the trip point's shift dv = -range..+range
    // in steps of vstep (V at the slicer input); the result's phase_s holds dv.
    Curve vsweep(const std::function<BathtubPoint(double)>& point, double phase_s, double range_v,
                 double vstep) const;
    // Width (s) of the longest run of phases with BER < target (0 if none).
    static double width_below(const Curve& c, double target);
    // Distances from x = 0 (which must be a grid point) to the nearer crossing of the target on each side.
    struct Walls {
        bool inside = false;          // BER at x = 0 below the target; else early = late = 0, no margin
        bool closed = false;          // a crossing found on both sides within the sweep
        double early = 0, late = 0;   // x units of the curve (s, or V for vsweep)
    };
    static Walls walls(const Curve& c, double target);

private:
    struct Dist {                     // the interference's distribution on its grid and the Gaussian's sigma
        std::vector<double> x, w;
        double s = 0;
    };
    Dist dist(const BathtubPoint& p) const;
    double ber_of(const Dist& d, double mu_one, double mu_zero) const;
    std::vector<double> jitter_weights(int& nj) const;
    double sigma_, sens_, jit_, step_;
};

}  // namespace jiroa
