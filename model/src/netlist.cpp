// netlist.cpp: see netlist.hpp.
#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

namespace jiroa {

namespace {

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

struct RawLine {
    int lineno;
    std::vector<std::string> tok;
};

struct RawSubckt {
    std::vector<std::string> ports;
    std::vector<RawLine> lines;
};

}  // namespace

double spice_number(const std::string& token, const std::string& where) {
    const char* p = token.c_str();
    char* end = nullptr;
    double v = std::strtod(p, &end);
    if (end == p) throw ModelError(where + ": '" + token + "' is not a number");
    std::string suf = lower(end);
    double scale = 1;
    if (suf.empty()) scale = 1;
    else if (suf.rfind("meg", 0) == 0) scale = 1e6;
    else if (suf[0] == 'f') scale = 1e-15;
    else if (suf[0] == 'p') scale = 1e-12;
    else if (suf[0] == 'n') scale = 1e-9;
    else if (suf[0] == 'u') scale = 1e-6;
    else if (suf[0] == 'm') scale = 1e-3;
    else if (suf[0] == 'k') scale = 1e3;
    else if (suf[0] == 'g') scale = 1e9;
    else if (suf[0] == 't') scale = 1e12;
    else throw ModelError(where + ": '" + token + "' has an unknown suffix");
    v *= scale;
    if (!std::isfinite(v)) throw ModelError(where + ": '" + token + "' is not finite");
    return v;
}

FlatCircuit read_flat_subckt(const std::string& path, const std::string& top) {
    std::ifstream in(path);
    if (!in) throw ModelError(path + ": cannot open the channel netlist");
    std::map<std::string, RawSubckt> subs;
    std::string line, current;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream ss(line);
        std::vector<std::string> tok;
        for (std::string t; ss >> t;) tok.push_back(t);
        if (tok.empty() || tok[0][0] == '*') continue;
        if (tok[0][0] == '+') throw ModelError(path + ":" + std::to_string(lineno) + ": continuation lines are not read");
        std::string head = lower(tok[0]);
        if (head == ".subckt") {
            if (tok.size() < 2) throw ModelError(path + ":" + std::to_string(lineno) + ": .subckt without a name");
            current = lower(tok[1]);
            RawSubckt s;
            for (size_t i = 2; i < tok.size(); ++i) s.ports.push_back(lower(tok[i]));
            subs[current] = s;
        } else if (head == ".ends") {
            current.clear();
        } else if (head[0] == '.') {
            continue;   // other control lines (.end, .param are not used by the generator)
        } else if (!current.empty()) {
            for (auto& t : tok) t = lower(t);
            subs[current].lines.push_back({lineno, tok});
        }
    }
    FlatCircuit out;
    auto it = subs.find(lower(top));
    if (it == subs.end()) throw ModelError(path + ": no subcircuit " + top);
    out.ports = it->second.ports;

    std::function<void(const std::string&, const std::string&, const std::map<std::string, std::string>&, int)> expand;
    expand = [&](const std::string& name, const std::string& prefix, const std::map<std::string, std::string>& map,
                 int depth) {
        if (depth > 8) throw ModelError(path + ": subcircuits nest too deep");
        const RawSubckt& s = subs.at(name);
        auto node = [&](const std::string& n) -> std::string {
            if (n == "0" || n == "gnd") return "0";
            auto m = map.find(n);
            if (m != map.end()) return m->second;
            return prefix + n;
        };
        for (const auto& rl : s.lines) {
            const auto& t = rl.tok;
            const std::string where = path + ":" + std::to_string(rl.lineno);
            char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(t[0][0])));
            if (kind == 'R' || kind == 'L' || kind == 'C') {
                if (t.size() != 4) throw ModelError(where + ": expected `" + std::string(1, kind) + "name a b value`");
                double v = spice_number(t[3], where);
                if (!(v > 0)) throw ModelError(where + ": element value must be positive");
                out.elements.push_back({kind, prefix + t[0], node(t[1]), node(t[2]), v});
            } else if (kind == 'K') {
                if (t.size() != 4) throw ModelError(where + ": expected `Kname L1 L2 k`");
                double k = spice_number(t[3], where);
                if (!(std::fabs(k) < 1)) throw ModelError(where + ": |k| must be below 1");
                out.couplings.push_back({prefix + t[1], prefix + t[2], k});
            } else if (kind == 'X') {
                if (t.size() < 2) throw ModelError(where + ": X line without a subcircuit");
                const std::string sub = t.back();
                auto si = subs.find(sub);
                if (si == subs.end()) throw ModelError(where + ": no subcircuit " + sub);
                if (si->second.ports.size() != t.size() - 2)
                    throw ModelError(where + ": " + sub + " has " + std::to_string(si->second.ports.size()) + " ports");
                std::map<std::string, std::string> m;
                for (size_t i = 0; i < si->second.ports.size(); ++i) m[si->second.ports[i]] = node(t[i + 1]);
                expand(sub, prefix + t[0] + ".", m, depth + 1);
            } else {
                throw ModelError(where + ": element '" + t[0] + "' is not R, L, C, K or X");
            }
        }
    };
    std::map<std::string, std::string> top_map;
    for (const auto& p : out.ports) top_map[p] = p;
    expand(it->first, "", top_map, 0);
    // every K must name inductors that exist
    std::map<std::string, int> ls;
    for (const auto& e : out.elements)
        if (e.kind == 'L') ls[e.name] = 1;
    for (const auto& k : out.couplings)
        if (!ls.count(k.l1) || !ls.count(k.l2))
            throw ModelError(path + ": a K element couples " + k.l1 + " and " + k.l2 + ", not both inductors");
    return out;
}

}  // namespace jiroa
