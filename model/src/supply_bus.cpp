// supply_bus.cpp: see supply_bus.hpp.
#include "supply_bus.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <functional>
#include <limits>

namespace jiroa {

namespace {
constexpr double kLineOhm = 50.0;   // the package line's impedance (channel/README.md: 50.00 ohm at 1 GHz)
}  // namespace

SupplyBus::SupplyBus(const Bus& bus, const std::array<Codes, kBits>& codes, const PackageSupply& pdn, const SupplyCurrent& w)
    : bus_(bus), codes_(codes), pdn_(pdn), w_(w) {
    for (const auto& c : codes_) {
        Slicer::signed_index(c.trim_e);
        Slicer::signed_index(c.trim_o);
        if (c.dly < 0 || c.dly >= kDlyCodes) throw ModelError("supply bus: a delay code is not 0..31");
    }
}

namespace {

// PRBS31 (x^31 + x^28 + 1) of bit b, as the bus command's generators (cli.cpp cmd_bus)
std::vector<signed char> prbs31(int b, long n) {
    std::uint32_t s = (0x2A5F3C1Du + 0x9E3779B1u * static_cast<std::uint32_t>(b + 1)) & 0x7FFFFFFFu;
    std::vector<signed char> a(n);
    for (long k = 0; k < n; ++k) {
        const std::uint32_t nb = ((s >> 30) ^ (s >> 27)) & 1u;
        s = ((s << 1) | nb) & 0x7FFFFFFFu;
        a[k] = nb ? +1 : -1;
    }
    return a;
}

double pp(const std::vector<double>& v, size_t i0, size_t i1) {
    if (i1 <= i0) return 0;
    const auto mm = std::minmax_element(v.begin() + i0, v.begin() + i1);
    return *mm.second - *mm.first;
}

}  // namespace

PackageSupply::Waves rail_currents(const Params& p, const LinkResponses& r, const SupplyCurrent& w,
                                   const std::vector<RailLane>& lanes, TxKind kind, double dt, size_t n,
                                   double t_mean, double* mean_tx_ma) {
    if (!(dt > 0) || n == 0) throw ModelError("rail currents: the grid is empty");
    const jiroa::Driver drv(p);
    const RxFrontEnd fe(p);
    const double ui = p.ui_s;
    PackageSupply::Waves inj;
    for (int q : {PackageSupply::VDD_TX, PackageSupply::VSS_TX, PackageSupply::VDD_RX, PackageSupply::VSS_RX})
        inj[q].assign(n, 0.0);
    // each drive's response `s` (of a drive launched at t = 0) added at its level for every bit of a lane
    auto add_drives = [&](std::vector<double>& out, const RailLane& l, const std::function<double(double)>& s,
                          double span, const std::function<double(int)>& lv) {
        const double t0 = l.t_first + drv.delay_s() + l.skew_s;
        const long i_off = static_cast<long>(std::floor(t0 / dt));
        const double frac = t0 - i_off * dt;
        const long m = static_cast<long>(std::ceil(span / dt)) + 2, pre = static_cast<long>(std::ceil(2e-9 / dt));
        std::vector<double> tab(m + pre);
        for (long j = -pre; j < m; ++j) tab[j + pre] = s(j * dt - frac);
        const double step = ui / dt;
        if (std::fabs(step - std::round(step)) > 1e-9) throw ModelError("rail currents: one UI is not a whole number of steps");
        for (size_t k = 0; k < l.a.size(); ++k) {
            const double level = lv(l.a[k]);
            if (level == 0) continue;
            const long base = i_off + static_cast<long>(k) * std::lround(step);
            for (long j = -pre; j < m; ++j) {
                const long i = base + j;
                if (i >= 0 && i < static_cast<long>(n)) out[i] += level * tab[j + pre];
            }
        }
    };
    // every line's pad (its own response, no crosstalk), less the lift
    std::vector<double> pad_sum(n, 0.0);
    for (const auto& l : lanes) {
        const Sampled& resp = l.clock ? r.clk_pad : r.pad[0];
        add_drives(pad_sum, l, [&](double t) { return resp.at(t); }, 8e-9, [&](int x) { return drv.level(x); });
    }
    const double n_rx = static_cast<double>(lanes.size());
    for (size_t k = 0; k < n; ++k) {   // the front ends: fe_i0 + fe_g (lift + signal) each
        const double i_fe = n_rx * (w.fe_i0_a + w.fe_g_a_per_v * fe.lift_v()) + w.fe_g_a_per_v * pad_sum[k];
        inj[PackageSupply::VDD_RX][k] -= i_fe;
        inj[PackageSupply::VSS_RX][k] += i_fe;
    }
    if (kind == TxKind::kPump) {
        std::vector<SupplyLane> sl(lanes.size());
        for (size_t i = 0; i < lanes.size(); ++i) {
            const double h = (lanes[i].t_first - kTck0 - lanes[i].lag_s) / ui;
            if (std::fabs(h - std::round(h)) > 1e-6) throw ModelError("rail currents: a lane's first bit is not on a half period of its clock");
            sl[i].h_first = std::lround(h), sl[i].lag_s = lanes[i].lag_s;
            for (signed char x : lanes[i].a) sl[i].bits.push_back(x > 0);
        }
        const std::vector<double> i = supply_current(w, sl, dt, n);
        // the line current at the transmitter: each drive's EMF into the line's 50 ohm behind Zs
        std::vector<double> near(n, 0.0);
        const double z_near = drv.source_ohm() + kLineOhm;
        for (const auto& l : lanes)
            add_drives(near, l, [&](double t) { return drv.pulse(t); }, ui + 1e-9, [&](int x) { return drv.level(x) / z_near; });
        for (size_t k = 0; k < n; ++k) {
            inj[PackageSupply::VDD_TX][k] -= i[k];
            inj[PackageSupply::VSS_TX][k] += i[k] - near[k];
            inj[PackageSupply::VSS_RX][k] += pad_sum[k] / fe.rin_ohm();   // and at the far end, through the termination
        }
    } else {
        const double i_one = 2 * p.drv_vs_v * r.dc_through / fe.rin_ohm();
        std::vector<double> i(n, 0.0);
        for (const auto& l : lanes)
            add_drives(i, l, [&](double t) { return drv.pulse(t); }, ui + 1e-9, [&](int x) { return x > 0 ? i_one : 0.0; });
        for (size_t k = 0; k < n; ++k) inj[PackageSupply::VDD_TX][k] -= i[k], inj[PackageSupply::VSS_RX][k] += i[k];
    }
    if (mean_tx_ma) {
        const size_t k0 = std::min(n - 1, static_cast<size_t>(std::max(0.0, t_mean / dt)));
        double sum = 0;
        for (size_t k = k0; k < n; ++k) sum -= inj[PackageSupply::VDD_TX][k];
        *mean_tx_ma = sum * 1e3 / static_cast<double>(n - k0);
    }
    return inj;
}

SupplyBusResult SupplyBus::run(long bits, Kind kind, bool with_supply) const {
    if (bits < 64 || bits > 1000000) throw ModelError("supply bus: bits must be 64..1e6");
    const Params& p = bus_.params();
    const jiroa::Driver& drv = bus_.driver();
    const LinkResponses& r = bus_.responses();
    const RxFrontEnd fe(p);
    const double ui = p.ui_s, dt = kDt;
    constexpr int kLanes = kBits + 1;   // the 16 data lanes and the clock lane
    std::array<std::vector<signed char>, kBits> a;
    for (int b = 0; b < kBits; ++b) a[b] = prbs31(b, bits);
    const double t_end = kTFirstBit + (bits + 40) * ui;
    const size_t n = static_cast<size_t>(std::ceil(t_end / dt)) + 1;
    PackageSupply::Waves v;
    for (auto& x : v) x.assign(n, 0.0);
    SupplyBusResult res;
    const long h_first = std::lround((kTFirstBit - kTck0) / ui);
    if (with_supply) {
        std::vector<RailLane> lanes(kLanes);
        for (int b = 0; b < kBits; ++b) lanes[b].a = a[b], lanes[b].skew_s = bus_.bit_skew(b);
        RailLane& ck = lanes[kBits];
        ck.clock = true, ck.lag_s = kTck / 4, ck.t_first = kTck0 + kTck / 4;
        ck.a.resize(bits + h_first + 8);
        for (size_t k = 0; k < ck.a.size(); ++k) ck.a[k] = k % 2 == 0 ? +1 : -1;
        const PackageSupply::Waves inj = rail_currents(p, r, w_, lanes, kind == kPump ? TxKind::kPump : TxKind::kSst,
                                                       dt, n, kSettle, &res.supply_mean_ma);
        v = pdn_.respond(inj, dt, kShare);
    }
    auto at = [&](const std::vector<double>& x, double t) {
        const double f = t / dt;
        long i0 = static_cast<long>(std::floor(f));
        if (i0 < 0) return x[0];
        if (i0 >= static_cast<long>(n) - 1) return x[n - 1];
        const double fr = f - i0;
        return x[i0] + fr * (x[i0 + 1] - x[i0]);
    };
    // the levels each drive had, from the supply at its launch
    const double vdd = p.vdd_v;
    std::array<std::vector<double>, kBits> lev;
    for (int b = 0; b < kBits; ++b) {
        lev[b].resize(bits);
        for (long k = 0; k < bits; ++k) {
            const double tk = kTFirstBit + k * ui + bus_.bit_skew(b);
            const double l0 = drv.level(a[b][k]);
            const double d = at(v[PackageSupply::VDD_TX], tk) - at(v[PackageSupply::VSS_TX], tk);
            lev[b][k] = l0 * (1 + d / vdd) + at(v[PackageSupply::VSS_TX], tk);
        }
    }
    // the front end's input shift from the receiver's rails
    const double beta = drv.source_ohm() / (drv.source_ohm() + fe.rin_ohm());
    std::vector<double> u(n);
    for (size_t k = 0; k < n; ++k) u[k] = beta * v[PackageSupply::VSS_RX][k] - v[PackageSupply::GRET][k];
    const double u_delay = fe.delay_s() + 1.0 / (2 * M_PI * fe.pole_hz());
    // the slicer's view at instant t of bit b
    const double t_launch = kTFirstBit + drv.delay_s();
    auto y_at = [&](int b, double t) {
        double y = fe.offset_v() + fe.gain() * at(u, t - u_delay);
        const int lines[3] = {b, b - 1, b + 1};
        for (int l = 0; l < 3; ++l) {
            const int lb = lines[l];
            if (lb < 0 || lb >= kBits) continue;
            const Sampled& s = r.slc[l];
            const double trel = t - (t_launch + bus_.bit_skew(lb));
            const long khi = static_cast<long>(std::floor((trel + s.t0) / ui));
            const long klo = static_cast<long>(std::ceil((trel + s.t0 - s.v.size() * s.dt) / ui));
            for (long k = std::max(0L, klo); k <= khi && k < bits; ++k) y += lev[lb][k] * s.at(trel - k * ui);
        }
        return y;
    };
    const size_t i_settle = static_cast<size_t>(kSettle / dt);
    const size_t i_stop = static_cast<size_t>((kTFirstBit + bits * ui) / dt);
    {
        std::vector<double> d(n);
        for (size_t k = 0; k < n; ++k) d[k] = v[PackageSupply::VDD_TX][k] - v[PackageSupply::VSS_TX][k];
        res.bounce_tx_mv = pp(d, i_settle, std::min(i_stop, n)) * 1e3;
        res.bounce_vss_tx_mv = pp(v[PackageSupply::VSS_TX], i_settle, std::min(i_stop, n)) * 1e3;
        res.bounce_rx_mv = pp(u, i_settle, std::min(i_stop, n)) * 1e3;
    }
    const Slicer& sl = bus_.slicer();
    const double t_peak = bus_.peak_delay_s();
    res.margin_ui = std::numeric_limits<double>::infinity();
    res.voltage_mv = std::numeric_limits<double>::infinity();
    const double step = 1e-12;
    const int n_max = static_cast<int>(std::lround(ui / step));
    for (int b = 0; b < kBits; ++b) {
        const int code = codes_[b].dly;
        const int trims[2] = {codes_[b].trim_e, codes_[b].trim_o};
        for (int s = 0; s < 2; ++s) {
            const double trip = sl.trip(Slicer::signed_index(trims[s]), bus_.bit_offset(b, s));
            int cap[2] = {n_max, n_max};   // early, late: the decisions' first wrong shift so far (steps)
            double vmin = std::numeric_limits<double>::infinity();
            for (int m = 0;; ++m) {
                const double t0 = bus_.sample_time(b, s, m, code);
                if (t0 > kTFirstBit + (bits - 4) * ui) break;
                if (t0 < kSettle) continue;
                const double trel = t0 - (t_launch + bus_.bit_skew(b));
                const long k = static_cast<long>(std::floor((trel - t_peak + ui / 2) / ui));
                if (k < 0 || k >= bits) continue;
                const double sign = a[b][k];
                auto good = [&](int shift_steps) { return sign * (y_at(b, t0 + shift_steps * step) - trip) > 0; };
                ++res.decisions;
                const double y0 = sign * (y_at(b, t0) - trip);
                vmin = std::min(vmin, y0);
                if (y0 <= 0) { cap[0] = cap[1] = 0; continue; }
                for (int side = 0; side < 2; ++side) {
                    const int dir = side == 0 ? -1 : +1;
                    if (cap[side] == 0 || good(dir * cap[side])) continue;
                    int lo = 0, hi = cap[side];   // good at lo, wrong at hi: the first wrong shift in (lo, hi]
                    while (hi - lo > 1) {
                        const int mid = (lo + hi) / 2;
                        if (good(dir * mid)) lo = mid; else hi = mid;
                    }
                    cap[side] = hi;
                }
            }
            const double margin = std::min(cap[0], cap[1]) * step / ui;
            if (margin < res.margin_ui) res.margin_ui = margin, res.worst_bit = b, res.worst_slicer = s;
            res.voltage_mv = std::min(res.voltage_mv, vmin * 1e3);
        }
    }
    if (res.decisions == 0) throw ModelError("supply bus: no decision was judged");
    return res;
}

}  // namespace jiroa
