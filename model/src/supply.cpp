// supply.cpp: see supply.hpp.
#include "supply.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "blocks.hpp"
#include "params.hpp"

#ifndef JIROA_ROOT
#define JIROA_ROOT "."
#endif

namespace jiroa {

const char* PackageSupply::port_name(int p) {
    static const char* n[] = {"VDD_TX", "VSS_TX", "VDD_RX", "VSS_RX", "GRET"};
    return (p >= 0 && p < kPorts) ? n[p] : "?";
}

std::string PackageSupply::default_path() {
    const char* env = std::getenv("JIROA_PDN");
    if (env && *env) return env;
    return std::string(JIROA_ROOT) + "/channel/pkg_pdn.spice";
}

namespace {

// Solve A x = b (dense, n x n, row-major) for nrhs right-hand sides in place; partial pivoting.
void dense_solve(std::vector<cplx>& a, int n, std::vector<cplx>& b, int nrhs) {
    for (int j = 0; j < n; ++j) {
        int p = j;
        for (int i = j + 1; i < n; ++i)
            if (std::abs(a[i * n + j]) > std::abs(a[p * n + j])) p = i;
        if (std::abs(a[p * n + j]) == 0) throw ModelError("package supply: the nodal matrix is singular (a floating node?)");
        if (p != j) {
            for (int c = 0; c < n; ++c) std::swap(a[j * n + c], a[p * n + c]);
            for (int r = 0; r < nrhs; ++r) std::swap(b[r * n + j], b[r * n + p]);
        }
        const cplx inv = 1.0 / a[j * n + j];
        for (int i = j + 1; i < n; ++i) {
            const cplx f = a[i * n + j] * inv;
            if (f == cplx(0, 0)) continue;
            for (int c = j; c < n; ++c) a[i * n + c] -= f * a[j * n + c];
            for (int r = 0; r < nrhs; ++r) b[r * n + i] -= f * b[r * n + j];
        }
    }
    for (int r = 0; r < nrhs; ++r) {
        cplx* x = &b[r * n];
        for (int i = n - 1; i >= 0; --i) {
            cplx s = x[i];
            for (int c = i + 1; c < n; ++c) s -= a[i * n + c] * x[c];
            x[i] = s / a[i * n + i];
        }
    }
}

}  // namespace

PackageSupply PackageSupply::load(const std::string& path) {
    FlatCircuit fc = read_flat_subckt(path, "pkg_pdn");
    const std::vector<std::string> want = {"vin", "vdd_tx", "vss_tx", "vdd_rx", "vss_rx", "gret"};
    if (fc.ports != want) throw ModelError(path + ": pkg_pdn's ports are not VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET");
    if (!fc.couplings.empty()) throw ModelError(path + ": pkg_pdn has coupled inductors, which PackageSupply does not read");
    std::map<std::string, int> id;
    auto nid = [&](const std::string& s) -> int {
        if (s == "0" || s == "vin") return -1;   // the board source is ideal: VIN is the plane for f > 0
        auto it = id.find(s);
        if (it != id.end()) return it->second;
        const int k = static_cast<int>(id.size());
        id[s] = k;
        return k;
    };
    for (size_t p = 1; p < want.size(); ++p) nid(want[p]);
    PackageSupply ps;
    ps.path_ = path;
    std::map<std::pair<int, int>, Stamp> acc;
    auto add = [&](int r, int c, double g, double cap, double gam) {
        if (r < 0 || c < 0) return;
        auto& s = acc[{r, c}];
        s.r = r, s.c = c, s.g += g, s.cap += cap, s.gam += gam;
    };
    int count = 0;
    for (const auto& e : fc.elements) {
        const int a = nid(e.a), b = nid(e.b);
        if (a == b) continue;
        if (!(e.value > 0)) throw ModelError(path + ": element " + e.name + " has a value that is not positive");
        const double g = e.kind == 'R' ? 1.0 / e.value : 0, cap = e.kind == 'C' ? e.value : 0,
                     gam = e.kind == 'L' ? 1.0 / e.value : 0;
        add(a, a, g, cap, gam), add(b, b, g, cap, gam), add(a, b, -g, -cap, -gam), add(b, a, -g, -cap, -gam);
        ps.elems_.push_back({e.kind, a, b, e.value});
        ++count;
    }
    if (count == 0) throw ModelError(path + ": pkg_pdn has no elements");
    for (const auto& kv : acc) ps.stamps_.push_back(kv.second);
    ps.n_ = static_cast<int>(id.size());
    for (int p = 0; p < kPorts; ++p) ps.port_[p] = id.at(want[p + 1]);
    return ps;
}

PackageSupply::Matrix PackageSupply::impedance(double f_hz) const {
    const double w = 2 * M_PI * std::max(f_hz, 1e3);
    std::vector<cplx> a(static_cast<size_t>(n_) * n_, cplx(0, 0));
    for (const auto& s : stamps_) a[s.r * n_ + s.c] += cplx(s.g, w * s.cap - s.gam / w);
    std::vector<cplx> b(static_cast<size_t>(kPorts) * n_, cplx(0, 0));
    for (int q = 0; q < kPorts; ++q) b[q * n_ + port_[q]] = 1.0;
    dense_solve(a, n_, b, kPorts);
    Matrix z;
    for (int q = 0; q < kPorts; ++q)
        for (int p = 0; p < kPorts; ++p) z[p][q] = b[q * n_ + port_[p]];
    return z;
}

PackageSupply::Waves PackageSupply::respond(const Waves& inject, double dt, double share) const {
    if (!(dt > 0) || !(share > 0)) throw ModelError("package supply: the step and the share must be positive");
    size_t len = 0;
    for (const auto& v : inject) {
        len = std::max(len, v.size());
        for (double x : v)
            if (!std::isfinite(x)) throw ModelError("package supply: a current is not finite");
    }
    Waves out;
    if (len == 0) return out;
    // The deck's own elements integrated by the second-order backward difference (Gear 2) from rest
    // (every node at 0 V, no current): a capacitor is 3C/(2dt) beside its history current, an inductor
    // 2dt/(3L) beside its own; the constant conductance matrix is inverted once. (The trapezoidal rule
    // rings for ever, undamped at dt's Nyquist rate, after a step of current into an inductive node.)
    const int n = n_;
    std::vector<double> g(static_cast<size_t>(n) * n, 0.0);
    auto stamp = [&](int a, int b, double y) {
        if (a >= 0) g[a * n + a] += y;
        if (b >= 0) g[b * n + b] += y;
        if (a >= 0 && b >= 0) g[a * n + b] -= y, g[b * n + a] -= y;
    };
    std::vector<double> geq(elems_.size());
    for (size_t e = 0; e < elems_.size(); ++e) {
        const Elem& el = elems_[e];
        geq[e] = el.kind == 'R' ? 1.0 / el.value : el.kind == 'C' ? 1.5 * el.value / dt : 2.0 * dt / (3.0 * el.value);
        stamp(el.a, el.b, geq[e]);
    }
    std::vector<cplx> a(g.begin(), g.end()), inv(static_cast<size_t>(n) * n, cplx(0, 0));
    for (int i = 0; i < n; ++i) inv[i * n + i] = 1.0;
    dense_solve(a, n, inv, n);   // column r of the inverse in inv[r * n ...]
    std::vector<double> ginv(static_cast<size_t>(n) * n);
    for (int r = 0; r < n; ++r)
        for (int i = 0; i < n; ++i) ginv[i * n + r] = inv[r * n + i].real();
    // element state: its voltage a - b now and a step before (capacitors), its current a -> b now and a
    // step before (inductors)
    std::vector<double> v(n, 0.0), rhs(n), x0(elems_.size(), 0.0), x1(elems_.size(), 0.0);
    for (int p = 0; p < kPorts; ++p) out[p].assign(len, 0.0);
    auto vab = [&](const Elem& el) { return (el.a >= 0 ? v[el.a] : 0.0) - (el.b >= 0 ? v[el.b] : 0.0); };
    for (size_t t = 0; t < len; ++t) {
        std::fill(rhs.begin(), rhs.end(), 0.0);
        for (int q = 0; q < kPorts; ++q)
            if (t < inject[q].size()) rhs[port_[q]] += inject[q][t];
        for (size_t e = 0; e < elems_.size(); ++e) {
            const Elem& el = elems_[e];
            if (el.kind == 'R') continue;
            // the history current from a to b beside geq: C: -C (4 v_n - v_n-1) / (2 dt); L: (4 i_n - i_n-1) / 3
            const double h = el.kind == 'C' ? -el.value * (4 * x0[e] - x1[e]) / (2 * dt) : (4 * x0[e] - x1[e]) / 3;
            if (el.a >= 0) rhs[el.a] -= h;
            if (el.b >= 0) rhs[el.b] += h;
        }
        std::vector<double> vnew(n);
        for (int i = 0; i < n; ++i) {
            double sum = 0;
            const double* row = &ginv[static_cast<size_t>(i) * n];
            for (int j = 0; j < n; ++j) sum += row[j] * rhs[j];
            vnew[i] = sum;
        }
        v.swap(vnew);
        for (size_t e = 0; e < elems_.size(); ++e) {
            const Elem& el = elems_[e];
            if (el.kind == 'R') continue;
            const double now = vab(el);
            const double next = el.kind == 'C' ? now : geq[e] * now + (4 * x0[e] - x1[e]) / 3;
            x1[e] = x0[e], x0[e] = next;
        }
        for (int p = 0; p < kPorts; ++p) out[p][t] = share * v[port_[p]];
    }
    return out;
}

double SupplyCurrent::mean_a() const {
    if (one_a.empty() || one_a.size() != zero_a.size()) throw ModelError("supply current: no samples");
    double sum = 0;
    for (size_t i = 0; i < one_a.size(); ++i) sum += one_a[i] + zero_a[i];
    return sum / (2.0 * static_cast<double>(one_a.size()));
}

double SupplyCurrent::at(double t, int a_prev, double lag_s) const {
    const int m = static_cast<int>(one_a.size());
    if (m == 0 || zero_a.size() != one_a.size()) throw ModelError("supply current: no samples");
    double ph = std::fmod(t - kTck0 - lag_s, period_s);
    if (ph < 0) ph += period_s;
    const double x = ph / period_s * m;
    int i0 = static_cast<int>(x);
    if (i0 >= m) i0 = m - 1;
    const double fr = x - i0;
    const int i1 = (i0 + 1) % m;
    const double one = one_a[i0] + fr * (one_a[i1] - one_a[i0]), zero = zero_a[i0] + fr * (zero_a[i1] - zero_a[i0]);
    return a_prev > 0 ? one : a_prev < 0 ? zero : 0.5 * (one + zero);
}

SupplyCurrent SupplyCurrent::read(const std::string& path) {
    // the `key = values` layout of every parameter file (KeyValueFile): comments, repeats and numbers checked there
    const KeyValueFile f = KeyValueFile::read(path);
    for (const auto& e : f.entries)
        if (e.first.rfind("supply_", 0) != 0) throw ModelError(f.where(e.first) + ": unknown key");
    SupplyCurrent s;
    auto one = [&](const char* k) { return f.numbers(k, 1)[0]; };
    s.period_s = one("supply_period_s");
    s.ui_s = one("supply_ui_s");
    const double n = one("supply_n");
    if (!(s.period_s > 0) || !(s.ui_s > 0) || n < 2 || n != std::floor(n)) throw ModelError(path + ": bad supply_period_s, supply_ui_s or supply_n");
    auto table = [&](const char* k) {   // a period's template, supply_n values
        std::vector<double> w = f.numbers(k, -1);
        if (static_cast<double>(w.size()) != n)
            throw ModelError(f.where(k) + " has " + std::to_string(w.size()) + " values, supply_n says " + std::to_string(static_cast<int>(n)));
        return w;
    };
    s.one_a = table("supply_w_one_a");
    s.zero_a = table("supply_w_zero_a");
    s.fe_i0_a = one("supply_fe_i0_a");
    s.fe_g_a_per_v = one("supply_fe_g_a_per_v");
    return s;
}

int SupplyLane::bit_before(long h) const {
    const long k = h - 1 - h_first;
    if (bits.empty() || k < 0) return -1;
    const size_t i = std::min(static_cast<size_t>(k), bits.size() - 1);
    return bits[i] ? +1 : -1;
}

std::vector<double> supply_current(const SupplyCurrent& w, const std::vector<SupplyLane>& lanes, double dt, size_t n) {
    if (!(dt > 0)) throw ModelError("supply current: the step must be positive");
    std::vector<double> i(n, 0.0);
    for (const auto& l : lanes) {
        const double t_on = kTck0 + l.lag_s;
        for (size_t k = 0; k < n; ++k) {
            const double t = k * dt;
            if (t < t_on) continue;
            const long h = static_cast<long>(std::floor((t - t_on) / w.ui_s));
            i[k] += w.at(t, l.bit_before(h), l.lag_s);
        }
    }
    return i;
}

}  // namespace jiroa
