// params.hpp: the model's parameter file (docs/interfaces.md) and the case file of overrides
// (model/README.md).
//
// Params reads the parameter file that the characterisation writes for one corner: one `name = value`
// a line, SI units, `#` starts a comment, a list is values separated by spaces. Every key of
// docs/interfaces.md must be there exactly once with the right number of finite values; an unknown,
// missing, repeated, non-finite or unparsable key is an error that names the file, the line and the
// key (ModelError). Physical signs are checked too (a capacitance, a resistance, a rate, a gain or a
// pole that is not positive is refused). `dly_dead_codes` is `none` or the dead delay codes (1..31, at
// most kDlyDeadMax, none repeated); a file without it is refused like any file missing a key. A dead
// code's entries of dly_delay_s and dlyb_delay_s must be kDlyDeadFill and a live code's must not.
//
// CaseFile reads a case file: the same syntax, keys of model/README.md (global and per bit, e.g.
// `bit3.slicer_offset_e_v`, `clock_dead`, `noise_rms_v`); every key is optional, but an unknown,
// repeated or garbled one is an error as above. Its values sit on top of the parameter file.
#pragma once
#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace jiroa {

// Every error of the model (bad file, bad key, bad argument) is one of these; its message says which.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int kBits = 16;        // data bits of the bus
constexpr int kTrimBits = 7;     // trim pin code width: the sign and 6 magnitude bits (rtl TRIM_W)
constexpr int kTrimMax = (1 << (kTrimBits - 1)) - 1;   // the largest magnitude, 63
constexpr int kTrimCodes = 2 * kTrimMax + 1;           // signed trim index -63..+63
constexpr int kDlyCodes = 32;    // delay codes 0..31
constexpr int kDlyDeadMax = 8;   // at most this many dead delay codes (docs/interfaces.md)
constexpr double kDlyDeadFill = -1.0;   // a dead code's entry of dly_delay_s / dlyb_delay_s: no delay
constexpr double kDlyLiveMax = 1e-8;    // a live code's entry is a delay change within +-10 ns
constexpr int kRxDelayMax = 128;        // the case file's rx_delay_ui: at most this many UI (whole UI)

// One `name = value...` file read into key -> (line, tokens); syntax errors are thrown here.
struct KeyValueFile {
    std::string path;
    std::map<std::string, std::pair<int, std::vector<std::string>>> entries;
    static KeyValueFile read(const std::string& path);
    // The values of `key` as numbers (each finite), exactly `count` of them (count < 0: one or more).
    std::vector<double> numbers(const std::string& key, int count) const;
    std::string where(const std::string& key) const;
};

struct Params {
    std::string corner;
    double vdd_v = 0, ui_s = 0;
    double drv_cs_f = 0, drv_f_hz = 0, drv_vs_v = 0, drv_rsw_ohm = 0, drv_asym_v = 0;
    double drv_edge_s = 0, drv_edge_end_s = 0, drv_delay_s = 0, drv_width_s = 0;
    double fe_rin_ohm = 0, fe_cin_f = 0, fe_lift_v = 0, fe_gain = 0, fe_pole_hz = 0;
    double fe_delay_s = 0, fe_offset_v = 0;
    double slc_offset_v = 0;
    std::array<double, kTrimCodes> slc_trim_v{};
    double slc_aperture_s = 0, slc_aperture_width_s = 0, slc_sens_v = 0;
    std::array<double, kDlyCodes> dly_delay_s{}, dlyb_delay_s{};   // kDlyDeadFill at a dead code
    std::array<bool, kDlyCodes> dly_dead{};    // dly_dead_codes: the bit's clock does not toggle at that code
    double clk_ckd_delay_s = 0, clk_ckdb_delay_s = 0;

    static Params read(const std::string& path);
    static const std::vector<std::string>& keys();   // the keys of docs/interfaces.md, in its order
};

// Per-bit overrides of a case file (NaN / -1: not given).
struct BitCase {
    double slicer_offset_e_v = 0, slicer_offset_o_v = 0;   // trip-point shift at the slicer input
    bool has_offset_e = false, has_offset_o = false;
    double skew_s = 0;                                     // the bit's data launched this much later
    bool has_skew = false;
    bool line_dead = false;                                // the bit's line carries nothing (idle level)
    int dly_stuck = -1;                                    // the delay code stays here (-1: not stuck)
    int rx_delay_ui = -1;                                  // the bit's receive path this many UI longer
                                                           // (-1: the case's rx_delay_ui)
};

struct CaseFile {
    std::string path;                  // empty: no case file
    double noise_rms_v = 1e-3;         // input-referred at the receiver pad, V rms (model assumption)
    double jitter_rms_s = 2e-12;       // sampling-instant jitter, s rms (model assumption)
    bool has_noise = false, has_jitter = false;
    double offset_sigma_v = 0;         // spread of each slicer's offset at its input, V (drawn per slicer)
    double skew_sigma_s = 0;           // spread of each bit's data skew, s (drawn per bit)
    unsigned long long spread_seed = 1;// seed of those draws (fixed; independent of the run's seed)
    bool clock_dead = false;           // no forwarded clock: the slicers never fire
    double clock_skew_s = 0;           // the forwarded clock's pad arrives this much later
    int rx_delay_ui = 0;               // every bit's receive path this many UI longer (a bit's own key wins)
    std::array<BitCase, kBits> bit{};

    static CaseFile none() { return CaseFile{}; }
    static CaseFile read(const std::string& path);
    static const std::vector<std::string>& global_keys();
    static const std::vector<std::string>& bit_keys();
};

}  // namespace jiroa
