// jiroa_rx.cpp: the receiver's IBIS-AMI library (build/model/ami/jiroa_rx.so), a thin extern "C" layer
// over the model's RxFrontEnd and Slicer (model/src/blocks.hpp). model/ami/README.md says how to load it.
//
// What it models. The input is the receiver pad's voltage less its idle level (the simulator's
// channel output); the output is what the slicer decides on: the front end's output through the
// slicer's aperture, less the trip point. The offset loop (docs/interfaces.md, "The logic's loops") sets
// each slicer's trim so that its trip point sits at the idle front-end output fe_offset_v, so the
// decision threshold of the output is 0 (the trim's residual, under one code, is not modelled here).
//     z = fe_gain P (x),  P(s) = 1 / (1 + s / (2 pi fe_pole_hz))      (RxFrontEnd, one pole)
//     y(t) = sum_j w_j z(t - fe_delay_s - J ts - j ts),  j = -J..J      (Slicer's Gaussian aperture)
// The pole is integrated exactly for an input that is linear between samples (first-order hold):
//     z[n] = a z[n-1] + fe_gain (b0 x[n] + b1 x[n-1]),  a = exp(-u),  u = 2 pi fe_pole_hz ts,
//     b0 = 1 - (1 - a)/u,  b1 = (1 - a)/u - a     (b0 + b1 = 1 - a: the DC gain is fe_gain),
// the delay fe_delay_s by linear interpolation between samples, the aperture as the Gaussian window
// (sigma = slc_aperture_width_s / 2.5631, its 10-90 % width) sampled at ts, J = ceil(4 sigma / ts), the
// weights summing to 1 (J = 0 when 4 sigma < ts/4 or the width is 0: no aperture). The window is centred
// in the model's Slicer; here it is delayed by J ts so that the layer is causal at any block length (a
// pure delay: the sampling phase below is found on the output).
// The same filter, from rest, is applied to every row of the impulse matrix in AMI_Init (the impulse is
// in V/s; its samples are filtered like any waveform), and to the waveform in AMI_GetWave, in blocks of
// any length, its state kept between calls. Any sample interval from 1e5 samples a UI down to 2.
//
// Sampling (clock_times). The lane's clock is forwarded and each bit's delay code is trained by the
// logic's deskew to an instant inside the eye (docs/interfaces.md); the model's own best code
// (Bus::best_dly) is the one of the largest timing margin in the worst-case eye. This layer takes, on
// the output it makes, the instant of the largest worst-case margin instead: from UI rx_ignore_ui on, for rx_train_ui UIs, it keeps the smallest |y| in each phase bin
// (one bin a sample of the UI), and from then on samples at the middle of the bin whose smallest |y| is
// the largest (the first on a tie). Before that it samples at the middle of the UI; each UI's instant is
// taken with the phase in effect when it passes, also in the block in which training ends. clock_times
// gets (sampling instant - UI/2) for every UI whose sampling instant falls in the block, then -1.
// Noise, jitter and the slicer's sensitivity are the reserved parameters Rx_Noise, Rx_Rj and
// Rx_Receiver_Sensitivity of jiroa_rx.ami, for the simulator to apply: this layer adds none.
#include <algorithm>
#include <cmath>
#include <limits>
#include <new>
#include <string>
#include <vector>

#include "ami_common.hpp"
#include "blocks.hpp"

namespace {

using jiroa::ami::AmiError;

const std::vector<std::string> kNames = {"fe_gain", "fe_pole_hz", "fe_delay_s", "slc_aperture_width_s",
                                         "rx_ignore_ui", "rx_train_ui"};
constexpr long kMaxHistory = 10000000;   // samples of filter history: fe_delay_s + aperture at the finest ts

struct Filter {                 // the front end's pole, its delay and the aperture, with their state
    double a = 0, b0 = 0, b1 = 0, gain = 0;
    long lmin = 0;              // the kernel acts on z[n - lmin - i], i = 0..c.size()-1
    std::vector<double> c;
    std::vector<double> hist;   // z by n mod hist.size()
    double z = 0, x_prev = 0;
    long n = 0;

    void reset() {
        std::fill(hist.begin(), hist.end(), 0.0);
        z = 0, x_prev = 0, n = 0;
    }
    double step(double x) {
        z = a * z + gain * (b0 * x + b1 * x_prev);
        x_prev = x;
        const long m = static_cast<long>(hist.size());
        hist[n % m] = z;
        double y = 0;
        for (size_t i = 0; i < c.size(); ++i) {
            const long k = n - lmin - static_cast<long>(i);
            if (k >= 0) y += c[i] * hist[k % m];
        }
        ++n;
        return y;
    }
};

struct Rx {
    // the strings handed back where no instance can keep one (ami_common.hpp ami_init, ami_get_wave)
    static constexpr const char* kRoot = "jiroa_rx";
    static constexpr const char* kOutOfMemory = "jiroa_rx: out of memory";
    static constexpr const char* kOutOfMemoryOut = "(jiroa_rx (status \"error: out of memory\"))";
    static constexpr const char* kNullHandle = "jiroa_rx: error: AMI_memory_handle is NULL";
    static constexpr const char* kNullHandleOut = "(jiroa_rx (status \"error: AMI_memory_handle is NULL\"))";
    static constexpr const char* kNoInstanceOut =
        "(jiroa_rx (status \"error: no model instance: AMI_Init was not called or could not keep one\"))";
    std::string msg, out;
    bool ok = false;
    double ts = 0, ui = 0, latency = 0;
    long ignore_ui = 0, train_ui = 0;
    Filter f;
    std::vector<double> minabs;     // smallest |y| in each phase bin during training
    long nb = 0;                    // phase bins a UI
    double phase = 0;               // sampling instant within the UI (s)
    bool trained = false;
    long n = 0;                     // samples processed by AMI_GetWave so far
    long next_clock = 0;            // the next UI whose sampling instant is to be written

    void set_out(const std::string& status) {
        const std::string ph = jiroa::ami::num(ui > 0 ? phase / ui : 0.0, std::chars_format::fixed, 6);   // as "%.6f" in "C"
        out = std::string("(") + kRoot + " (status " + jiroa::ami::quoted(status) + ")(sample_phase_ui " + ph + "))";
    }

    // AMI_Init's work (ami_init): the front end and the aperture applied to every row of the matrix
    std::string start(double* h, long row_size, long aggressors, double ts_, double ui_,
                      const jiroa::ami::ParamTree& t) {
        init(t, ts_, ui_);
        for (long r = 0; r <= aggressors; ++r) filter_row(h + r * row_size, row_size);
        f.reset();
        const std::string lat = jiroa::ami::num(latency, std::chars_format::general, 4);   // as "%.4g" in "C"
        return std::string("jiroa_rx: ready; front end and aperture applied to ") + jiroa::ami::num(aggressors + 1) +
               " row(s) of " + jiroa::ami::num(row_size) + " samples, latency " + lat + " s" +
               (row_size * ts_ < 10 * ui_ ? " (note: the impulse is shorter than 10 UI)" : "");
    }
    void wave(double* w, long size, double* clocks) { get_wave(w, size, clocks); }
    static void no_clock(double* clocks) { if (clocks) clocks[0] = -1; }

    void init(const jiroa::ami::ParamTree& t, double ts_, double ui_) {
        jiroa::ami::check_names(t, kNames);
        jiroa::ami::check_timing(ts_, ui_);
        ts = ts_, ui = ui_;
        jiroa::Params p;
        p.fe_gain = jiroa::ami::number(t, "fe_gain", 1e-3, 1e3);
        p.fe_pole_hz = jiroa::ami::number(t, "fe_pole_hz", 1e6, 1e13);
        p.fe_delay_s = jiroa::ami::number(t, "fe_delay_s", 0, 4 * ui);
        p.slc_aperture_width_s = jiroa::ami::number(t, "slc_aperture_width_s", 0, ui);
        ignore_ui = jiroa::ami::integer(t, "rx_ignore_ui", 0, 100000000);
        train_ui = jiroa::ami::integer(t, "rx_train_ui", 1, 100000000);
        // Stand-ins for the keys that the analog model (the .ibs) holds: the termination.
        p.fe_rin_ohm = 50, p.fe_cin_f = 0;
        const jiroa::RxFrontEnd fe(p);
        const jiroa::Slicer sl(p);
        const double u = 2 * M_PI * fe.pole_hz() * ts;
        f.a = std::exp(-u);
        const double one_minus_a = -std::expm1(-u);
        f.b0 = 1 - one_minus_a / u;
        f.b1 = one_minus_a / u - f.a;
        f.gain = fe.gain();
        const double sigma = sl.aperture_sigma_s();
        const long J = (sigma > 0 && 4 * sigma >= ts / 4) ? static_cast<long>(std::ceil(4 * sigma / ts)) : 0;
        std::vector<double> w(2 * J + 1);
        double sum = 0;
        for (long j = -J; j <= J; ++j) {
            w[j + J] = J == 0 ? 1.0 : std::exp(-0.5 * std::pow(j * ts / sigma, 2));
            sum += w[j + J];
        }
        for (auto& x : w) x /= sum;
        const double d = fe.delay_s() / ts;
        const long di = static_cast<long>(std::floor(d));
        const double fr = d - di;
        // y[n] = sum_j w_j [(1 - fr) z[n - di - J - j] + fr z[n - di - J - j - 1]], j = -J..J
        f.lmin = di;   // the smallest lag: j = J gives di + J - J = di
        f.c.assign(2 * J + 2, 0.0);
        for (long j = -J; j <= J; ++j) {
            const long lag = di + J + j;                 // z[n - lag] weighted (1 - fr), z[n - lag - 1] fr
            f.c[lag - f.lmin] += w[j + J] * (1 - fr);
            f.c[lag + 1 - f.lmin] += w[j + J] * fr;
        }
        const long hist = f.lmin + static_cast<long>(f.c.size()) + 1;
        if (hist > kMaxHistory) throw AmiError{"fe_delay_s and the aperture need more than 1e7 samples of history at this sample_interval"};
        f.hist.assign(hist, 0.0);
        latency = fe.delay_s() + J * ts;
        nb = std::max(2L, static_cast<long>(std::floor(ui / ts)));
        minabs.assign(nb, std::numeric_limits<double>::infinity());
        phase = ui / 2;
        ok = true;
    }

    void filter_row(double* h, long size) {
        f.reset();
        for (long i = 0; i < size; ++i) h[i] = f.step(h[i]);
    }

    // One block. Each UI's sampling instant is taken with the phase in effect when that instant passes:
    // UI/2 until training ends (at the first sample of UI rx_ignore_ui + rx_train_ui), the trained phase
    // from then on, so a block in which training ends gives the earlier UIs the middle of the UI.
    // The clock of UI k is written at the first sample whose interval [t, t + ts) reaches its instant.
    void get_wave(double* w, long size, double* clocks) {
        // Clocks written in this block: instants within [t_start - ts, t_end) (the first trained one can
        // lie up to one sample before the sample that ends training), one a UI but for the one step from
        // UI/2 to the trained phase, which can be as short as UI/2: at most ceil((size + 1) ts / UI) + 2.
        // pyibis-ami allocates the block's UIs + 8.
        const long cap = static_cast<long>(std::ceil(static_cast<double>(size + 1) * ts / ui)) + 2;
        long m = 0;
        for (long i = 0; i < size; ++i) {
            const double y = f.step(w[i]);
            w[i] = y;
            const double t = static_cast<double>(n + i) * ts;
            const double kui = std::floor(t / ui);
            if (!trained && kui >= static_cast<double>(ignore_ui)) {
                if (kui < static_cast<double>(ignore_ui + train_ui)) {
                    const long b = std::min(nb - 1, static_cast<long>(std::floor((t - kui * ui) / ui * nb)));
                    minabs[b] = std::min(minabs[b], std::fabs(y));
                } else {
                    long best = 0;
                    for (long b = 1; b < nb; ++b)
                        if (minabs[b] > minabs[best]) best = b;
                    phase = (best + 0.5) / nb * ui;
                    trained = true;
                }
            }
            const double t_next = static_cast<double>(n + i + 1) * ts;
            for (;;) {
                const double s = static_cast<double>(next_clock) * ui + phase;
                if (s >= t_next) break;
                if (clocks && m < cap) clocks[m++] = s - ui / 2;
                ++next_clock;
            }
        }
        n += size;
        if (clocks) clocks[m] = -1;
    }
};

}  // namespace

extern "C" {

__attribute__((visibility("default"))) long AMI_Init(double* impulse_matrix, long row_size, long aggressors,
                                                     double sample_interval, double bit_time, char* AMI_parameters_in,
                                                     char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    return jiroa::ami::ami_init<Rx>(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in,
                                   AMI_parameters_out, AMI_memory_handle, msg);
}

__attribute__((visibility("default"))) long AMI_GetWave(double* wave, long wave_size, double* clock_times,
                                                        char** AMI_parameters_out, void* AMI_memory) {
    return jiroa::ami::ami_get_wave<Rx>(wave, wave_size, clock_times, AMI_parameters_out, AMI_memory);
}

__attribute__((visibility("default"))) long AMI_Close(void* AMI_memory) {
    return jiroa::ami::ami_close<Rx>(AMI_memory);   // 0 for NULL, a closed or an unknown handle
}

}  // extern "C"
