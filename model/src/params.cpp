// params.cpp: readers of the parameter file and the case file (see params.hpp).
#include "params.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace jiroa {

namespace {

std::string trim(const std::string& s) {
    size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

bool valid_name(const std::string& s) {
    if (s.empty()) return false;
    for (char c : s)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.')) return false;
    return true;
}

// A whole token as a finite double, else throws with its place.
double to_number(const std::string& tok, const std::string& where) {
    const char* p = tok.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(p, &end);
    if (end == p || *end != '\0') throw ModelError(where + ": '" + tok + "' is not a number");
    if (!std::isfinite(v) || (errno == ERANGE && std::fabs(v) > 1.0))
        throw ModelError(where + ": '" + tok + "' is not a finite number");
    return v;
}

}  // namespace

KeyValueFile KeyValueFile::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ModelError(path + ": cannot open the file");
    KeyValueFile f;
    f.path = path;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        const std::string here = path + ":" + std::to_string(lineno);
        size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        size_t eq = line.find('=');
        if (eq == std::string::npos) throw ModelError(here + ": expected `name = value`, got '" + line + "'");
        std::string name = trim(line.substr(0, eq));
        std::string rest = trim(line.substr(eq + 1));
        if (!valid_name(name)) throw ModelError(here + ": '" + name + "' is not a key name");
        if (rest.find('=') != std::string::npos) throw ModelError(here + ": more than one '=' on the line");
        std::istringstream ss(rest);
        std::vector<std::string> toks;
        for (std::string t; ss >> t;) toks.push_back(t);
        if (toks.empty()) throw ModelError(here + ": key " + name + " has no value");
        auto it = f.entries.find(name);
        if (it != f.entries.end())
            throw ModelError(here + ": key " + name + " is repeated (first on line " +
                             std::to_string(it->second.first) + ")");
        f.entries[name] = {lineno, toks};
    }
    if (in.bad()) throw ModelError(path + ": read error");
    return f;
}

std::string KeyValueFile::where(const std::string& key) const {
    auto it = entries.find(key);
    return path + ":" + (it == entries.end() ? std::string("?") : std::to_string(it->second.first)) + ": " + key;
}

std::vector<double> KeyValueFile::numbers(const std::string& key, int count) const {
    auto it = entries.find(key);
    if (it == entries.end()) throw ModelError(path + ": key " + key + " is missing");
    const auto& toks = it->second.second;
    if (count >= 0 && static_cast<int>(toks.size()) != count)
        throw ModelError(where(key) + " has " + std::to_string(toks.size()) + " values, expected " +
                         std::to_string(count));
    std::vector<double> v;
    for (const auto& t : toks) v.push_back(to_number(t, where(key)));
    return v;
}

const std::vector<std::string>& Params::keys() {
    static const std::vector<std::string> k = {
        "corner", "vdd_v", "ui_s", "drv_cs_f", "drv_f_hz", "drv_vs_v", "drv_rsw_ohm", "drv_asym_v",
        "drv_edge_s", "drv_edge_end_s", "drv_delay_s", "drv_width_s", "fe_rin_ohm", "fe_cin_f", "fe_lift_v", "fe_gain", "fe_pole_hz",
        "fe_delay_s", "fe_offset_v", "slc_offset_v", "slc_trim_v", "slc_aperture_s",
        "slc_aperture_width_s", "slc_sens_v", "dly_delay_s", "dlyb_delay_s", "dly_dead_codes",
        "clk_ckd_delay_s", "clk_ckdb_delay_s"};
    return k;
}

Params Params::read(const std::string& path) {
    KeyValueFile f = KeyValueFile::read(path);
    for (const auto& e : f.entries) {
        bool known = false;
        for (const auto& k : keys()) known = known || (k == e.first);
        if (!known) throw ModelError(f.where(e.first) + " is not a key of the parameter file (docs/interfaces.md)");
    }
    for (const auto& k : keys())
        if (!f.entries.count(k)) throw ModelError(path + ": key " + k + " is missing");

    Params p;
    const auto& corner = f.entries.at("corner").second;
    if (corner.size() != 1) throw ModelError(f.where("corner") + " must be one word");
    p.corner = corner[0];
    if (p.corner != "tt" && p.corner != "ss" && p.corner != "ff")
        throw ModelError(f.where("corner") + " must be tt, ss or ff, not '" + p.corner + "'");
    auto one = [&](const char* key) { return f.numbers(key, 1)[0]; };
    auto positive = [&](const char* key) {
        double v = one(key);
        if (!(v > 0)) throw ModelError(f.where(key) + " must be positive");
        return v;
    };
    auto nonneg = [&](const char* key) {
        double v = one(key);
        if (v < 0) throw ModelError(f.where(key) + " must not be negative");
        return v;
    };
    p.vdd_v = positive("vdd_v");
    p.ui_s = positive("ui_s");
    p.drv_cs_f = positive("drv_cs_f");
    p.drv_f_hz = positive("drv_f_hz");
    p.drv_vs_v = positive("drv_vs_v");
    p.drv_rsw_ohm = nonneg("drv_rsw_ohm");
    p.drv_asym_v = one("drv_asym_v");
    p.drv_edge_s = positive("drv_edge_s");
    p.drv_edge_end_s = positive("drv_edge_end_s");
    p.drv_delay_s = one("drv_delay_s");
    p.drv_width_s = positive("drv_width_s");
    p.fe_rin_ohm = positive("fe_rin_ohm");
    p.fe_cin_f = nonneg("fe_cin_f");
    p.fe_lift_v = one("fe_lift_v");
    p.fe_gain = positive("fe_gain");
    p.fe_pole_hz = positive("fe_pole_hz");
    p.fe_delay_s = nonneg("fe_delay_s");
    p.fe_offset_v = one("fe_offset_v");
    p.slc_offset_v = one("slc_offset_v");
    auto trim = f.numbers("slc_trim_v", kTrimCodes);
    for (int i = 0; i < kTrimCodes; ++i) p.slc_trim_v[i] = trim[i];
    p.slc_aperture_s = one("slc_aperture_s");
    p.slc_aperture_width_s = nonneg("slc_aperture_width_s");
    p.slc_sens_v = nonneg("slc_sens_v");
    auto d = f.numbers("dly_delay_s", kDlyCodes);
    auto db = f.numbers("dlyb_delay_s", kDlyCodes);
    for (int i = 0; i < kDlyCodes; ++i) p.dly_delay_s[i] = d[i], p.dlyb_delay_s[i] = db[i];
    {   // the dead codes: `none`, or whole numbers 1..31 (code 0 is the reference), distinct, at most kDlyDeadMax
        const auto& toks = f.entries.at("dly_dead_codes").second;
        const std::string where = f.where("dly_dead_codes");
        if (!(toks.size() == 1 && toks[0] == "none")) {
            if (static_cast<int>(toks.size()) > kDlyDeadMax)
                throw ModelError(where + " lists " + std::to_string(toks.size()) + " codes, more than " +
                                 std::to_string(kDlyDeadMax));
            for (const auto& t : toks) {
                bool digits = !t.empty() && t.size() <= 2;
                for (char ch : t) digits = digits && std::isdigit(static_cast<unsigned char>(ch));
                const int k = digits ? std::stoi(t) : -1;
                if (k < 1 || k >= kDlyCodes)
                    throw ModelError(where + ": '" + t + "' is not a delay code 1..31 (or the list `none`)");
                if (p.dly_dead[k]) throw ModelError(where + ": code " + t + " is repeated");
                p.dly_dead[k] = true;
            }
        }
        for (int i = 0; i < kDlyCodes; ++i)
            for (const auto* key : {"dly_delay_s", "dlyb_delay_s"}) {
                const double v = std::string(key) == "dly_delay_s" ? p.dly_delay_s[i] : p.dlyb_delay_s[i];
                if (p.dly_dead[i] && v != kDlyDeadFill)
                    throw ModelError(f.where(key) + ": code " + std::to_string(i) + " is dead and must hold -1");
                if (!p.dly_dead[i] && !(std::fabs(v) < kDlyLiveMax))
                    throw ModelError(f.where(key) + ": code " + std::to_string(i) +
                                     " is live and needs a delay within +-10 ns");
            }
    }
    p.clk_ckd_delay_s = one("clk_ckd_delay_s");
    p.clk_ckdb_delay_s = one("clk_ckdb_delay_s");
    if (std::fabs(p.ui_s - 5e-10) > 1e-15) throw ModelError(f.where("ui_s") + " must be 5e-10 (2 Gb/s)");
    if (p.drv_edge_s > p.ui_s) throw ModelError(f.where("drv_edge_s") + " is longer than one UI");
    if (p.drv_edge_end_s > p.ui_s) throw ModelError(f.where("drv_edge_end_s") + " is longer than one UI");
    if (p.drv_width_s > p.ui_s * (1 + 1e-9)) throw ModelError(f.where("drv_width_s") + " is longer than one UI");
    if ((p.drv_edge_s + p.drv_edge_end_s) / (2 * 0.8) > p.drv_width_s * (1 + 1e-9))
        throw ModelError(f.where("drv_width_s") + " is shorter than its edges' ramps ((drv_edge_s + drv_edge_end_s) / 1.6)");
    return p;
}

const std::vector<std::string>& CaseFile::global_keys() {
    static const std::vector<std::string> k = {"noise_rms_v", "jitter_rms_s", "offset_sigma_v", "skew_sigma_s",
                                               "spread_seed", "clock_dead", "clock_skew_s", "rx_delay_ui"};
    return k;
}

const std::vector<std::string>& CaseFile::bit_keys() {
    static const std::vector<std::string> k = {"slicer_offset_e_v", "slicer_offset_o_v", "skew_s", "line_dead",
                                               "dly_stuck", "rx_delay_ui"};
    return k;
}

CaseFile CaseFile::read(const std::string& path) {
    KeyValueFile f = KeyValueFile::read(path);
    CaseFile c;
    c.path = path;
    auto flag = [&](const std::string& key) {
        double v = f.numbers(key, 1)[0];
        if (v != 0 && v != 1) throw ModelError(f.where(key) + " must be 0 or 1");
        return v == 1;
    };
    auto nonneg = [&](const std::string& key) {
        double v = f.numbers(key, 1)[0];
        if (v < 0) throw ModelError(f.where(key) + " must not be negative");
        return v;
    };
    auto whole_ui = [&](const std::string& key) {
        double v = f.numbers(key, 1)[0];
        if (v != std::floor(v) || v < 0 || v > kRxDelayMax)
            throw ModelError(f.where(key) + " must be a whole number of UI, 0.." + std::to_string(kRxDelayMax));
        return static_cast<int>(v);
    };
    for (const auto& e : f.entries) {
        const std::string& key = e.first;
        if (key == "noise_rms_v") c.noise_rms_v = nonneg(key), c.has_noise = true;
        else if (key == "jitter_rms_s") c.jitter_rms_s = nonneg(key), c.has_jitter = true;
        else if (key == "offset_sigma_v") c.offset_sigma_v = nonneg(key);
        else if (key == "skew_sigma_s") c.skew_sigma_s = nonneg(key);
        else if (key == "spread_seed") {
            double v = nonneg(key);
            if (v != std::floor(v) || v > 9.0e15) throw ModelError(f.where(key) + " must be a whole number");
            c.spread_seed = static_cast<unsigned long long>(v);
        } else if (key == "clock_dead") c.clock_dead = flag(key);
        else if (key == "clock_skew_s") c.clock_skew_s = f.numbers(key, 1)[0];
        else if (key == "rx_delay_ui") c.rx_delay_ui = whole_ui(key);
        else if (key.rfind("bit", 0) == 0 && key.find('.') != std::string::npos) {
            size_t dot = key.find('.');
            std::string idx = key.substr(3, dot - 3), name = key.substr(dot + 1);
            bool digits = !idx.empty() && idx.size() <= 2;
            for (char ch : idx) digits = digits && std::isdigit(static_cast<unsigned char>(ch));
            int b = digits ? std::stoi(idx) : -1;
            if (b < 0 || b >= kBits || (idx.size() == 2 && idx[0] == '0'))
                throw ModelError(f.where(key) + ": the bit index must be 0..15");
            BitCase& bc = c.bit[b];
            if (name == "slicer_offset_e_v") bc.slicer_offset_e_v = f.numbers(key, 1)[0], bc.has_offset_e = true;
            else if (name == "slicer_offset_o_v") bc.slicer_offset_o_v = f.numbers(key, 1)[0], bc.has_offset_o = true;
            else if (name == "skew_s") bc.skew_s = f.numbers(key, 1)[0], bc.has_skew = true;
            else if (name == "line_dead") bc.line_dead = flag(key);
            else if (name == "dly_stuck") {
                double v = f.numbers(key, 1)[0];
                if (v != std::floor(v) || v < 0 || v >= kDlyCodes)
                    throw ModelError(f.where(key) + " must be a delay code 0..31");
                bc.dly_stuck = static_cast<int>(v);
            } else if (name == "rx_delay_ui") bc.rx_delay_ui = whole_ui(key);
            else
                throw ModelError(f.where(key) + " is not a key of the case file (model/README.md)");
        } else
            throw ModelError(f.where(key) + " is not a key of the case file (model/README.md)");
    }
    if (std::fabs(c.clock_skew_s) > 1e-8) throw ModelError(f.where("clock_skew_s") + " must be within 10 ns");
    for (int b = 0; b < kBits; ++b)
        if (std::fabs(c.bit[b].skew_s) > 1e-8)
            throw ModelError(f.where("bit" + std::to_string(b) + ".skew_s") + " must be within 10 ns");
    return c;
}

}  // namespace jiroa
