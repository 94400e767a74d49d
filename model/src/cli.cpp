// cli.cpp: build/model/jiroa_model, the model's command-line tool (model/README.md).
//
//   jiroa_model pad     --params P --victim F --agg1 F --agg2 F --t-first T [--t-first-agg T] --t-stop T --dt DT --out FILE
//                       [--dly CODE --edges FILE]
//   jiroa_model bathtub --params P [--case F] --dly CODE [--bit B] [--trim-e CODE --trim-o CODE]
//                       [--jitter-rms S] [--noise-rms V] [--ber 1e-12] [--step 1e-12] --out FILE [--vout FILE]
//   jiroa_model channel --params P --out FILE
//   jiroa_model bus     --params P [--case F] [--codes F] --bits N [--seed S] [--jitter-rms S] [--noise-rms V]
//   jiroa_model impulse --params P --dt TS --n N --out FILE
//   jiroa_model supply-z --out FILE                         the package supply's Z_pq on a fixed grid
//   jiroa_model supply-run --in FILE --dt DT --out FILE     its rails for given port currents
//   jiroa_model lane-supply --params P --supply S --victim F --agg1 F --agg2 F --t-first T --t-first-agg T --t-stop T
//                       --dt DT --out FILE                  the lane's four transmitters on pkg_pdn's rails
//   jiroa_model bus-supply --params P --supply S [--case F] [--codes F] --bits N [--seed S] [--driver pump|sst]
//                       the bus's noiseless sampling margins with and without the shared supply
// The supply commands also take --pdn FILE (default: the build's channel/pkg_pdn.spice, or $JIROA_PDN).
// Every command also takes --channel FILE (default: the build's channel/pkg_channel.spice, or
// $JIROA_CHANNEL). Figures are printed as `name = number` lines; any error exits 1 with a message.
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "bathtub.hpp"
#include "bus.hpp"
#include "supply.hpp"
#include "supply_bus.hpp"

using namespace jiroa;

namespace {

struct Args {
    std::string cmd;
    std::map<std::string, std::string> opt;
    const std::string& need(const std::string& k) const {
        auto it = opt.find(k);
        if (it == opt.end()) throw ModelError(cmd + ": option --" + k + " is required");
        return it->second;
    }
    bool has(const std::string& k) const { return opt.count(k) > 0; }
    double num(const std::string& k) const { return number(k, need(k)); }
    double num_or(const std::string& k, double dflt) const { return has(k) ? num(k) : dflt; }
    static double number(const std::string& k, const std::string& s) {
        char* end = nullptr;
        double v = std::strtod(s.c_str(), &end);
        if (end == s.c_str() || *end != '\0' || !std::isfinite(v))
            throw ModelError("option --" + k + ": '" + s + "' is not a finite number");
        return v;
    }
    int integer(const std::string& k) const {
        double v = num(k);
        if (v != std::floor(v) || std::fabs(v) > 2e9) throw ModelError("option --" + k + " must be a whole number");
        return static_cast<int>(v);
    }
};

Args parse(int argc, char** argv, const std::map<std::string, std::set<std::string>>& allowed) {
    if (argc < 2) throw ModelError("usage: jiroa_model pad|bathtub|channel|bus|impulse|supply-z|supply-run|lane-supply|bus-supply --option value ...");
    Args a;
    a.cmd = argv[1];
    auto it = allowed.find(a.cmd);
    if (it == allowed.end()) throw ModelError("unknown command '" + a.cmd + "' (pad, bathtub, channel, bus, impulse, supply-z, supply-run, lane-supply, bus-supply)");
    for (int i = 2; i < argc; i += 2) {
        std::string k = argv[i];
        if (k.rfind("--", 0) != 0) throw ModelError(a.cmd + ": expected an option, got '" + k + "'");
        k = k.substr(2);
        if (!it->second.count(k) && k != "channel") throw ModelError(a.cmd + ": unknown option --" + k);
        if (i + 1 >= argc) throw ModelError(a.cmd + ": option --" + k + " has no value");
        if (a.opt.count(k)) throw ModelError(a.cmd + ": option --" + k + " is repeated");
        a.opt[k] = argv[i + 1];
    }
    return a;
}

std::vector<int> read_bits(const std::string& path) {
    if (path == "idle") return {};   // the word idle: the line carries nothing (pad tool's aggressors)
    std::ifstream in(path);
    if (!in) throw ModelError(path + ": cannot open the bit file");
    std::vector<int> bits;
    std::string tok;
    while (in >> tok) {
        if (tok != "0" && tok != "1") throw ModelError(path + ": '" + tok + "' is not a bit (0 or 1)");
        bits.push_back(tok == "1");
    }
    if (bits.empty()) throw ModelError(path + ": no bits");
    return bits;
}

void figure(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }

Channel load_channel(const Args& a) { return Channel::load(a.has("channel") ? a.opt.at("channel") : Channel::default_path()); }

CaseFile load_case(const Args& a) {
    CaseFile c = a.has("case") ? CaseFile::read(a.opt.at("case")) : CaseFile::none();
    if (a.has("noise-rms")) {
        c.noise_rms_v = a.num("noise-rms");
        if (c.noise_rms_v < 0) throw ModelError("option --noise-rms must not be negative");
    }
    if (a.has("jitter-rms")) {
        c.jitter_rms_s = a.num("jitter-rms");
        if (c.jitter_rms_s < 0) throw ModelError("option --jitter-rms must not be negative");
    }
    return c;
}

std::FILE* open_out(const std::string& path) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw ModelError(path + ": cannot write the output file");
    return f;
}

void close_out(std::FILE* f, const std::string& path) {
    if (std::fflush(f) != 0 || std::ferror(f) || std::fclose(f) != 0) throw ModelError(path + ": write error");
}

// ---- pad: the receiver pad and the front-end output of one lane (victim between two aggressors)
// A trained-codes file (bitN_trim_e, bitN_trim_o, bitN_dly for every bit, pin codes): every key known,
// every code whole and in its range (trims 0..2^kTrimBits - 1, delay 0..kDlyCodes - 1).
std::array<SupplyBus::Codes, kBits> read_codes(const std::string& path) {
    const KeyValueFile f = KeyValueFile::read(path);
    for (const auto& e : f.entries) {
        bool known = false;
        for (int b = 0; b < kBits; ++b)
            for (const char* k : {"_trim_e", "_trim_o", "_dly"}) known = known || e.first == "bit" + std::to_string(b) + k;
        if (!known) throw ModelError(f.where(e.first) + " is not a code key (bitN_trim_e, bitN_trim_o, bitN_dly)");
    }
    std::array<SupplyBus::Codes, kBits> codes;
    for (int b = 0; b < kBits; ++b) {
        int v[3];
        const char* keys[3] = {"_trim_e", "_trim_o", "_dly"};
        for (int i = 0; i < 3; ++i) {
            const std::string key = "bit" + std::to_string(b) + keys[i];
            const double x = f.numbers(key, 1)[0];
            const int top = i < 2 ? (1 << kTrimBits) - 1 : kDlyCodes - 1;
            if (x != std::floor(x) || x < 0 || x > top)
                throw ModelError(f.where(key) + " must be a code 0.." + std::to_string(top));
            v[i] = static_cast<int>(x);
        }
        codes[b] = {v[0], v[1], v[2]};
    }
    return codes;
}

int cmd_pad(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const Channel ch = load_channel(a);
    const std::vector<int> v = read_bits(a.need("victim")), a1 = read_bits(a.need("agg1")), a2 = read_bits(a.need("agg2"));
    const double t_first = a.num("t-first"), t_stop = a.num("t-stop"), dt = a.num("dt");
    const double t_first_agg = a.num_or("t-first-agg", t_first);   // the aggressors' bit 0, if they start elsewhere
    if (!(dt > 0) || !(t_stop > 0) || t_stop / dt > 5e7) throw ModelError("pad: --dt and --t-stop must be positive, at most 5e7 points");
    const LinkResponses r = LinkResponses::make(p, ch);
    const Driver drv(p);
    const RxFrontEnd fe(p);
    const std::vector<int>* bits[3] = {&v, &a1, &a2};
    const double span = r.pad[0].v.size() * r.pad[0].dt;
    const double t0 = r.pad[0].t0;
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    const long npts = static_cast<long>(std::floor(t_stop / dt + 1e-9)) + 1;
    for (long i = 0; i < npts; ++i) {
        const double t = i * dt;
        double pad = fe.lift_v(), y = fe.offset_v();
        for (int l = 0; l < 3; ++l) {
            const auto& b = *bits[l];
            const double trel = t - (l == 0 ? t_first : t_first_agg) - drv.delay_s();
            const long khi = static_cast<long>(std::floor((trel + t0) / p.ui_s));
            const long klo = static_cast<long>(std::ceil((trel + t0 - span) / p.ui_s));
            for (long k = std::max(0L, klo); k <= khi && k < static_cast<long>(b.size()); ++k) {
                const double lv = drv.level(b[k] ? +1 : -1);
                pad += lv * r.pad[l].at(trel - k * p.ui_s);
                y += lv * r.fe[l].at(trel - k * p.ui_s);
            }
        }
        std::fprintf(f, "%.6e %.6e %.6e\n", t, pad, y);
    }
    close_out(f, out);
    // The two slicers' clock edges at delay code --dly, in the same time base as the waveform: CKD (even
    // slicer) and CKDB (odd slicer) rising, from the clock lane's pad through the fitted clock path and
    // delay cell (ClockPath::ckd, ckdb); one line a clock period m, `m t_ckd t_ckdb`, through t_stop.
    // The edges are those of the clock pins, as the lane measures its sampling margin from them (the
    // slicer's own decision instant, slc_aperture_s later, does not enter).
    if (a.has("dly") != a.has("edges")) throw ModelError("pad: --dly and --edges go together");
    if (a.has("dly")) {
        const int code = static_cast<int>(a.num("dly"));
        if (code < 0 || code >= kDlyCodes || code != a.num("dly")) throw ModelError("pad: --dly must be a code 0..31");
        const DelayCell dly(p);
        if (dly.dead(code)) throw ModelError("pad: delay code " + std::to_string(code) + " is dead on this fit");
        const ClockPath clock(p, drv, r.clk_pad.v, r.clk_pad.dt, r.clk_pad.t0);
        const std::string eout = a.opt.at("edges");
        std::FILE* g = open_out(eout);
        for (int m = 0; clock.ckd(m, dly.ckd(code)) <= t_stop; ++m)
            std::fprintf(g, "%d %.6e %.6e\n", m, clock.ckd(m, dly.ckd(code)), clock.ckdb(m, dly.ckdb(code)));
        close_out(g, eout);
    }
    figure("pad_points", static_cast<double>(npts));
    figure("source_ohm", drv.source_ohm());
    figure("dc_through", r.dc_through);
    return 0;
}

// ---- channel: the pulse responses of Channel with the driver's edge and the front end's input
int cmd_channel(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const Channel ch = load_channel(a);
    const LinkResponses r = LinkResponses::make(p, ch);
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    double pk[4] = {0, 0, 0, 0};
    const Sampled* s[4] = {&r.pad[0], &r.pad[1], &r.next_a1, &r.clk_pad};
    const double dt = r.pad[0].dt, t0 = r.pad[0].t0;
    for (size_t i = 0; i < r.pad[0].v.size(); ++i) {
        const double t = i * dt - t0;
        std::fprintf(f, "%.6e", t);
        for (int k = 0; k < 4; ++k) {
            std::fprintf(f, " %.8e", s[k]->v[i]);
            if (std::fabs(s[k]->v[i]) > std::fabs(pk[k])) pk[k] = s[k]->v[i];
        }
        std::fprintf(f, "\n");
    }
    close_out(f, out);
    figure("source_ohm", Driver(p).source_ohm());
    figure("dc_through", r.dc_through);
    figure("through_peak", pk[0]);
    figure("fext_peak", pk[1]);
    figure("next_peak", pk[2]);
    figure("clock_peak", pk[3]);
    figure("unknowns", ch.unknowns());
    figure("bandwidth", ch.bandwidth());
    return 0;
}

// ---- impulse: the channel's impulse responses at any sample interval, for the AMI libraries' tests
// and for a package team's check (model/ami/README.md). Per volt of source EMF at TV (behind the
// driver's Zs, into the front end's Rin || Cin at every R pad: Channel with this file's terminations),
// at RV from TV (through), from TA1 and from TA2 (the neighbours' crosstalk). Computed on the model's
// own grid (1 ps, 16,384 points, 2 ns before t = 0, the wrapped acausal part cut as in
// LinkResponses::make), integrated to the step response s(t) (trapezoids) and differenced at the
// requested interval: h[i] = (s(i TS) - s((i-1) TS)) / TS, V/s, i = 0..N-1, so that h TS summed is the
// step and a waveform held over each sample convolves exactly. Beyond 14.4 ns the response is 0 (the
// pulse has fallen below 2e-4 of its peak by 14 ns: model/README.md). Writes `t h_through h_a1 h_a2`.
int cmd_impulse(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const Channel ch = load_channel(a);
    const double ts = a.num("dt");
    const int n = a.integer("n");
    if (!(ts >= 1e-14 && ts <= 1e-9)) throw ModelError("impulse: --dt must lie within 1e-14 .. 1e-9 s");
    if (n < 1 || n > 10000000) throw ModelError("impulse: --n must be 1 .. 1e7");
    const Driver drv(p);
    const RxFrontEnd fe(p);
    const Channel::Terminations term{drv.source_ohm(), fe.rin_ohm(), fe.cin_f()};
    const int nf = 16384;
    const double dt = 1e-12, t0 = 2e-9;
    const Channel::Spectra sp = ch.sweep(term, nf, dt, 50e9);
    const int src[3] = {Channel::SV, Channel::SA1, Channel::SA2};
    std::vector<Sampled> step(3);
    for (int l = 0; l < 3; ++l) {
        std::vector<cplx> y(nf / 2 + 1);
        for (int k = 0; k <= nf / 2; ++k)
            y[k] = sp.h[k][src[l]][Channel::RV] * std::exp(cplx(0, -2 * M_PI * k * sp.df() * t0));
        std::vector<double> h = inverse_real(y, nf, dt);
        const int causal = static_cast<int>(std::floor(t0 / dt));
        std::fill(h.begin(), h.begin() + causal, 0.0);
        std::vector<double> s(nf, 0.0);
        for (int i = 1; i < nf; ++i) s[i] = s[i - 1] + 0.5 * (h[i - 1] + h[i]) * dt;
        step[l] = Sampled{s, dt, t0};
    }
    const double t_end = nf * dt - t0 - dt;   // the step holds its last value beyond the grid
    auto s_at = [&](int l, double t) { return t >= t_end ? step[l].v.back() : step[l].at(t); };
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    double area = 0;
    for (int i = 0; i < n; ++i) {
        const double t = i * ts;
        std::fprintf(f, "%.9e", t);
        for (int l = 0; l < 3; ++l) {
            const double hi = (s_at(l, t) - s_at(l, t - ts)) / ts;
            std::fprintf(f, " %.9e", hi);
            if (l == 0) area += hi * ts;
        }
        std::fprintf(f, "\n");
    }
    close_out(f, out);
    figure("impulse_points", n);
    figure("impulse_dt_s", ts);
    figure("dc_through", sp.h[0][Channel::SV][Channel::RV].real());
    figure("step_through_end", area);
    figure("source_ohm", drv.source_ohm());
    return 0;
}

// ---- bathtub: BER against sampling phase for one bit of the bus with its crosstalk (Bathtub), and
// at the code's own instant against the slicers' threshold (--vout)
int cmd_bathtub(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const CaseFile c = load_case(a);
    const Channel ch = load_channel(a);
    const int code = a.integer("dly");
    if (code < 0 || code >= kDlyCodes) throw ModelError("bathtub: --dly must be 0..31");
    const int bit = a.has("bit") ? a.integer("bit") : 7;
    if (bit < 0 || bit >= kBits) throw ModelError("bathtub: --bit must be 0..15");
    const double target = a.num_or("ber", 1e-12);
    if (!(target > 0 && target < 0.5)) throw ModelError("bathtub: --ber must be in (0, 0.5)");
    const double step = a.num_or("step", 1e-12);
    if (!(step >= 1e-13 && step <= 2e-11)) throw ModelError("bathtub: --step must be 0.1..20 ps");
    if (a.has("trim-e") != a.has("trim-o")) throw ModelError("bathtub: --trim-e and --trim-o go together");
    const Bus bus(p, c, ch, 1);
    if (c.clock_dead) throw ModelError("bathtub: the case has no forwarded clock");
    const Slicer& sl = bus.slicer();
    const double noise = RxFrontEnd(p).gain() * c.noise_rms_v;
    const Bathtub bt(noise, sl.sens_v(), c.jitter_rms_s, step);
    const Driver& drv = bus.driver();
    Bathtub::Curve curve[2], vcurve[2];
    int trims[2];
    // the voltage sweep's step: a tenth of the noise's sigma at the slicer input (at least 0.1 mV)
    const double vstep = std::max(1e-4, noise / 10);
    double vrange = 0.05;
    std::function<BathtubPoint(double)> points[2];
    for (int s = 0; s < 2; ++s) {
        if (a.has("trim-e")) {   // the trained pin codes (Slicer::signed_index refuses one outside 0..127)
            trims[s] = a.integer(s == 0 ? "trim-e" : "trim-o");
            Slicer::signed_index(trims[s]);
        } else {
            trims[s] = bus.best_trim(bit, s);
        }
        const double trip = sl.trip(Slicer::signed_index(trims[s]), bus.bit_offset(bit, s));
        const double t_nom = bus.sample_time(bit, s, 1000, code);
        const Bus::Taps at0 = bus.taps(bit, t_nom);
        const long k_target = at0.k0[0] - at0.main;
        points[s] = [&, trip, t_nom, k_target](double ph) {
            const Bus::Taps tp = bus.taps(bit, t_nom + ph);
            BathtubPoint pt;
            const long jm = tp.k0[0] - k_target;
            double cm = 0;
            for (int l = 0; l < LinkResponses::kLines; ++l) {
                if (!tp.present[l]) continue;
                for (size_t j = 0; j < tp.c[l].size(); ++j) {
                    const double cj = tp.c[l][j];
                    if (l == 0 && static_cast<long>(j) == jm) { cm = cj; continue; }
                    pt.half_swing.push_back(p.drv_vs_v * cj);
                    pt.shift += p.drv_asym_v * cj;
                }
            }
            if (!tp.present[0]) cm = 0;
            const double off = RxFrontEnd(p).offset_v();
            pt.mu_one = off + drv.level(+1) * cm - trip;
            pt.mu_zero = off + drv.level(-1) * cm - trip;
            return pt;
        };
        curve[s] = bt.sweep(points[s], p.ui_s);
        // +-1.2 times the farthest of the levels about the threshold (both slicers): the whole eye
        const BathtubPoint p0 = points[s](0.0);
        vrange = std::max(vrange, 1.2 * std::max(std::fabs(p0.mu_one), std::fabs(p0.mu_zero)));
    }
    if (a.has("vout"))   // one grid for both slicers (the file's first column)
        for (int s = 0; s < 2; ++s) vcurve[s] = bt.vsweep(points[s], 0.0, vrange, vstep);
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    std::fprintf(f, "# phase_s phase_ui log10_ber_even log10_ber_odd (bit %d, delay code %d, trims %d %d)\n", bit,
                 code, trims[0], trims[1]);
    for (size_t i = 0; i < curve[0].ber.size(); ++i)
        std::fprintf(f, "%.6e %.6f %.4f %.4f\n", curve[0].phase_s[i], curve[0].phase_s[i] / p.ui_s,
                     std::log10(std::max(curve[0].ber[i], 1e-300)), std::log10(std::max(curve[1].ber[i], 1e-300)));
    close_out(f, out);
    if (a.has("vout")) {
        const std::string vout = a.opt.at("vout");
        std::FILE* g = open_out(vout);
        std::fprintf(g, "# offset_v offset_mv log10_ber_even log10_ber_odd (bit %d, delay code %d, trims %d %d: "
                        "the threshold moved by offset_v at the slicer input, at the code's instant)\n",
                     bit, code, trims[0], trims[1]);
        for (size_t i = 0; i < vcurve[0].ber.size(); ++i)
            std::fprintf(g, "%.6e %.4f %.4f %.4f\n", vcurve[0].phase_s[i], vcurve[0].phase_s[i] * 1e3,
                         std::log10(std::max(vcurve[0].ber[i], 1e-300)), std::log10(std::max(vcurve[1].ber[i], 1e-300)));
        close_out(g, vout);
    }
    // the eye width (not a margin) and the walls from the code's instant, each slicer
    const char* name[2] = {"even", "odd"};
    double worst = 1e9;
    bool all_inside = true;
    for (int s = 0; s < 2; ++s) {
        figure(("timing_width_" + std::string(name[s]) + "_ui").c_str(), Bathtub::width_below(curve[s], target) / p.ui_s);
        const Bathtub::Walls w = Bathtub::walls(curve[s], target);
        if (!w.inside || !w.closed) {
            all_inside = false;
            continue;
        }
        figure(("timing_early_" + std::string(name[s]) + "_ui").c_str(), w.early / p.ui_s);
        figure(("timing_late_" + std::string(name[s]) + "_ui").c_str(), w.late / p.ui_s);
        worst = std::min(worst, std::min(w.early, w.late) / p.ui_s);
        if (a.has("vout")) {
            const Bathtub::Walls v = Bathtub::walls(vcurve[s], target);
            if (v.inside && v.closed) {
                figure(("voltage_low_" + std::string(name[s]) + "_mv").c_str(), v.early * 1e3);
                figure(("voltage_high_" + std::string(name[s]) + "_mv").c_str(), v.late * 1e3);
            }
        }
    }
    figure("timing_width_ui", std::min(Bathtub::width_below(curve[0], target), Bathtub::width_below(curve[1], target)) / p.ui_s);
    if (all_inside) figure("timing_margin_ui", worst);   // no figure when an instant is outside its window
    else std::fprintf(stderr, "jiroa_model: bathtub: the code's instant is outside the passing window of a slicer "
                              "(or a wall is beyond the sweep): no timing_margin_ui\n");
    const size_t mid = curve[0].ber.size() / 2;
    figure("log10_ber_at_code_even", std::log10(std::max(curve[0].ber[mid], 1e-300)));
    figure("log10_ber_at_code_odd", std::log10(std::max(curve[1].ber[mid], 1e-300)));
    figure("trim_even", trims[0]);
    figure("trim_odd", trims[1]);
    figure("noise_rms_v", c.noise_rms_v);
    figure("jitter_rms_s", c.jitter_rms_s);
    return 0;
}

// ---- bus: the whole bus with the model's own codes, PRBS31 on every bit, errors counted
int cmd_bus(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const CaseFile c = load_case(a);
    const Channel ch = load_channel(a);
    const double nb = a.num("bits");
    if (!(nb >= 64 && nb <= 1e9) || nb != std::floor(nb)) throw ModelError("bus: --bits must be a whole number 64..1e9");
    const long bytes = static_cast<long>(std::ceil(nb / 8));
    const int seed = a.has("seed") ? a.integer("seed") : 1;
    const std::clock_t c0 = std::clock();
    Bus bus(p, c, ch, static_cast<std::uint64_t>(static_cast<unsigned>(seed)));
    if (a.has("codes")) {   // trained codes: bitN_trim_e, bitN_trim_o, bitN_dly for every bit, pin codes
        const std::array<SupplyBus::Codes, kBits> codes = read_codes(a.opt.at("codes"));
        for (int b = 0; b < kBits; ++b) {
            bus.set_codes(b, codes[b].trim_e, codes[b].trim_o, codes[b].dly);
            figure(("bit" + std::to_string(b) + "_dly").c_str(), codes[b].dly);
        }
    } else {                // the model's own codes
        for (int b = 0; b < kBits; ++b) {
            const int d = bus.best_dly(b);
            bus.set_codes(b, bus.best_trim(b, 0), bus.best_trim(b, 1), d < 0 ? 0 : d);
            figure(("bit" + std::to_string(b) + "_dly").c_str(), d);
        }
    }
    std::array<std::uint32_t, kBits> lfsr;
    for (int b = 0; b < kBits; ++b) lfsr[b] = 0x2A5F3C1Du + 0x9E3779B1u * static_cast<std::uint32_t>(b + 1), lfsr[b] &= 0x7FFFFFFF;
    const long warm = bus.latency_bytes() + 8;
    for (long n = 0; n < bytes + warm; ++n) {
        if (n == warm) bus.count_errors(true);
        for (int b = 0; b < kBits; ++b) {
            int byte = 0;
            for (int j = 0; j < 8; ++j) {   // PRBS31: x^31 + x^28 + 1
                const std::uint32_t s = lfsr[b];
                const std::uint32_t nbit = ((s >> 30) ^ (s >> 27)) & 1u;
                lfsr[b] = ((s << 1) | nbit) & 0x7FFFFFFFu;
                byte |= static_cast<int>(nbit) << j;
            }
            bus.put_tx(b, byte);
        }
        bus.step_byte();
    }
    const double cpu = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    long errors = 0, compared_min = -1, compared_all = 0;
    for (int b = 0; b < kBits; ++b) {
        errors += bus.errors(b);
        compared_all += bus.compared(b);
        compared_min = compared_min < 0 ? bus.compared(b) : std::min(compared_min, bus.compared(b));
        figure(("bit" + std::to_string(b) + "_errors").c_str(), static_cast<double>(bus.errors(b)));
    }
    figure("bus_bits", static_cast<double>(compared_min));
    figure("bus_bits_all", static_cast<double>(compared_all));
    figure("bus_errors", static_cast<double>(errors));
    figure("latency_bytes", bus.latency_bytes());
    figure("noise_rms_v", c.noise_rms_v);
    figure("jitter_rms_s", c.jitter_rms_s);
    figure("cpu_s", cpu);
    figure("bits_per_cpu_s", cpu > 0 ? compared_all / cpu : 0.0);
    return 0;
}

PackageSupply load_pdn(const Args& a) { return PackageSupply::load(a.has("pdn") ? a.opt.at("pdn") : PackageSupply::default_path()); }

// ---- supply-z: Z_pq of the package supply at 10 points a decade from 1 MHz to 20 GHz
int cmd_supply_z(const Args& a) {
    const PackageSupply ps = load_pdn(a);
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    std::fprintf(f, "# f_hz then re im of Z_pq (ohm) for p, q in VDD_TX VSS_TX VDD_RX VSS_RX GRET, p-major\n");
    int n = 0;
    double peak = 0, f_peak = 0;
    for (int k = 0; k <= 43; ++k) {
        const double fr = std::pow(10.0, 6.0 + k / 10.0);
        const PackageSupply::Matrix z = ps.impedance(fr);
        std::fprintf(f, "%.6e", fr);
        for (int p = 0; p < PackageSupply::kPorts; ++p)
            for (int q = 0; q < PackageSupply::kPorts; ++q) std::fprintf(f, " %.9e %.9e", z[p][q].real(), z[p][q].imag());
        std::fprintf(f, "\n");
        const double zd = std::abs(z[0][0] - z[0][1] - z[1][0] + z[1][1]);
        if (zd > peak) peak = zd, f_peak = fr;
        ++n;
    }
    close_out(f, out);
    const PackageSupply::Matrix z0 = ps.impedance(0);
    figure("supply_points", n);
    figure("supply_unknowns", ps.unknowns());
    figure("supply_dc_vdd_tx_ohm", z0[0][0].real());
    figure("supply_grid_peak_tx_ohm", peak);
    figure("supply_grid_peak_hz", f_peak);
    return 0;
}

// ---- supply-run: the rails of pkg_pdn for currents given on a uniform grid (rows `t i_vdd_tx i_vss_tx
// i_vdd_rx i_vss_rx`, each into its port from the die, t = k dt from 0); writes `t v_vdd_tx v_vss_tx
// v_vdd_rx v_vss_rx v_gret` against the plane (tests/test_supply.py holds it against ngspice's transient)
int cmd_supply_run(const Args& a) {
    const PackageSupply ps = load_pdn(a);
    const double dt = a.num("dt");
    if (!(dt > 0)) throw ModelError("supply-run: --dt must be positive");
    std::ifstream in(a.need("in"));
    if (!in) throw ModelError(a.opt.at("in") + ": cannot open the current file");
    PackageSupply::Waves inj;
    std::string line;
    long row = 0;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        std::istringstream ls(line);
        double t, x[4];
        std::string extra;
        if (!(ls >> t >> x[0] >> x[1] >> x[2] >> x[3]) || (ls >> extra) || !std::isfinite(t))
            throw ModelError(a.opt.at("in") + ": line " + std::to_string(row + 1) + " is not `t i i i i`");
        if (std::fabs(t - row * dt) > 1e-3 * dt) throw ModelError(a.opt.at("in") + ": the times are not k dt from 0");
        for (int q = 0; q < 4; ++q) inj[q].push_back(x[q]);
        ++row;
    }
    if (row < 2) throw ModelError(a.opt.at("in") + ": fewer than two rows");
    const PackageSupply::Waves v = ps.respond(inj, dt, 1.0);
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    for (long k = 0; k < row; ++k)
        std::fprintf(f, "%.6e %.9e %.9e %.9e %.9e %.9e\n", k * dt, v[0][k], v[1][k], v[2][k], v[3][k], v[4][k]);
    close_out(f, out);
    figure("supply_points", static_cast<double>(row));
    return 0;
}

// ---- lane-supply: the lane's four lanes (victim, two aggressors, clock lane) on pkg_pdn, as the lane deck
// has them: the transmitters' supply and line currents, the three data lines' receiver front ends (the
// clock line's receiver is the clock path's, not modelled)
int cmd_lane_supply(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const Channel ch = load_channel(a);
    const PackageSupply ps = load_pdn(a);
    const SupplyCurrent w = SupplyCurrent::read(a.need("supply"));
    const double t_first = a.num("t-first"), t_first_agg = a.num("t-first-agg"), t_stop = a.num("t-stop"), dt = a.num("dt");
    if (!(dt > 0) || !(t_stop > 0) || t_stop / dt > 2e7) throw ModelError("lane-supply: --dt and --t-stop must be positive, at most 2e7 points");
    const LinkResponses r = LinkResponses::make(p, ch);
    const size_t n = static_cast<size_t>(std::floor(t_stop / dt + 1e-9)) + 1;
    std::vector<RailLane> lanes(4);
    const char* keys[3] = {"victim", "agg1", "agg2"};
    for (int l = 0; l < 3; ++l) {
        for (int b : read_bits(a.need(keys[l]))) lanes[l].a.push_back(b ? +1 : -1);
        lanes[l].t_first = l == 0 ? t_first : t_first_agg;
    }
    // the data lanes hold their last bit after their stream (the bench's sources do); the clock lane
    // sends 1010... on CKQ (E high, O low) from the first edge
    const long last = static_cast<long>(std::ceil(t_stop / p.ui_s)) + 2;
    for (int l = 0; l < 3; ++l) {
        const long have = static_cast<long>(lanes[l].a.size()) + static_cast<long>(std::lround((lanes[l].t_first - kTck0) / p.ui_s));
        for (long k = have; k < last; ++k) lanes[l].a.push_back(lanes[l].a.back());
    }
    lanes[3].clock = true, lanes[3].lag_s = kTck / 4, lanes[3].t_first = kTck0 + kTck / 4;
    for (long k = 0; k < last; ++k) lanes[3].a.push_back(k % 2 == 0 ? +1 : -1);
    double mean_ma = 0;
    const PackageSupply::Waves inj = rail_currents(p, r, w, lanes, TxKind::kPump, dt, n, 0.0, &mean_ma);
    const PackageSupply::Waves v = ps.respond(inj, dt, 1.0);
    const std::string out = a.need("out");
    std::FILE* f = open_out(out);
    for (size_t k = 0; k < n; ++k)
        std::fprintf(f, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", k * dt, -inj[PackageSupply::VDD_TX][k], v[0][k], v[1][k],
                     v[2][k], v[3][k], v[4][k]);
    close_out(f, out);
    figure("supply_points", static_cast<double>(n));
    figure("supply_mean_a", w.mean_a());
    figure("supply_fe_g_a_per_v", w.fe_g_a_per_v);
    return 0;
}

// ---- bus-supply: the bus's noiseless sampling margins on the ideal supply and on the shared package supply,
// the pump's (the design) and an SST's of the same swing (SupplyBus); the codes as `bus` takes them
int cmd_bus_supply(const Args& a) {
    const Params p = Params::read(a.need("params"));
    const CaseFile c = load_case(a);
    const Channel ch = load_channel(a);
    const PackageSupply ps = load_pdn(a);
    const SupplyCurrent w = SupplyCurrent::read(a.need("supply"));
    const double nb = a.num("bits");
    if (!(nb >= 64 && nb <= 1e6) || nb != std::floor(nb)) throw ModelError("bus-supply: --bits must be a whole number 64..1e6");
    const std::string drv_kind = a.has("driver") ? a.opt.at("driver") : "both";
    if (drv_kind != "pump" && drv_kind != "sst" && drv_kind != "both") throw ModelError("bus-supply: --driver is pump, sst or both");
    const std::clock_t c0 = std::clock();
    Bus bus(p, c, ch, static_cast<std::uint64_t>(a.has("seed") ? a.integer("seed") : 1));
    std::array<SupplyBus::Codes, kBits> codes;
    if (a.has("codes")) {
        codes = read_codes(a.opt.at("codes"));
    } else {
        for (int b = 0; b < kBits; ++b) {
            const int d = bus.best_dly(b);
            codes[b] = {bus.best_trim(b, 0), bus.best_trim(b, 1), d < 0 ? 0 : d};
        }
    }
    const SupplyBus sb(bus, codes, ps, w);
    const long bits = static_cast<long>(nb);
    auto report = [&](const char* name, const SupplyBusResult& r, bool supply) {
        const std::string n(name);
        figure(("model_bus_margin_" + n + "_ui").c_str(), r.margin_ui);
        figure(("model_bus_margin_" + n + "_bit").c_str(), r.worst_bit);
        figure(("model_bus_margin_" + n + "_slicer").c_str(), r.worst_slicer);
        figure(("model_bus_voltage_" + n + "_mv").c_str(), r.voltage_mv);
        if (supply) {
            figure(("model_bus_" + n + "_bounce_mv").c_str(), r.bounce_tx_mv);
            figure(("model_bus_" + n + "_vss_tx_mv").c_str(), r.bounce_vss_tx_mv);
            figure(("model_bus_" + n + "_rx_mv").c_str(), r.bounce_rx_mv);
            figure(("model_bus_" + n + "_current_ma").c_str(), r.supply_mean_ma);
        }
    };
    const SupplyBusResult ideal = sb.run(bits, SupplyBus::kPump, false);
    report("ideal", ideal, false);
    figure("model_bus_supply_decisions", static_cast<double>(ideal.decisions));
    if (drv_kind != "sst") {
        const SupplyBusResult pump = sb.run(bits, SupplyBus::kPump, true);
        report("supply", pump, true);
    }
    if (drv_kind != "pump") {
        const SupplyBusResult sst = sb.run(bits, SupplyBus::kSst, true);
        report("sst", sst, true);
    }
    figure("model_bus_supply_bits", static_cast<double>(bits));
    figure("cpu_s", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::set<std::string>> allowed = {
        {"pad", {"params", "victim", "agg1", "agg2", "t-first", "t-first-agg", "t-stop", "dt", "out", "dly", "edges"}},
        {"bathtub", {"params", "case", "dly", "bit", "trim-e", "trim-o", "jitter-rms", "noise-rms", "ber", "step", "out", "vout"}},
        {"channel", {"params", "out"}},
        {"bus", {"params", "case", "codes", "bits", "seed", "jitter-rms", "noise-rms"}},
        {"impulse", {"params", "dt", "n", "out"}},
        {"supply-z", {"out", "pdn"}},
        {"supply-run", {"in", "dt", "out", "pdn"}},
        {"lane-supply", {"params", "supply", "victim", "agg1", "agg2", "t-first", "t-first-agg", "t-stop", "dt", "out", "pdn"}},
        {"bus-supply", {"params", "supply", "case", "codes", "bits", "seed", "driver", "pdn"}},
    };
    try {
        const Args a = parse(argc, argv, allowed);
        if (a.cmd == "pad") return cmd_pad(a);
        if (a.cmd == "bathtub") return cmd_bathtub(a);
        if (a.cmd == "channel") return cmd_channel(a);
        if (a.cmd == "impulse") return cmd_impulse(a);
        if (a.cmd == "supply-z") return cmd_supply_z(a);
        if (a.cmd == "supply-run") return cmd_supply_run(a);
        if (a.cmd == "lane-supply") return cmd_lane_supply(a);
        if (a.cmd == "bus-supply") return cmd_bus_supply(a);
        return cmd_bus(a);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "jiroa_model: %s\n", e.what());
        return 1;
    }
}
