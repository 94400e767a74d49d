// jiroa_tx.cpp: the transmitter's IBIS-AMI library (build/model/ami/jiroa_tx.so), a thin extern "C"
// layer over the model's Driver (model/src/blocks.hpp). model/ami/README.md says how to load it.
//
// The standard's split. The simulator builds the channel's impulse from the IBIS buffer of jiroa.ibs
// (model jiroa_tx: the I-V tables of a pump's drive, the V-T tables of a drive's start edge between
// their levels, C_comp) and the passive channel, per unit of stimulus (the buffer's full transition
// from its [Pulldown] level to its [Pullup] level); this library carries only what that buffer is not:
// each drive ends after drv_width_s and the line's source returns to 0 V until the next drive (the
// pumps' hand-over gap, between equal bits too), and the buffer's two levels are not symmetric about
// that 0 V. Neither is LTI in the stimulus, so both are in AMI_GetWave only; AMI_Init returns the
// impulse unchanged (Init_Returns_Impulse False in jiroa_tx.ami): a statistical (Init-only) analysis
// sees this transmitter as the buffer alone, a full-width NRZ source. Use the time-domain flow.
//
// What GetWave writes. The stimulus x(t) carries one symbol a UI; the symbol of UI k is the sign of x at
// the first sample at or after the middle of that UI (a_k = +1 one, -1 zero, 0 idle when x is exactly 0).
// The output, in units of the stimulus (the buffer's full transition), 0 where the source is 0 V:
//     y(t) = sum_k c_k d(t - t_k),   c_k = a_k / 2 + |a_k| drv_asym,   t_k = k UI + latency,
// d = Driver::split_drive_integral's drive: the buffer draws the faster of a drive's two edges (the ramp
// b = min(ramp, ramp_end), ramp = drv_edge_s / 0.8, ramp_end = drv_edge_end_s / 0.8: the start at every
// corner's fit), and d has what is left, a start ramp of sqrt(ramp^2 - b^2) centred at 0 and an end ramp
// of sqrt(ramp_end^2 - b^2) centred at drv_width_s (the faster one an ideal step). drv_asym = (V_hi + V_lo) / (2 (V_hi - V_lo)) of the buffer's two levels V_hi,
// V_lo into its 50 ohm fixture, so that a one drives at V_hi, a zero at V_lo and the gap and an idle line
// at 0 V: the threshold of the receiver (trimmed to the idle line, docs/interfaces.md) is 0 of y * h.
// Each sample is the mean of y over its interval [n ts, (n + 1) ts) (the integral of d, not a point of
// it): a simulator convolves the samples as held over their interval with its impulse (the step
// differenced at the sample interval), so a drive's sub-sample timing is kept at any sample interval,
// whole fraction of the UI or not.
// latency = max(UI, UI/2 + 2 ts + start ramp / 2): the symbol of UI k is read before the first sample
// that its drive reaches, so the layer is causal at any sample interval and any block length. It is a
// pure delay.
#include <algorithm>
#include <array>
#include <cmath>
#include <new>
#include <string>

#include "ami_common.hpp"
#include "blocks.hpp"

namespace {

using jiroa::ami::AmiError;

const std::vector<std::string> kNames = {"drv_asym", "drv_edge_s", "drv_edge_end_s", "drv_width_s"};

struct Tx {
    // the strings handed back where no instance can keep one (ami_common.hpp ami_init, ami_get_wave)
    static constexpr const char* kRoot = "jiroa_tx";
    static constexpr const char* kOutOfMemory = "jiroa_tx: out of memory";
    static constexpr const char* kOutOfMemoryOut = "(jiroa_tx (status \"error: out of memory\"))";
    static constexpr const char* kNullHandle = "jiroa_tx: error: AMI_memory_handle is NULL";
    static constexpr const char* kNullHandleOut = "(jiroa_tx (status \"error: AMI_memory_handle is NULL\"))";
    static constexpr const char* kNoInstanceOut =
        "(jiroa_tx (status \"error: no model instance: AMI_Init was not called or could not keep one\"))";
    std::string msg, out;
    bool ok = false;
    double ts = 0, ui = 0, latency = 0, asym = 0, lead = 0, reach = 0;
    jiroa::Params p;
    jiroa::Driver* drv = nullptr;        // made once the parameters are read
    long n = 0;                          // samples processed so far (time of sample i: (n + i) ts)
    long next_k = 0;                     // the next symbol to read
    std::array<int, 16> sym{};           // a_k by k mod 16 (a drive lasts less than 2 UI)
    ~Tx() { delete drv; }

    void set_out(const std::string& status) { out = std::string("(") + kRoot + " (status " + jiroa::ami::quoted(status) + "))"; }

    // AMI_Init's work (ami_init): the impulse is returned unchanged (the drive's gap and the levels'
    // asymmetry about it are in AMI_GetWave, as neither is LTI)
    std::string start(const double*, long, long, double ts_, double ui_, const jiroa::ami::ParamTree& t) {
        init(t, ts_, ui_);
        return "jiroa_tx: ready; the impulse is returned unchanged (the drive's gap and the levels' asymmetry are in AMI_GetWave)";
    }
    void wave(double* w, long size, double*) { get_wave(w, size); }   // a transmitter recovers no clock
    static void no_clock(double*) {}

    void init(const jiroa::ami::ParamTree& t, double ts_, double ui_) {
        jiroa::ami::check_names(t, kNames);
        jiroa::ami::check_timing(ts_, ui_);
        ts = ts_, ui = ui_;
        // The Driver's levels, source impedance and delay are the analog buffer's (the .ibs) or a pure
        // delay: finite stand-ins, unused here.
        p.drv_f_hz = 1e9, p.drv_cs_f = 1e-12, p.drv_rsw_ohm = 0, p.drv_vs_v = 1, p.drv_asym_v = 0, p.drv_delay_s = 0;
        p.ui_s = ui;
        asym = jiroa::ami::number(t, "drv_asym", -0.5, 0.5);
        if (!(std::fabs(asym) < 0.5)) throw AmiError{"|drv_asym| must be below 0.5 (a one must drive above the gap, a zero below it)"};
        p.drv_edge_s = jiroa::ami::number(t, "drv_edge_s", 1e-15, 1e-6);
        p.drv_edge_end_s = jiroa::ami::number(t, "drv_edge_end_s", 1e-15, 1e-6);
        p.drv_width_s = jiroa::ami::number(t, "drv_width_s", 1e-15, 1e-6);
        if (p.drv_width_s > ui * (1 + 1e-9)) throw AmiError{"drv_width_s is longer than bit_time (a drive is at most one UI)"};
        if (p.drv_edge_s / 0.8 > ui || p.drv_edge_end_s / 0.8 > ui) throw AmiError{"a drive's edge (10-90 % / 0.8) is longer than bit_time"};
        drv = new jiroa::Driver(p);
        lead = drv->split_start_ramp_s() / 2;
        latency = std::max(ui, 0.5 * ui + 2 * ts + lead);
        reach = drv->width_s() + drv->split_end_ramp_s() / 2;
        ok = true;
    }

    // One block: read each UI's symbol at its first sample at or after its middle, then write the mean
    // of y over each sample's interval.
    void get_wave(double* w, long size) {
        for (long i = 0; i < size; ++i) {
            const double t0 = static_cast<double>(n + i) * ts, t1 = t0 + ts;
            while ((static_cast<double>(next_k) + 0.5) * ui <= t0) {
                const double x = w[i];
                sym[next_k & 15] = x > 0 ? 1 : (x < 0 ? -1 : 0);
                ++next_k;
            }
            double y = 0;
            // symbols whose drive can reach [t0, t1): t_k - lead < t1 and t_k + reach > t0
            const long k_hi = std::min(next_k - 1, static_cast<long>(std::floor((t1 - latency + lead) / ui)));
            for (long k = std::max(0L, static_cast<long>(std::floor((t0 - latency - reach) / ui))); k <= k_hi; ++k) {
                const int a = sym[k & 15];
                const double tk = static_cast<double>(k) * ui + latency;
                y += (0.5 * a + (a != 0 ? asym : 0.0)) *
                     (drv->split_drive_integral(t1 - tk) - drv->split_drive_integral(t0 - tk));
            }
            w[i] = y / ts;
        }
        n += size;
    }
};

}  // namespace

extern "C" {

__attribute__((visibility("default"))) long AMI_Init(double* impulse_matrix, long row_size, long aggressors,
                                                     double sample_interval, double bit_time, char* AMI_parameters_in,
                                                     char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    return jiroa::ami::ami_init<Tx>(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in,
                                   AMI_parameters_out, AMI_memory_handle, msg);
}

__attribute__((visibility("default"))) long AMI_GetWave(double* wave, long wave_size, double* clock_times,
                                                        char** AMI_parameters_out, void* AMI_memory) {
    return jiroa::ami::ami_get_wave<Tx>(wave, wave_size, clock_times, AMI_parameters_out, AMI_memory);
}

__attribute__((visibility("default"))) long AMI_Close(void* AMI_memory) {
    return jiroa::ami::ami_close<Tx>(AMI_memory);   // 0 for NULL, a closed or an unknown handle
}

}  // extern "C"
