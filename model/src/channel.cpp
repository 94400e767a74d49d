// channel.cpp: see channel.hpp.
#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <numeric>
#include <queue>
#include <set>

#ifndef JIROA_ROOT
#define JIROA_ROOT "."
#endif

namespace jiroa {

const char* Channel::port_name(int p) {
    static const char* n[] = {"TA1", "TV", "TA2", "TCK", "RA1", "RV", "RA2", "RCK"};
    return (p >= 0 && p < kPorts) ? n[p] : "?";
}

std::string Channel::default_path() {
    const char* env = std::getenv("JIROA_CHANNEL");
    if (env && *env) return env;
    return std::string(JIROA_ROOT) + "/channel/pkg_channel.spice";
}

namespace {

// Invert a small dense real matrix (Gauss-Jordan with partial pivoting).
std::vector<double> invert(std::vector<double> m, int n) {
    std::vector<double> inv(n * n, 0.0);
    for (int i = 0; i < n; ++i) inv[i * n + i] = 1;
    for (int c = 0; c < n; ++c) {
        int p = c;
        for (int r = c + 1; r < n; ++r)
            if (std::fabs(m[r * n + c]) > std::fabs(m[p * n + c])) p = r;
        if (m[p * n + c] == 0) throw ModelError("channel: a coupled inductance matrix is singular");
        for (int k = 0; k < n; ++k) std::swap(m[c * n + k], m[p * n + k]), std::swap(inv[c * n + k], inv[p * n + k]);
        double d = m[c * n + c];
        for (int k = 0; k < n; ++k) m[c * n + k] /= d, inv[c * n + k] /= d;
        for (int r = 0; r < n; ++r) {
            if (r == c) continue;
            double f = m[r * n + c];
            if (f == 0) continue;
            for (int k = 0; k < n; ++k) m[r * n + k] -= f * m[c * n + k], inv[r * n + k] -= f * inv[c * n + k];
        }
    }
    return inv;
}

}  // namespace

Channel Channel::load(const std::string& path) {
    FlatCircuit fc = read_flat_subckt(path, "pkg_channel");
    const std::vector<std::string> want = {"ta1", "tv", "ta2", "tck", "ra1", "rv", "ra2", "rck"};
    if (fc.ports != want) throw ModelError(path + ": pkg_channel's ports are not TA1 TV TA2 TCK RA1 RV RA2 RCK");

    // Nodes (ground excluded) and the graph of the stamps.
    std::map<std::string, int> id;
    auto nid = [&](const std::string& s) -> int {
        if (s == "0") return -1;
        auto it = id.find(s);
        if (it != id.end()) return it->second;
        int k = static_cast<int>(id.size());
        id[s] = k;
        return k;
    };
    for (const auto& p : want) nid(p);
    struct Raw { int a, b; double g, cap, gam; };
    std::vector<Raw> raw;   // two-terminal stamps (a, b may be -1) and, for coupled inductors, cross stamps below
    struct CrossL { int a1, b1, a2, b2; double gam; };
    std::vector<CrossL> cross;

    // inductors grouped by their couplings (union-find)
    std::map<std::string, int> lidx;
    std::vector<const FlatElement*> inds;
    for (const auto& e : fc.elements) {
        int a = nid(e.a), b = nid(e.b);
        if (a == b) continue;
        if (e.kind == 'R') raw.push_back({a, b, 1.0 / e.value, 0, 0});
        else if (e.kind == 'C') raw.push_back({a, b, 0, e.value, 0});
        else { lidx[e.name] = static_cast<int>(inds.size()); inds.push_back(&e); }
    }
    std::vector<int> parent(inds.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int x) { return parent[x] == x ? x : parent[x] = find(parent[x]); };
    for (const auto& k : fc.couplings) parent[find(lidx.at(k.l1))] = find(lidx.at(k.l2));
    std::map<int, std::vector<int>> groups;
    for (size_t i = 0; i < inds.size(); ++i) groups[find(static_cast<int>(i))].push_back(static_cast<int>(i));
    for (const auto& gpair : groups) {
        const auto& g = gpair.second;
        const int m = static_cast<int>(g.size());
        std::vector<double> lm(m * m, 0.0);
        std::map<int, int> pos;
        for (int i = 0; i < m; ++i) pos[g[i]] = i, lm[i * m + i] = inds[g[i]]->value;
        for (const auto& k : fc.couplings) {
            int i1 = lidx.at(k.l1), i2 = lidx.at(k.l2);
            if (!pos.count(i1) || !pos.count(i2)) continue;
            int p = pos[i1], q = pos[i2];
            double mut = k.k * std::sqrt(inds[i1]->value * inds[i2]->value);
            lm[p * m + q] += mut;
            lm[q * m + p] += mut;
        }
        std::vector<double> gam = invert(lm, m);
        for (int p = 0; p < m; ++p)
            for (int q = 0; q < m; ++q) {
                const FlatElement* ep = inds[g[p]];
                const FlatElement* eq = inds[g[q]];
                cross.push_back({nid(ep->a), nid(ep->b), nid(eq->a), nid(eq->b), gam[p * m + q]});
            }
    }
    const int n = static_cast<int>(id.size());

    // Reverse Cuthill-McKee ordering of the node graph.
    std::vector<std::set<int>> adj(n);
    auto link = [&](int a, int b) { if (a >= 0 && b >= 0 && a != b) adj[a].insert(b), adj[b].insert(a); };
    for (const auto& r : raw) link(r.a, r.b);
    for (const auto& c : cross) { link(c.a1, c.a2); link(c.a1, c.b2); link(c.b1, c.a2); link(c.b1, c.b2); }
    std::vector<int> order, seen(n, 0);
    while (static_cast<int>(order.size()) < n) {
        int start = -1;
        for (int i = 0; i < n; ++i)
            if (!seen[i] && (start < 0 || adj[i].size() < adj[start].size())) start = i;
        std::queue<int> qu;
        qu.push(start);
        seen[start] = 1;
        while (!qu.empty()) {
            int v = qu.front();
            qu.pop();
            order.push_back(v);
            std::vector<int> nb(adj[v].begin(), adj[v].end());
            std::sort(nb.begin(), nb.end(), [&](int x, int y) { return adj[x].size() < adj[y].size(); });
            for (int w : nb)
                if (!seen[w]) seen[w] = 1, qu.push(w);
        }
    }
    std::reverse(order.begin(), order.end());
    std::vector<int> perm(n);
    for (int i = 0; i < n; ++i) perm[order[i]] = i;

    Channel ch;
    ch.path_ = path;
    ch.n_ = n;
    std::map<std::pair<int, int>, Stamp> acc;
    auto add = [&](int r, int c, double g, double cap, double gam) {
        if (r < 0 || c < 0) return;
        int pr = perm[r], pc = perm[c];
        auto& s = acc[{pr, pc}];
        s.r = pr, s.c = pc, s.g += g, s.cap += cap, s.gam += gam;
    };
    for (const auto& r : raw) {
        add(r.a, r.a, r.g, r.cap, 0);
        add(r.b, r.b, r.g, r.cap, 0);
        add(r.a, r.b, -r.g, -r.cap, 0);
        add(r.b, r.a, -r.g, -r.cap, 0);
    }
    for (const auto& c : cross) {   // I_p = sum_q gam_pq / (jw) (v(a_q) - v(b_q)), into a_p and out of b_p
        add(c.a1, c.a2, 0, 0, c.gam);
        add(c.a1, c.b2, 0, 0, -c.gam);
        add(c.b1, c.a2, 0, 0, -c.gam);
        add(c.b1, c.b2, 0, 0, c.gam);
    }
    int bw = 0;
    for (const auto& kv : acc) {
        ch.stamps_.push_back(kv.second);
        bw = std::max(bw, std::abs(kv.second.r - kv.second.c));
    }
    ch.bw_ = bw;
    for (int p = 0; p < kPorts; ++p) ch.port_[p] = perm[id.at(want[p])];
    return ch;
}

void banded_solve(std::vector<cplx>& a, int n, int bw, std::vector<cplx>& b, int nrhs) {
    std::vector<int> last(n), piv(n);
    for (int i = 0; i < n; ++i) last[i] = std::min(n - 1, i + bw);
    for (int j = 0; j < n; ++j) {
        const int rmax = std::min(n - 1, j + bw);
        int p = j;
        double best = std::abs(a[static_cast<size_t>(j) * n + j]);
        for (int i = j + 1; i <= rmax; ++i) {
            double v = std::abs(a[static_cast<size_t>(i) * n + j]);
            if (v > best) best = v, p = i;
        }
        if (best == 0) throw ModelError("channel: the nodal matrix is singular (a floating node?)");
        piv[j] = p;
        if (p != j) {
            const int hi = std::max(last[j], last[p]);
            for (int c = j; c <= hi; ++c) std::swap(a[static_cast<size_t>(j) * n + c], a[static_cast<size_t>(p) * n + c]);
            std::swap(last[j], last[p]);
        }
        const cplx inv = 1.0 / a[static_cast<size_t>(j) * n + j];
        cplx* rowj = &a[static_cast<size_t>(j) * n];
        for (int i = j + 1; i <= rmax; ++i) {
            cplx* rowi = &a[static_cast<size_t>(i) * n];
            if (rowi[j] == cplx(0, 0)) continue;
            const cplx f = rowi[j] * inv;
            rowi[j] = f;
            for (int c = j + 1; c <= last[j]; ++c) rowi[c] -= f * rowj[c];
            last[i] = std::max(last[i], last[j]);
        }
    }
    for (int r = 0; r < nrhs; ++r) {
        cplx* x = &b[static_cast<size_t>(r) * n];
        for (int j = 0; j < n; ++j) {
            if (piv[j] != j) std::swap(x[j], x[piv[j]]);
            const int rmax = std::min(n - 1, j + bw);
            for (int i = j + 1; i <= rmax; ++i) x[i] -= a[static_cast<size_t>(i) * n + j] * x[j];
        }
        for (int i = n - 1; i >= 0; --i) {
            cplx s = x[i];
            const cplx* row = &a[static_cast<size_t>(i) * n];
            for (int c = i + 1; c <= last[i]; ++c) s -= row[c] * x[c];
            x[i] = s / row[i];
        }
    }
}

Channel::Transfer Channel::transfer(double f_hz, const Terminations& t) const {
    if (!(t.zs_ohm > 0) || !(t.rin_ohm > 0) || t.cin_f < 0) throw ModelError("channel: bad terminations");
    const double f = std::max(f_hz, 1e3);   // DC at 1 kHz (see channel.hpp)
    const double w = 2 * M_PI * f;
    std::vector<cplx> a(static_cast<size_t>(n_) * n_, cplx(0, 0));
    for (const auto& s : stamps_)
        a[static_cast<size_t>(s.r) * n_ + s.c] += cplx(s.g, w * s.cap - s.gam / w);
    const cplx ys(1.0 / t.zs_ohm, 0), yr(1.0 / t.rin_ohm, w * t.cin_f);
    for (int p = TA1; p <= TCK; ++p) a[static_cast<size_t>(port_[p]) * n_ + port_[p]] += ys;
    for (int p = RA1; p <= RCK; ++p) a[static_cast<size_t>(port_[p]) * n_ + port_[p]] += yr;
    std::vector<cplx> b(static_cast<size_t>(kSources) * n_, cplx(0, 0));
    for (int s = 0; s < kSources; ++s) b[static_cast<size_t>(s) * n_ + port_[TA1 + s]] = ys;   // E = 1 V
    banded_solve(a, n_, bw_, b, kSources);
    Transfer h;
    for (int s = 0; s < kSources; ++s)
        for (int p = 0; p < kPorts; ++p) h[s][p] = b[static_cast<size_t>(s) * n_ + port_[p]];
    return h;
}

Channel::Spectra Channel::sweep(const Terminations& t, int n, double dt, double f_max_hz) const {
    Spectra s;
    s.n = n;
    s.dt = dt;
    s.h.assign(n / 2 + 1, Transfer{});
    const double df = s.df();
    for (int k = 0; k <= n / 2; ++k) {
        const double f = k * df;
        if (f > f_max_hz) break;
        s.h[k] = transfer(f, t);
    }
    return s;
}

}  // namespace jiroa
