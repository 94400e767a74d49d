// jiroa_tx.cpp: the transmitter's IBIS-AMI library (build/model/ami/jiroa_tx.so), a thin extern "C"
// layer over the model's Driver (model/src/blocks.hpp). model/ami/README.md says how to load it.
//
// What it models. The stimulus x(t) that the simulator hands to AMI_GetWave carries one symbol a UI;
// the symbol of UI k is the sign of x at the middle of that UI (a_k = +1 one, -1 zero, 0 idle when x is
// exactly 0). The output is the charge-pump driver's source in units of the stimulus, whose full swing
// (a zero to a one) is one unit, as the channel impulse is normalised (model/ami/README.md):
//     y(t) = sum_k  L_k / (2 drv_vs_v)  r(t - t_k),   L_k = a_k drv_vs_v + |a_k| drv_asym_v   (Driver::level)
//     t_k  = k UI + latency + drv_delay_s,            r = Driver::pulse
// r is one pump's drive: drv_width_s wide between its 50 % points, edges drv_edge_s / drv_edge_end_s
// (10-90 %), and 0 for the rest of the UI: the pumps' hand-over gap, between equal bits too. Both the gap
// and the asymmetry drv_asym_v (a level common to ones and zeros while a pump drives) are not LTI in the
// stimulus (the gap returns the source to 0 between equal bits; the asymmetry adds a waveform that does
// not depend on the data), so they are in AMI_GetWave only. AMI_Init returns the impulse unchanged
// (Init_Returns_Impulse False in jiroa_tx.ami): a statistical (Init-only) analysis sees this transmitter
// as a full-width NRZ source; use the time-domain flow.
// latency = max(UI, UI/2 + sample_interval + ramp/2 - drv_delay_s): a drive starts only after the middle
// of its UI has been read (ramp = drv_edge_s / 0.8, the 0-100 % rise), so the layer is causal at any
// sample interval and any block length. It is a pure delay.
// Every time is continuous: r is evaluated at each sample's time, so the sample interval and the UI need
// not be whole multiples of one another.
#include <algorithm>
#include <array>
#include <cmath>
#include <new>
#include <string>

#include "ami_common.hpp"
#include "blocks.hpp"

namespace {

using jiroa::ami::AmiError;

const std::vector<std::string> kNames = {"drv_vs_v", "drv_asym_v", "drv_edge_s", "drv_edge_end_s", "drv_delay_s",
                                         "drv_width_s"};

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
    double ts = 0, ui = 0, latency = 0, vs = 0;
    jiroa::Params p;
    jiroa::Driver* drv = nullptr;        // made once the parameters are read
    long n = 0;                          // samples processed so far (time of sample i: (n + i) ts)
    long next_k = 0;                     // the next symbol to read
    std::array<int, 16> sym{};           // a_k by k mod 16 (a drive lasts less than 2 UI)
    ~Tx() { delete drv; }

    void set_out(const std::string& status) { out = std::string("(") + kRoot + " (status " + jiroa::ami::quoted(status) + "))"; }

    // AMI_Init's work (ami_init): the impulse is returned unchanged (the drive's gap and asymmetry are in
    // AMI_GetWave, as neither is LTI)
    std::string start(const double*, long, long, double ts_, double ui_, const jiroa::ami::ParamTree& t) {
        init(t, ts_, ui_);
        return "jiroa_tx: ready; the impulse is returned unchanged (the drive's gap and asymmetry are in AMI_GetWave)";
    }
    void wave(double* w, long size, double*) { get_wave(w, size); }   // a transmitter recovers no clock
    static void no_clock(double*) {}

    void init(const jiroa::ami::ParamTree& t, double ts_, double ui_) {
        jiroa::ami::check_names(t, kNames);
        jiroa::ami::check_timing(ts_, ui_);
        ts = ts_, ui = ui_;
        // Driver's other keys (the source impedance) are the analog model's (the .ibs); finite stand-ins.
        p.drv_f_hz = 1e9, p.drv_cs_f = 1e-12, p.drv_rsw_ohm = 0;
        p.ui_s = ui;
        p.drv_vs_v = jiroa::ami::number(t, "drv_vs_v", 1e-3, 10);
        p.drv_asym_v = jiroa::ami::number(t, "drv_asym_v", -10, 10);
        if (!(std::fabs(p.drv_asym_v) < p.drv_vs_v)) throw AmiError{"|drv_asym_v| must be below drv_vs_v (a one must stay above a zero)"};
        p.drv_edge_s = jiroa::ami::number(t, "drv_edge_s", 1e-15, 1e-6);
        p.drv_edge_end_s = jiroa::ami::number(t, "drv_edge_end_s", 1e-15, 1e-6);
        p.drv_delay_s = jiroa::ami::number(t, "drv_delay_s", 0, 4 * ui);   // at most 4 UI: the symbol ring holds 16
        p.drv_width_s = jiroa::ami::number(t, "drv_width_s", 1e-15, 1e-6);
        if (p.drv_width_s > ui * (1 + 1e-9)) throw AmiError{"drv_width_s is longer than bit_time (a drive is at most one UI)"};
        if (p.drv_edge_s / 0.8 > ui || p.drv_edge_end_s / 0.8 > ui) throw AmiError{"a drive's edge (10-90 % / 0.8) is longer than bit_time"};
        drv = new jiroa::Driver(p);
        vs = p.drv_vs_v;
        latency = std::max(ui, 0.5 * ui + ts + drv->ramp_s() / 2 - drv->delay_s());
        ok = true;
    }

    // One block: read each UI's symbol at its middle, then write the source at every sample.
    void get_wave(double* w, long size) {
        const double wid = drv->width_s() + ui;   // a drive is non-zero within [t_k - ramp/2, t_k + width + ramp_end/2]
        for (long i = 0; i < size; ++i) {
            const double t = static_cast<double>(n + i) * ts;
            while ((static_cast<double>(next_k) + 0.5) * ui <= t) {
                const double x = w[i];
                sym[next_k & 15] = x > 0 ? 1 : (x < 0 ? -1 : 0);
                ++next_k;
            }
            double y = 0;
            // symbols whose drive can reach t: t_k within [t - wid - ui, t + ui]
            const double base = latency + drv->delay_s();
            const long k_hi = std::min(next_k - 1, static_cast<long>(std::floor((t - base) / ui)) + 1);
            for (long k = std::max(0L, static_cast<long>(std::floor((t - base - wid) / ui)) - 1); k <= k_hi; ++k)
                y += drv->level(sym[k & 15]) / (2 * vs) * drv->pulse(t - (static_cast<double>(k) * ui + base));
            w[i] = y;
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
