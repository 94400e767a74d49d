// test_model.cpp: unit tests of the C++ model (model/src) and its DPI layer, with known answers tight
// enough to catch a factor of 2 or a swapped sign. Built by `make model` as build/model/test_model and
// run by tests/test_model.py (so `make test` runs it). Run from the project's root:
//     build/model/test_model
// Its last line is `N passed, N failed`; it exits 1 if any check failed.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "bathtub.hpp"
#include "bus.hpp"
#include "jiroa_dpi.h"
#include "supply.hpp"
#include "supply_bus.hpp"

using namespace jiroa;

namespace {

int g_pass = 0, g_fail = 0;
std::string g_test;

void check(bool ok, const std::string& what) {
    if (ok) ++g_pass;
    else {
        ++g_fail;
        std::printf("FAIL [%s] %s\n", g_test.c_str(), what.c_str());
    }
}

void near(double got, double want, double tol, const std::string& what) {
    std::ostringstream s;
    s << what << ": got " << got << ", want " << want << " +- " << tol;
    check(std::fabs(got - want) <= tol, s.str());
}

// the error message of f(), or "" if it did not throw ModelError
std::string throws(const std::function<void()>& f) {
    try {
        f();
    } catch (const ModelError& e) {
        return e.what();
    }
    return "";
}

void expect_error(const std::function<void()>& f, const std::string& needle, const std::string& what) {
    const std::string m = throws(f);
    check(!m.empty() && m.find(needle) != std::string::npos, what + " (message: '" + m + "', expected '" + needle + "')");
}

const std::string kParams = "tests/cases/model_params_tt.txt";
const std::string kTmp = "build/model/test_tmp";

std::string slurp(const std::string& p) {
    std::ifstream in(p);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

std::string write_tmp(const std::string& name, const std::string& text) {
    mkdir("build", 0755);
    mkdir("build/model", 0755);
    mkdir(kTmp.c_str(), 0755);
    const std::string p = kTmp + "/" + name;
    std::ofstream(p) << text;
    return p;
}

// the parameter file with the line of `key` replaced by `line` ("" deletes it)
std::string params_with(const std::string& key, const std::string& line) {
    std::istringstream in(slurp(kParams));
    std::string out, l;
    while (std::getline(in, l)) {
        if (l.rfind(key + " ", 0) == 0 || l.rfind(key + "=", 0) == 0) {
            if (!line.empty()) out += line + "\n";
        } else out += l + "\n";
    }
    return out;
}

// the parameter file with the delay codes `dead` dead: listed in dly_dead_codes, their entries of both
// delay lists -1 (docs/interfaces.md)
std::string params_dead(const std::vector<int>& dead) {
    auto list = [&](double step) {
        std::ostringstream o;
        o.precision(10);
        for (int k = 0; k < kDlyCodes; ++k) {
            bool d = false;
            for (int x : dead) d = d || x == k;
            o << (k ? " " : "") << (d ? -1.0 : k * step);
        }
        return o.str();
    };
    std::string codes;
    for (int x : dead) codes += (codes.empty() ? "" : " ") + std::to_string(x);
    std::string t = params_with("dly_delay_s", "dly_delay_s = " + list(19.5e-12));
    std::istringstream in(t);
    std::string out, l;
    while (std::getline(in, l)) {
        if (l.rfind("dlyb_delay_s ", 0) == 0) l = "dlyb_delay_s = " + list(19.8e-12);
        else if (l.rfind("dly_dead_codes ", 0) == 0) l = "dly_dead_codes = " + (codes.empty() ? "none" : codes);
        out += l + "\n";
    }
    return out;
}

bool i_le_half(int ones, int n);

double q_func(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// ------------------------------------------------------------------------------------------------
void test_params() {
    g_test = "Params";
    Params p = Params::read(kParams);
    near(p.drv_cs_f, 3e-12, 1e-18, "drv_cs_f read");
    near(p.slc_trim_v[0], -15 * 3.147e-3, 1e-9, "slc_trim_v first value (index -15)");
    near(p.dly_delay_s[31], 31 * 19.5e-12, 1e-16, "dly_delay_s last value");
    check(p.corner == "tt", "corner read");
    expect_error([] { Params::read("tests/cases/no_such_params_file.txt"); }, "cannot open", "missing file fails");
    expect_error([] { Params::read(write_tmp("p_missing.txt", params_with("fe_gain", ""))); }, "fe_gain is missing",
                 "missing key fails");
    expect_error([] { Params::read(write_tmp("p_unknown.txt", slurp(kParams) + "fe_gian = 5\n")); }, "fe_gian",
                 "unknown key fails");
    expect_error([] { Params::read(write_tmp("p_repeat.txt", slurp(kParams) + "fe_gain = 5\n")); }, "repeated",
                 "repeated key fails");
    expect_error([] { Params::read(write_tmp("p_nan.txt", params_with("fe_gain", "fe_gain = nan"))); }, "finite",
                 "NaN fails");
    expect_error([] { Params::read(write_tmp("p_inf.txt", params_with("fe_pole_hz", "fe_pole_hz = inf"))); }, "finite",
                 "inf fails");
    expect_error([] { Params::read(write_tmp("p_garbled.txt", params_with("fe_gain", "fe_gain = 5.0x"))); },
                 "not a number", "garbled number fails");
    expect_error([] { Params::read(write_tmp("p_noeq.txt", params_with("fe_gain", "fe_gain 5.09"))); }, "name = value",
                 "a line without = fails");
    expect_error([] { Params::read(write_tmp("p_count.txt", params_with("slc_trim_v", "slc_trim_v = 0 1 2"))); },
                 "expected 127", "a list of the wrong length fails");
    expect_error([] { Params::read(write_tmp("p_two.txt", params_with("fe_gain", "fe_gain = 5 6"))); }, "expected 1",
                 "two values for one fail");
    expect_error([] { Params::read(write_tmp("p_neg.txt", params_with("drv_cs_f", "drv_cs_f = -3e-12"))); }, "positive",
                 "a negative capacitance fails");
    expect_error([] { Params::read(write_tmp("p_empty.txt", params_with("fe_gain", "fe_gain ="))); }, "no value",
                 "a key without a value fails");
    expect_error([] { Params::read(write_tmp("p_corner.txt", params_with("corner", "corner = xx"))); }, "tt, ss or ff",
                 "an unknown corner fails");
    // dead delay codes (docs/interfaces.md): `none`, or codes 1..31 whose entries are -1
    check(!p.dly_dead[0] && !p.dly_dead[31], "the hand-written case has no dead code (none)");
    const Params d = Params::read(write_tmp("p_dead.txt", params_dead({29, 30, 31})));
    check(d.dly_dead[29] && d.dly_dead[30] && d.dly_dead[31] && !d.dly_dead[28], "dead codes 29 30 31 read");
    near(d.dly_delay_s[28], 28 * 19.5e-12, 1e-16, "a live code next to the dead ones keeps its delay");
    expect_error([] { Params::read(write_tmp("p_nodead.txt", params_with("dly_dead_codes", ""))); },
                 "dly_dead_codes is missing", "an old file without dly_dead_codes fails");
    expect_error([] { Params::read(write_tmp("p_dead_empty.txt", params_with("dly_dead_codes", "dly_dead_codes ="))); },
                 "no value", "an empty dly_dead_codes fails (the empty list is `none`)");
    expect_error([] { Params::read(write_tmp("p_dead_fill.txt", params_with("dly_dead_codes", "dly_dead_codes = 30"))); },
                 "is dead and must hold -1", "a dead code with a delay fails");
    {
        std::string t = params_dead({30});
        const size_t at = t.find("dly_dead_codes = 30");
        t.replace(at, std::string("dly_dead_codes = 30").size(), "dly_dead_codes = none");
        expect_error([&] { Params::read(write_tmp("p_live_fill.txt", t)); }, "is live", "the fill -1 at a live code fails");
    }
    expect_error([] { Params::read(write_tmp("p_dead0.txt", params_dead({0}))); }, "1..31", "code 0 dead fails");
    expect_error([] { Params::read(write_tmp("p_dead32.txt", params_with("dly_dead_codes", "dly_dead_codes = 32"))); },
                 "1..31", "code 32 fails");
    expect_error([] { Params::read(write_tmp("p_deadx.txt", params_with("dly_dead_codes", "dly_dead_codes = 3x"))); },
                 "1..31", "a garbled code fails");
    expect_error([] { Params::read(write_tmp("p_deadnone.txt", params_with("dly_dead_codes", "dly_dead_codes = none 3"))); },
                 "1..31", "none with a code fails");
    expect_error([] { Params::read(write_tmp("p_deadrep.txt", params_with("dly_dead_codes", "dly_dead_codes = 30 30"))); },
                 "repeated", "a repeated dead code fails");
    expect_error([] { Params::read(write_tmp("p_dead9.txt", params_dead({20, 21, 22, 23, 24, 25, 26, 27, 28}))); },
                 "more than 8", "nine dead codes fail");
}

void test_case_file() {
    g_test = "CaseFile";
    CaseFile c = CaseFile::read(write_tmp("c_good.txt",
                                          "# a case\nnoise_rms_v = 2e-3\nbit3.slicer_offset_e_v = 0.06\nbit5.line_dead = 1\n"
                                          "clock_dead = 0\nbit7.skew_s = 3e-10\nbit9.dly_stuck = 4\noffset_sigma_v = 0.01\n"));
    near(c.noise_rms_v, 2e-3, 1e-12, "noise_rms_v");
    near(c.jitter_rms_s, 2e-12, 1e-20, "jitter default 2 ps");
    near(c.bit[3].slicer_offset_e_v, 0.06, 1e-12, "bit3 even offset");
    check(c.bit[5].line_dead && !c.bit[4].line_dead, "bit5 dead, bit4 alive");
    check(c.bit[9].dly_stuck == 4 && c.bit[8].dly_stuck == -1, "bit9 stuck at 4");
    expect_error([] { CaseFile::read(write_tmp("c_unknown.txt", "noise_rms = 1e-3\n")); }, "noise_rms", "unknown key fails");
    expect_error([] { CaseFile::read(write_tmp("c_bit16.txt", "bit16.line_dead = 1\n")); }, "0..15", "bit 16 fails");
    expect_error([] { CaseFile::read(write_tmp("c_bitname.txt", "bit2.line_ded = 1\n")); }, "line_ded", "unknown bit key fails");
    expect_error([] { CaseFile::read(write_tmp("c_flag.txt", "clock_dead = 2\n")); }, "0 or 1", "a flag of 2 fails");
    expect_error([] { CaseFile::read(write_tmp("c_rep.txt", "clock_dead = 1\nclock_dead = 1\n")); }, "repeated",
                 "repeated case key fails");
    expect_error([] { CaseFile::read(write_tmp("c_dly.txt", "bit1.dly_stuck = 32\n")); }, "0..31", "stuck code 32 fails");
    expect_error([] { CaseFile::read("tests/cases/no_such_case.txt"); }, "cannot open", "missing case file fails");
    // the receive path's added UI: the case's value for every bit, a bit's own key in its place
    CaseFile r = CaseFile::read(write_tmp("c_rx.txt", "rx_delay_ui = 8\nbit2.rx_delay_ui = 13\nbit4.rx_delay_ui = 0\n"));
    check(r.rx_delay_ui == 8 && r.bit[2].rx_delay_ui == 13 && r.bit[4].rx_delay_ui == 0 && r.bit[3].rx_delay_ui == -1,
          "rx_delay_ui: the case's 8, bit 2's 13, bit 4's 0, bit 3 not given");
    check(CaseFile::none().rx_delay_ui == 0, "no receive delay by default");
    expect_error([] { CaseFile::read(write_tmp("c_rx_half.txt", "rx_delay_ui = 2.5\n")); }, "whole number",
                 "a receive delay of 2.5 UI fails");
    expect_error([] { CaseFile::read(write_tmp("c_rx_neg.txt", "bit1.rx_delay_ui = -1\n")); }, "whole number",
                 "a negative receive delay fails");
    expect_error([] { CaseFile::read(write_tmp("c_rx_big.txt", "rx_delay_ui = 129\n")); }, "0..128",
                 "a receive delay beyond 128 UI fails");
    expect_error([] { CaseFile::read(write_tmp("c_rx_tok.txt", "rx_delay_ui = eight\n")); }, "rx_delay_ui",
                 "a garbled receive delay fails");
}

void test_driver() {
    g_test = "Driver";
    const Params p = Params::read(kParams);
    const Driver d(p);
    const double zs = 1 / (1e9 * 3e-12) + 390;   // 723.3 ohm
    near(d.source_ohm(), zs, 1e-6, "source impedance 1/(f Cs) + Rsw");
    near(d.dc_into(50), (1.75 + 0.005) * 50 / (zs + 50), 1e-9, "a one into 50 ohm");
    near(d.level(-1), -1.75 + 0.005, 1e-12, "a zero's level (asymmetry added, not subtracted)");
    near(d.level(0), 0, 0, "idle level");
    near(d.pulse(0), 0.5, 1e-12, "trapezoid at its leading 50 % point");
    near(d.pulse(2.5e-10), 1.0, 1e-12, "trapezoid in the middle of the bit");
    const double ramp = 1.5e-10 / 0.8;
    near(d.pulse(0.4 * ramp) - d.pulse(-0.4 * ramp), 0.8, 1e-9, "10-90 % of the edge is drv_edge_s");
    near(std::abs(d.pulse_spectrum(0)), 5e-10, 1e-22, "pulse area is one UI (drv_width_s of the case)");
    // the spectrum against a direct numerical Fourier integral at 1.3 GHz
    const double f = 1.3e9;
    cplx s(0, 0);
    for (double t = -2e-10; t < 8e-10; t += 1e-13) s += d.pulse(t) * std::exp(cplx(0, -2 * M_PI * f * t)) * 1e-13;
    near(std::abs(d.pulse_spectrum(f) - s), 0, 1e-3 * std::abs(s), "pulse spectrum equals its Fourier integral");

    // A drive narrower than the UI (the pumps' hand-over gap): 400 ps wide, its start 90 ps, its end 40 ps
    Params pge = Params::read(write_tmp("p_gap.txt", params_with("drv_width_s", "drv_width_s = 4e-10")));
    pge.drv_edge_s = 9e-11;
    pge.drv_edge_end_s = 4e-11;
    const Driver g(pge);
    const double ron = 9e-11 / 0.8, roff = 4e-11 / 0.8;
    near(g.width_s(), 4e-10, 1e-22, "drv_width_s read");
    near(g.pulse(4e-10), 0.5, 1e-12, "trailing 50 % point at drv_width_s, not at one UI");
    near(g.pulse(4.5e-10), 0.0, 1e-12, "no drive in the gap before the next bit");
    near(g.pulse(2e-10), 1.0, 1e-12, "full level in the middle of the drive");
    near(g.pulse(0.4 * ron) - g.pulse(-0.4 * ron), 0.8, 1e-9, "leading 10-90 % is drv_edge_s");
    near(g.pulse(4e-10 - 0.4 * roff) - g.pulse(4e-10 + 0.4 * roff), 0.8, 1e-9, "trailing 10-90 % is drv_edge_end_s");
    near(g.pulse(4e-10 + 0.45 * ron), 0.0, 1e-12, "the end is not as slow as the start (edges not swapped)");
    near(std::abs(g.pulse_spectrum(0)), 4e-10, 1e-22, "pulse area is drv_width_s (a factor of UI / width on a run's mean)");
    cplx sg(0, 0);
    for (double t = -2e-10; t < 8e-10; t += 1e-13) sg += g.pulse(t) * std::exp(cplx(0, -2 * M_PI * f * t)) * 1e-13;
    near(std::abs(g.pulse_spectrum(f) - sg), 0, 1e-3 * std::abs(sg), "gapped pulse spectrum equals its Fourier integral");
    // two ones in a row dip between the drives: in the gap the source is 0
    near(g.pulse(4.35e-10) + g.pulse(4.35e-10 - 5e-10), 0.0, 1e-12, "a run of ones returns to 0 between the drives");

    // The standard's split (the AMI layer's drive). Here the end (50 ps 0-100 %) is faster than the start
    // (112.5 ps): the buffer carries the end's ramp, the start keeps sqrt(112.5^2 - 50^2) = 100.8 ps
    near(g.split_buffer_ramp_s(), roff, 1e-22, "the buffer's edge is the faster one, here the end");
    near(g.split_end_ramp_s(), 0.0, 0.0, "no end ramp left for GetWave: the buffer draws it");
    const double ts_g = std::sqrt(ron * ron - roff * roff);
    near(g.split_start_ramp_s(), ts_g, 1e-18, "the start ramp's variance is the start's less the buffer's");
    near(g.split_drive_integral(-ts_g / 2), 0.0, 0.0, "nothing before the start ramp");
    near(g.split_drive_integral(ts_g / 2), ts_g / 2, 1e-20, "half the start ramp's width by its end");
    near(g.split_drive_integral(1e-9), 4e-10, 1e-22, "its area is drv_width_s");
    // a start of 90 ps and an end of 210 ps (10-90 %): the buffer the start, an end ramp of
    // sqrt(262.5^2 - 112.5^2) = 237.2 ps
    Params ps = pge;
    ps.drv_edge_end_s = 2.1e-10;
    const Driver sp(ps);
    const double te = std::sqrt(std::pow(2.1e-10 / 0.8, 2) - std::pow(9e-11 / 0.8, 2));
    near(sp.split_buffer_ramp_s(), ron, 1e-22, "the buffer's edge is the start, here the faster");
    near(sp.split_start_ramp_s(), 0.0, 0.0, "an ideal start: the buffer draws it");
    near(sp.split_end_ramp_s(), te, 1e-18, "the end ramp's variance is the end's less the start's");
    near(sp.split_drive_integral(-1e-12), 0.0, 0.0, "nothing before the drive's ideal start");
    near(sp.split_drive_integral(1e-10), 1e-10, 1e-22, "the drive is 1 from its start");
    near(sp.split_drive_integral(1e-9), 4e-10, 1e-20, "the area is drv_width_s with an end ramp too");
    near(sp.split_drive_integral(4e-10) - sp.split_drive_integral(4e-10 - te / 2), te / 2 - te / 8, 1e-20,
         "the end ramp falls to 1/2 at drv_width_s (its middle), linearly");
    near(sp.split_drive_integral(4e-10 - te / 2) - sp.split_drive_integral(0), 4e-10 - te / 2, 1e-20,
         "the drive is 1 until its end ramp starts");
    // the split against the model's own drive: the buffer's ramp (a box) convolved with the split drive
    // d is r at the faster edge, and both edges' 50 % points are kept
    auto rebuilt = [](const Driver& d, double t) {   // (1/b) integral of d over [t - b/2, t + b/2]
        const double b = d.split_buffer_ramp_s();
        return (d.split_drive_integral(t + b / 2) - d.split_drive_integral(t - b / 2)) / b;
    };
    for (double t = -1e-10; t < 1.5e-10; t += 1e-12)
        near(rebuilt(sp, t), sp.pulse(t), 1e-9, "the start edge through the buffer's ramp is the model's");
    for (double t = 3.5e-10; t < 4.6e-10; t += 1e-12)
        near(rebuilt(g, t), g.pulse(t), 1e-9, "the end edge through the buffer's ramp is the model's (the end faster)");
    near(rebuilt(sp, 4e-10), 0.5, 1e-9, "the slower end's 50 % point stays at drv_width_s");
    near(rebuilt(g, 0), 0.5, 1e-9, "the slower start's 50 % point stays at 0");
    expect_error([] { Params::read(write_tmp("p_eend.txt", params_with("drv_edge_end_s", "drv_edge_end_s = 0"))); },
                 "positive", "a zero end edge fails");
    expect_error([] { Params::read(write_tmp("p_emiss.txt", params_with("drv_edge_end_s", ""))); },
                 "drv_edge_end_s is missing", "a missing end edge fails");
    expect_error([] { Params::read(write_tmp("p_wide.txt", params_with("drv_width_s", "drv_width_s = 6e-10"))); },
                 "longer than one UI", "a drive wider than the UI fails");
    expect_error([] { Params::read(write_tmp("p_narrow.txt", params_with("drv_width_s", "drv_width_s = 1e-10"))); },
                 "shorter than its edges", "a drive narrower than its edges fails");
    expect_error([] { Params::read(write_tmp("p_wneg.txt", params_with("drv_width_s", "drv_width_s = -4e-10"))); },
                 "positive", "a negative width fails");
    expect_error([] { Params::read(write_tmp("p_wmiss.txt", params_with("drv_width_s", ""))); }, "drv_width_s is missing",
                 "a missing width fails");
}

void test_channel() {
    g_test = "Channel";
    const std::string path = Channel::default_path();
    const Channel ch = Channel::load(path);
    // DC: the resistive divider of the victim's series resistance (its RDC elements in the file)
    double rser = 0;
    for (const auto& e : read_flat_subckt(path, "pkg_channel").elements)
        if (e.kind == 'R' && e.name.find("rdcv_") != std::string::npos) rser += e.value;
    near(rser, 3.75, 1e-9, "the victim's DC resistance in the file");
    const Channel::Terminations t{723.333, 50.2, 5e-14};
    const auto h0 = ch.transfer(0, t);
    near(h0[Channel::SV][Channel::RV].real(), 50.2 / (723.333 + rser + 50.2), 2e-6, "DC gain = resistive divider");
    near(std::abs(h0[Channel::SA1][Channel::RV]), 0, 1e-6, "no crosstalk at DC");
    // 1 GHz with 50 ohm ports: the generator's own table (channel/pkg_channel.spice header)
    const auto h = ch.transfer(1e9, {50, 50, 0});
    const double thru = 20 * std::log10(std::abs(2.0 * h[Channel::SV][Channel::RV]));
    near(thru, -3.27, 0.01, "victim through at 1 GHz, dB");
    near(20 * std::log10(std::abs(h[Channel::SA1][Channel::TV] / h[Channel::SV][Channel::RV])), -30.00, 0.02,
         "NEXT - through at 1 GHz, dB");
    near(20 * std::log10(std::abs(h[Channel::SA1][Channel::RV] / h[Channel::SV][Channel::RV])), -33.27, 0.02,
         "FEXT - through at 1 GHz, dB");
    near(20 * std::log10(std::abs(2.0 * h[Channel::SCK][Channel::RCK])), -3.26, 0.02, "clock line through at 1 GHz, dB");
    near(std::abs(h[Channel::SCK][Channel::RV]), 0, 1e-12, "the clock line is not coupled");
    // reciprocity between two equally terminated ports
    near(std::abs(h[Channel::SA1][Channel::TV] - h[Channel::SV][Channel::TA1]), 0, 1e-9 * std::abs(h[Channel::SA1][Channel::TV]),
         "NEXT is reciprocal");
    // the banded solver against a dense solution on a small random banded system
    const int n = 9, bw = 2;
    std::vector<cplx> a(n * n, 0.0), b(n), x(n);
    for (int i = 0; i < n; ++i)
        for (int j = std::max(0, i - bw); j <= std::min(n - 1, i + bw); ++j)
            a[i * n + j] = cplx(std::sin(1.0 + i * 3 + j), std::cos(2.0 + i - j * 5));
    for (int i = 0; i < n; ++i) x[i] = cplx(i + 1, -i);
    for (int i = 0; i < n; ++i) {
        b[i] = 0;
        for (int j = 0; j < n; ++j) b[i] += a[i * n + j] * x[j];
    }
    auto a2 = a;
    banded_solve(a2, n, bw, b, 1);
    double err = 0;
    for (int i = 0; i < n; ++i) err = std::max(err, std::abs(b[i] - x[i]));
    near(err, 0, 1e-10, "banded LU with pivoting solves a random banded system");
    expect_error([] { Channel::load("tests/cases/no_such_channel.spice"); }, "cannot open", "missing channel file fails");
    expect_error([] { Channel::load(write_tmp("ch_bad.spice", ".subckt pkg_channel TA1 TV TA2 TCK RA1 RV RA2 RCK\n"
                                                             "Q1 TA1 TV 0 npn\n.ends\n")); },
                 "not R, L, C, K or X", "an unknown element fails");
}

void test_frontend() {
    g_test = "RxFrontEnd";
    const Params p = Params::read(kParams);
    const RxFrontEnd fe(p);
    const double tau = 1 / (2 * M_PI * p.fe_pole_hz);
    near(fe.step(p.fe_delay_s + tau), p.fe_gain * (1 - std::exp(-1.0)), 1e-9, "step reaches 1-1/e at tau after the delay");
    near(fe.step(0.5 * p.fe_delay_s), 0, 0, "nothing before the delay");
    near(std::abs(fe.transfer(0)), p.fe_gain, 1e-12, "DC gain");
    near(std::abs(fe.transfer(p.fe_pole_hz)), p.fe_gain / std::sqrt(2.0), 1e-9, "-3 dB at the pole");
    // the frequency response, through the same inverse FFT the model uses: a 4 ns pulse with 1 ps edges
    const int n = 16384;
    const double dt = 1e-12, t0 = 1e-9, w = 4e-9, e = 1e-12;
    std::vector<cplx> y(n / 2 + 1);
    for (int k = 0; k <= n / 2; ++k) {
        const double f = k / (n * dt);
        cplx r = (k == 0) ? cplx(w, 0)
                          : (std::sin(M_PI * f * e) / (M_PI * f * e)) * (1.0 - std::exp(cplx(0, -2 * M_PI * f * w))) /
                                cplx(0, 2 * M_PI * f);
        y[k] = r * fe.transfer(f) * std::exp(cplx(0, -2 * M_PI * f * t0));
    }
    const auto v = inverse_real(y, n, dt);
    const Sampled s{v, dt, t0};
    near(s.at(p.fe_delay_s + tau), p.fe_gain * (1 - std::exp(-1.0)), 0.01 * p.fe_gain,
         "time response of the transfer: 1-1/e at delay + tau");
    near(s.at(p.fe_delay_s - 5e-12), 0, 0.01 * p.fe_gain, "time response: nothing before the delay (its sign)");
}

void test_slicer() {
    g_test = "Slicer";
    const Params p = Params::read(kParams);
    const Slicer sl(p);
    check(Slicer::signed_index(64 + 5) == 5 && Slicer::signed_index(5) == -5, "TRIM6 = 1 is the positive sign");
    check(Slicer::signed_index(64) == 0 && Slicer::signed_index(0) == 0, "both zeros are index 0");
    check(Slicer::code_of(7) == 71 && Slicer::code_of(-7) == 7 && Slicer::code_of(0) == 0 && Slicer::code_of(63) == 127,
          "code_of inverts signed_index");
    bool up = true;
    for (int s = -63; s < 63; ++s) up = up && sl.trip(s + 1, 0) > sl.trip(s, 0);
    check(up, "a larger signed index moves the trip point up");
    // the hand-written table, resampled onto the 7-bit trim (tests/cases/resample_trim.py): the same reach
    near(sl.trip(63, 0) - sl.trip(-63, 0), 30 * 3.147e-3, 1e-9, "trim range from the table");
    near(sl.trip(1, 0) - sl.trip(0, 0), 3.147e-3 * 15 / 63, 1e-9, "one step of the table");
    near(sl.trip(0, 0.01) - sl.trip(0, 0), 0.01, 1e-12, "a bit's offset adds to the trip point");
    std::mt19937_64 rng(1);
    check(sl.decide(2e-3, rng) == 1 && sl.decide(-2e-3, rng) == 0, "decision is the sign of the margin");
    int ones = 0;
    for (int i = 0; i < 2000; ++i) ones += sl.decide(0.0, rng);
    check(ones > 900 && ones < 1100, "inside the sensitivity a decision is a coin toss");
    // the aperture window's 10-90 % width, from its transfer's Gaussian
    const double sg = sl.aperture_sigma_s();
    near(2 * 1.2815516 * sg, p.slc_aperture_width_s, 1e-14, "aperture sigma from its 10-90 % width");
    near(std::abs(sl.aperture_transfer(1 / (2 * M_PI * sg))), std::exp(-0.5), 1e-12, "aperture transfer is Gaussian");
    expect_error([] { Slicer::signed_index(128); }, "0..127", "trim code 128 fails");
    expect_error([] { Slicer::code_of(64); }, "-63..63", "signed index 64 fails");
}

void test_delaycell_clockpath() {
    g_test = "DelayCell/ClockPath";
    const Params p = Params::read(kParams);
    const DelayCell dc(p);
    bool mono = true;
    for (int c = 0; c < 31; ++c) mono = mono && dc.ckd(c + 1) > dc.ckd(c) && dc.ckdb(c + 1) > dc.ckdb(c);
    check(mono, "a monotonic table gives monotonic lookups");
    near(dc.ckd(8), 8 * 19.5e-12, 1e-18, "code 8 of CKD");
    near(dc.ckdb(31), 31 * 19.8e-12, 1e-18, "code 31 of CKDB");
    expect_error([&] { dc.ckd(32); }, "0..31", "delay code 32 fails");
    expect_error([&] { dc.ckd(-1); }, "0..31", "delay code -1 fails");
    {
        const DelayCell dd(Params::read(write_tmp("p_dead_dc.txt", params_dead({30, 31}))));
        check(dd.dead(30) && dd.dead(31) && !dd.dead(29) && !dd.dead(0), "dead(code) as the file lists them");
        expect_error([&] { dd.ckd(30); }, "dead", "a dead code has no CKD delay");
        expect_error([&] { dd.ckdb(31); }, "dead", "nor a CKDB delay");
        near(dd.ckd(29), 29 * 19.5e-12, 1e-18, "a live code's delay beside them");
    }
    const Channel ch = Channel::load(Channel::default_path());
    const Bus bus(p, CaseFile::none(), ch, 1);
    const ClockPath& cp = bus.clock();
    const double lag = cp.rise0() - cp.clock_launch0();
    check(lag > 1.6e-10 && lag < 6e-10, "the clock pad crosses 160..600 ps after its launch: " + std::to_string(lag));
    near(cp.fall0() - cp.rise0(), 5e-10, 2e-11, "falling crossing half a period after the rising one");
    near(cp.clock_launch0(), 0.52e-9 + 3e-9 + 0.25e-9 + p.drv_delay_s, 1e-15, "clock lane launched a quarter period late");
    near(cp.ckd(2, dc.ckd(8)) - cp.rise0(), 2e-9 + p.clk_ckd_delay_s + 8 * 19.5e-12, 1e-15, "CKD edge of edge 2 at code 8");
    near(cp.ckdb(0, dc.ckdb(0)) - cp.fall0(), p.clk_ckdb_delay_s, 1e-15, "CKDB from the falling crossing");
    // the clock pad swings about twice a one's DC level through the divider
    check(cp.swing() > 0.1 && cp.swing() < 0.25, "clock pad swing 100..250 mV: " + std::to_string(cp.swing()));
}

void test_bathtub() {
    g_test = "Bathtub";
    const double sigma = 1e-3, a = 7e-3;
    const Bathtub bt(sigma, 0.0, 0.0, 1e-12);
    BathtubPoint p0;
    p0.mu_one = a, p0.mu_zero = -a;
    near(std::log10(bt.ber_noise_only(p0)), std::log10(q_func(7.0)), 0.005, "no ISI: BER = Q(A/sigma) at 7 sigma");
    BathtubPoint p1 = p0;
    p1.half_swing = {2e-3};
    const double want1 = 0.5 * (q_func(5.0) + q_func(9.0));
    near(std::log10(bt.ber_noise_only(p1)), std::log10(want1), 0.005, "one ISI tap: the mean of Q(5) and Q(9)");
    BathtubPoint p2 = p0;
    p2.half_swing = {1e-3, 1e-3};   // taps sum to 0, +-2 mV
    const double want2 = 0.25 * q_func(5.0) + 0.5 * q_func(7.0) + 0.25 * q_func(9.0);
    near(std::log10(bt.ber_noise_only(p2)), std::log10(want2), 0.005, "two equal taps");
    BathtubPoint p3 = p0;
    p3.shift = 1e-3;   // the one gains, the zero loses
    near(std::log10(bt.ber_noise_only(p3)), std::log10(0.5 * (q_func(8.0) + q_func(6.0))), 0.005, "a common shift");
    // the terms left out of the sums must be exact zeros only (Bathtub::ber_of): a one's tail at 30 sigma
    // (5e-198) is still counted, and a zero's at 6 sigma (1e-9; below 1e-16 it is lost in 1 - cdf)
    BathtubPoint pd;
    pd.mu_one = 30 * sigma, pd.mu_zero = -40 * sigma;
    near(std::log10(bt.ber_noise_only(pd)), std::log10(0.5 * q_func(30.0)), 0.005, "a one's tail at 30 sigma is kept");
    BathtubPoint pz;
    pz.mu_one = 40 * sigma, pz.mu_zero = -6 * sigma;
    near(bt.ber_noise_only(pz), 0.5 * q_func(6.0), 1e-6 * q_func(6.0), "a zero's tail at 6 sigma is kept");
    const Bathtub bs(sigma, 1e-3, 0.0, 1e-12);   // sensitivity 1 mV: errors from 1 mV inside, half within +-1 mV
    near(std::log10(bs.ber_noise_only(p0)), std::log10(0.5 * (q_func(6.0) + q_func(8.0))), 0.005, "sensitivity dead band");
    // jitter: a rectangular eye of width W (outside: a coin toss), no noise
    const double w = 300e-12, sj = 2e-12;
    const Bathtub bj(0.0, 0.0, sj, 0.1e-12);
    auto rect = [&](double ph) {
        BathtubPoint p;
        const bool in = std::fabs(ph) < w / 2;
        p.mu_one = in ? 0.05 : 0.0, p.mu_zero = in ? -0.05 : 0.0;
        return p;
    };
    const auto c = bj.sweep(rect, 250e-12);
    // inside the eye BER(ph) = (Q((W/2-ph)/sj) + Q((W/2+ph)/sj)) / 2; at 1e-12 the width is W - 2 sj x,
    // Q(x) = 2e-12, x = 6.9372
    near(Bathtub::width_below(c, 1e-12), w - 2 * sj * 6.9372, 0.3e-12, "jitter narrows the eye by 2 x 6.93 sigma");
    Bathtub::Curve two;
    two.phase_s = {0, 1, 2, 3, 4, 5, 6, 7};
    two.ber = {1, 0, 0, 1, 0, 0, 0, 1};
    near(Bathtub::width_below(two, 0.5), 3, 0, "longest run, second of two");
    two.ber = {1, 0, 0, 0, 1, 0, 0, 1};
    near(Bathtub::width_below(two, 0.5), 3, 0, "longest run, first of two");
    // walls from the instant at phase 0 of the rectangular eye centred 40 ps late: the early wall is
    // the nearer, W/2 - 40 ps - sj x away, the late one W/2 + 40 ps - sj x
    auto late_eye = [&](double ph) { return rect(ph - 40e-12); };
    const auto cl = bj.sweep(late_eye, 250e-12);
    const Bathtub::Walls wl = Bathtub::walls(cl, 1e-12);
    // one wall alone: BER(ph) = Q(d/sj)/2 near it (the other wall's tail is 300 ps away), so at 1e-12 the
    // wall is at d = sj x with Q(x) = 2e-12
    check(wl.inside && wl.closed, "the instant of the offset eye is inside it");
    near(wl.early, w / 2 - 40e-12 - sj * 6.9372, 0.2e-12, "early wall of an eye centred late: the nearer");
    near(wl.late, w / 2 + 40e-12 - sj * 6.9372, 0.2e-12, "late wall of an eye centred late");
    const auto ce = bj.sweep([&](double ph) { return rect(ph + 40e-12); }, 250e-12);
    const Bathtub::Walls we = Bathtub::walls(ce, 1e-12);
    near(we.early, w / 2 + 40e-12 - sj * 6.9372, 0.2e-12, "early wall of an eye centred early");
    near(we.late, w / 2 - 40e-12 - sj * 6.9372, 0.2e-12, "late wall of an eye centred early: the nearer");
    const auto co = bj.sweep([&](double ph) { return rect(ph - 160e-12); }, 250e-12);
    check(!Bathtub::walls(co, 1e-12).inside, "an instant outside its window is not inside (no margin)");
    // the threshold sweep: no ISI, levels +-a about a threshold 3 mV below their middle, noise sigma:
    // BER(dv) = (Q((a + 3 mV - dv)/sigma) + Q((a - 3 mV + dv)/sigma))/2, walls at Q(x) = 2e-12 from each level
    const double av = 20e-3;
    auto lv = [&](double) {
        BathtubPoint p;
        p.mu_one = av + 3e-3, p.mu_zero = -av + 3e-3;
        return p;
    };
    const Bathtub bv(sigma, 0.0, 0.0, 1e-12);
    const auto cv = bv.vsweep(lv, 0.0, 40e-3, 0.1e-3);
    const Bathtub::Walls wv = Bathtub::walls(cv, 1e-12);
    check(wv.inside && wv.closed, "the threshold sweep's walls");
    near(wv.late, av + 3e-3 - sigma * 6.9372, 0.02e-3, "threshold moved up: the wall at the ones' level less 6.93 sigma");
    near(wv.early, av - 3e-3 - sigma * 6.9372, 0.02e-3, "threshold moved down: the nearer wall");
}

void test_bus() {
    g_test = "Bus";
    const Params p = Params::read(kParams);
    const Channel ch = Channel::load(Channel::default_path());
    // trim sign at the bus level: idle lines, the slicer's decisions against the idle front-end output
    {
        CaseFile c = CaseFile::none();
        c.noise_rms_v = 0;
        c.jitter_rms_s = 0;
        Bus bus(p, c, ch, 3);
        bus.set_idle(true);
        bus.set_codes(4, Slicer::code_of(-63), Slicer::code_of(+63), 10);
        for (int i = 0; i < 10; ++i) bus.step_byte();
        check(bus.slicer_q(4) == 1, "idle line: trim -63 trips low (even gives 1), +63 high (odd gives 0)");
        bus.set_codes(4, Slicer::code_of(+63), Slicer::code_of(-63), 10);
        for (int i = 0; i < 10; ++i) bus.step_byte();
        check(bus.slicer_q(4) == 2, "and swapped");
        // the offset loop of docs/interfaces.md, run noise-free on the model: first s with ones <= N/2
        for (int sl = 0; sl < 2; ++sl) {
            int chosen = 63;
            for (int s = -63; s <= 63; ++s) {
                const int code = Slicer::code_of(s);
                bus.set_codes(4, sl == 0 ? code : 0, sl == 1 ? code : 0, 10);
                int ones = 0;
                for (int i = 0; i < 4; ++i) {
                    bus.step_byte();
                    const int rx = bus.rx(4);
                    for (int q = 0; q < 4; ++q) ones += (rx >> (2 * q + sl)) & 1;
                }
                if (i_le_half(ones, 16)) { chosen = s; break; }
            }
            // within one index of best_trim, and the indices the slicer's sensitivity band covers (its
            // decisions there are coin tosses: 1 mV against the table's 0.749 mV step, two more)
            const int best = Slicer::signed_index(bus.best_trim(4, sl));
            const int band = static_cast<int>(std::ceil(p.slc_sens_v / (3.147e-3 * 15 / 63)));
            check(std::abs(chosen - best) <= 1 + band, "the loop's code is within " + std::to_string(1 + band) +
                                                           " of best_trim (" + std::to_string(chosen) + " vs " +
                                                           std::to_string(best) + ")");
        }
        // the offset search's view: trip point less the idle front-end output (fe_offset_v = -8 mV, no
        // slicer offset in this case, trim table 3.147 x 15/63 = 0.74929 mV a step): +8 mV at index 0,
        // +8.74929 at +1, +7.25071 at -1 (a swapped sign or a doubled step moves these); with no noise the
        // resolution is slc_sens_v
        near(bus.trim_residual_v(4, 0, Slicer::code_of(0)), 0.008, 1e-9, "residual at index 0");
        near(bus.trim_residual_v(4, 1, Slicer::code_of(+1)), 0.008 + 3.147e-3 * 15 / 63, 1e-9, "residual at index +1");
        near(bus.trim_residual_v(4, 0, Slicer::code_of(-1)), 0.008 - 3.147e-3 * 15 / 63, 1e-9, "residual at index -1");
        near(bus.trim_resolution_v(64, 4.0), 1e-3, 1e-9, "no noise: the resolution is the sensitivity");
        expect_error([&] { bus.trim_residual_v(16, 0, 0); }, "bit 16", "residual of bit 16 refused");
        expect_error([&] { bus.trim_residual_v(3, 2, 0); }, "slicer 2", "residual of slicer 2 refused");
        expect_error([&] { bus.trim_residual_v(3, 0, 128); }, "trim code 128", "residual of code 128 refused");
        expect_error([&] { bus.trim_resolution_v(0, 4.0); }, "N = 0", "resolution of no decision refused");
        expect_error([&] { bus.trim_resolution_v(64, 0.0); }, "z must be positive", "resolution at z 0 refused");
    }
    // the search's resolution with the default noise (1 mV rms at the pad, fe_gain 5.09: 5.09 mV at the
    // slicer), sens 1 mV, N = 64 at z = 4: P1(-d) = 0.75 at d = 3.4999 mV (solved apart, in Python);
    // more decisions resolve finer, z / (2 sqrt N) >= 1/2 resolves nothing
    {
        Bus bus(p, CaseFile::none(), ch, 5);
        near(bus.trim_resolution_v(64, 4.0), 3.49985e-3, 1e-8, "resolution of 64 decisions at 4 sigma");
        check(bus.trim_resolution_v(255, 4.0) < bus.trim_resolution_v(64, 4.0), "more decisions resolve finer");
        check(std::isinf(bus.trim_resolution_v(16, 4.0)), "16 decisions at 4 sigma resolve nothing");
    }
    // the eye: with the model's own codes, PRBS data, default noise and jitter: no errors, and rx = tx delayed
    {
        Bus bus(p, CaseFile::none(), ch, 5);
        for (int b = 0; b < kBits; ++b) {
            check(bus.best_dly(b) >= 0, "bit " + std::to_string(b) + " has an eye-centre code");
            bus.set_codes(b, bus.best_trim(b, 0), bus.best_trim(b, 1), bus.best_dly(b));
        }
        std::vector<int> sent, got;
        std::uint32_t s = 0x1F;
        for (int n = 0; n < 400; ++n) {
            int bytes[kBits];
            for (int b = 0; b < kBits; ++b) {
                int byte = 0;
                for (int j = 0; j < 8; ++j) {
                    const std::uint32_t nb = ((s >> 6) ^ (s >> 5)) & 1u;
                    s = ((s << 1) | nb) & 0x7F;
                    byte |= static_cast<int>(nb) << j;
                }
                bytes[b] = byte;
                bus.put_tx(b, byte);
            }
            bus.step_byte();
            for (int j = 0; j < 8; ++j) sent.push_back((bytes[7] >> j) & 1), got.push_back((bus.rx(7) >> j) & 1);
        }
        int best_err = 1 << 30, best_shift = -1;
        for (int sh = 0; sh < 64; ++sh) {
            int e = 0;
            for (size_t i = 200; i + sh < got.size(); ++i) e += got[i + sh] != sent[i];
            if (e < best_err) best_err = e, best_shift = sh;
        }
        check(best_err == 0, "bit 7 receives its PRBS7 without error (shift " + std::to_string(best_shift) + ", errors " +
                                 std::to_string(best_err) + ")");
    }
    // determinism: same seed, same decisions; another seed, other decisions (noise at an idle line)
    {
        auto run = [&](std::uint64_t seed) {
            CaseFile c = CaseFile::none();
            c.noise_rms_v = 5e-3;
            Bus bus(p, c, ch, seed);
            bus.set_idle(true);
            for (int b = 0; b < kBits; ++b) bus.set_codes(b, bus.best_trim(b, 0), bus.best_trim(b, 1), 12);
            std::vector<int> v;
            for (int n = 0; n < 200; ++n) {
                bus.step_byte();
                for (int b = 0; b < kBits; ++b) v.push_back(bus.rx(b));
            }
            return v;
        };
        check(run(11) == run(11), "same seed, same decisions");
        check(run(11) != run(12), "another seed, other decisions");
    }
    // a dead clock: the slicers hold; a dead line: no eye-centre code
    {
        CaseFile c = CaseFile::read(write_tmp("c_dead.txt", "clock_dead = 1\n"));
        Bus bus(p, c, ch, 1);
        for (int n = 0; n < 20; ++n) {
            for (int b = 0; b < kBits; ++b) bus.put_tx(b, n * 37 & 255);
            bus.step_byte();
        }
        check(bus.rx(3) == 0 && bus.best_dly(3) == -1, "no forwarded clock: nothing received, no delay code");
        CaseFile d = CaseFile::read(write_tmp("c_line.txt", "bit5.line_dead = 1\n"));
        Bus bus2(p, d, ch, 1);
        check(bus2.best_dly(5) == -1 && bus2.best_dly(4) >= 0, "a dead line has no eye, its neighbour has");
    }
    // best_dly by timing margin: its instant lies in the middle of its worst-case timing window (the
    // two walls, found past the range's ends, within a code step of the same distance), and a shift of
    // zero is the plain margin
    {
        const Bus bus(p, CaseFile::none(), ch, 1);
        const int c = bus.best_dly(6);
        const int se = Slicer::signed_index(bus.best_trim(6, 0)), so = Slicer::signed_index(bus.best_trim(6, 1));
        check(bus.worst_margin_shifted(6, 0, c, se, 0.0) == bus.worst_margin(6, 0, c, se), "a zero shift is the plain margin");
        auto open_at = [&](double d) {
            return std::min(bus.worst_margin_shifted(6, 0, c, se, d), bus.worst_margin_shifted(6, 1, c, so, d)) >
                   bus.slicer().sens_v();
        };
        int early = 0, late = 0;
        while (early < 500 && open_at(-(early + 1) * 1e-12)) ++early;
        while (late < 500 && open_at((late + 1) * 1e-12)) ++late;
        const double step = p.dly_delay_s[c + 1] - p.dly_delay_s[c];
        check(early > 100 && late > 100 && std::fabs(early - late) * 1e-12 <= 1.5 * step,
              "bit 6's best code sits mid-window: " + std::to_string(early) + " ps early, " + std::to_string(late) +
                  " ps late, a step " + std::to_string(step * 1e12) + " ps");
        // and no other passing code has a window whose nearer wall is further
        for (int k = 0; k < kDlyCodes; ++k) {
            if (k == c) continue;
            auto open_k = [&](double d) {
                return std::min(bus.worst_margin_shifted(6, 0, k, se, d), bus.worst_margin_shifted(6, 1, k, so, d)) >
                       bus.slicer().sens_v();
            };
            if (!open_k(0.0)) continue;
            int e = 0, l = 0;
            while (e < 500 && open_k(-(e + 1) * 1e-12)) ++e;
            while (l < 500 && open_k((l + 1) * 1e-12)) ++l;
            check(std::min(e, l) <= std::min(early, late), "code " + std::to_string(k) + " has no larger timing margin");
        }
    }
    // dead delay codes: at a dead code the bit's slicers never fire and hold their last decisions; the
    // model's own best code avoids them (the logic's deskew sees errors there, as tb/ checks)
    {
        const Bus ref(p, CaseFile::none(), ch, 1);
        const int c0 = ref.best_dly(6);
        check(c0 >= 3 && c0 <= 28, "bit 6 has an eye-centre code away from the ends: " + std::to_string(c0));
        std::vector<int> dead;
        for (int c = c0 - 2; c <= c0 + 2; ++c) dead.push_back(c);
        const Params pd = Params::read(write_tmp("p_dead_bus.txt", params_dead(dead)));
        Bus bus(pd, CaseFile::none(), ch, 1);
        const int cd = bus.best_dly(6);
        check(cd >= 0 && (cd < c0 - 2 || cd > c0 + 2), "with codes " + std::to_string(c0 - 2) + ".." +
                                                          std::to_string(c0 + 2) + " dead the best code is another: " +
                                                          std::to_string(cd));
        check(std::isinf(bus.worst_margin(6, 0, c0, 0)) && bus.worst_margin(6, 0, c0, 0) < 0 &&
                  std::isinf(bus.worst_margin(6, 1, c0, 0)),
              "a dead code has no margin on either slicer");
        check(std::isfinite(bus.worst_margin(6, 0, cd, 0)), "a live code has a margin");
        expect_error([&] { bus.sample_time(6, 0, 0, c0); }, "dead", "a dead code has no sampling time");
        for (int b = 0; b < kBits; ++b) bus.set_codes(b, bus.best_trim(b, 0), bus.best_trim(b, 1), bus.best_dly(b));
        std::uint32_t s = 0x2D;
        auto feed = [&](int n) {
            std::vector<int> got;
            for (int i = 0; i < n; ++i) {
                for (int b = 0; b < kBits; ++b) {
                    s = s * 1103515245u + 12345u;
                    bus.put_tx(b, static_cast<int>((s >> 16) & 255));
                }
                bus.step_byte();
                got.push_back(bus.rx(6));
            }
            return got;
        };
        feed(20);
        const std::vector<int> live = feed(20);
        bool varies = false;
        for (int x : live) varies = varies || x != live[0];
        check(varies, "at a live code bit 6 receives changing bytes");
        bus.set_codes(6, bus.best_trim(6, 0), bus.best_trim(6, 1), c0);
        const int q = bus.slicer_q(6);
        const std::vector<int> held = feed(20);
        const int want = (q & 1 ? 0x55 : 0) | (q & 2 ? 0xAA : 0);
        bool all_held = true;
        for (int x : held) all_held = all_held && x == want;
        check(all_held && bus.slicer_q(6) == q, "at a dead code bit 6's slicers hold their last decisions (byte " +
                                                    std::to_string(want) + ")");
        bool others = false;
        const int r5 = bus.rx(5);
        for (int i = 0; i < 5 && !others; ++i) {
            feed(1);
            others = bus.rx(5) != r5;
        }
        check(others, "the other bits keep receiving");
    }
    // skews: data 100 ps late moves the eye centre about 5 codes (19.5 ps each) later; the clock 100 ps
    // late moves it 5 codes earlier
    {
        auto centre = [&](const std::string& text) {
            Bus bus(p, CaseFile::read(write_tmp("c_skew.txt", text)), ch, 1);
            int best = 0;
            double bm = -1e9;
            for (int code = 0; code < kDlyCodes; ++code) {
                const double m = std::min(bus.worst_margin(6, 0, code, 0), bus.worst_margin(6, 1, code, 0));
                if (m > bm) bm = m, best = code;
            }
            return best;
        };
        const int c0 = centre("# none\n"), cd = centre("bit6.skew_s = 1e-10\n"), cc = centre("clock_skew_s = 1e-10\n");
        check(std::abs(cd - c0 - 5) <= 1, "a late bit moves its eye centre later: " + std::to_string(c0) + " -> " +
                                              std::to_string(cd));
        check(std::abs(cc - c0 + 5) <= 1, "a late clock moves it earlier: " + std::to_string(c0) + " -> " +
                                              std::to_string(cc));
    }
    // the receive path made longer: with the same seed (the same decisions), bit 5's stream delayed by 11 UI
    // and bit 6's by 3 come out as the undelayed run's 11 and 3 bits later, zeros before; slicer_q is not
    // delayed, and bit 4 (no delay) is unchanged (an 11-UI delay read as a byte and 3 bits, or a bit the
    // wrong way, would show)
    {
        auto stream = [&](const CaseFile& c, int bit, std::vector<int>* q) {
            Bus bus(p, c, ch, 9);
            for (int b = 0; b < kBits; ++b) bus.set_codes(b, bus.best_trim(b, 0), bus.best_trim(b, 1), 12);
            std::vector<int> v;
            std::uint32_t s = 0x3A;
            for (int n = 0; n < 60; ++n) {
                for (int b = 0; b < kBits; ++b) {
                    s = s * 1103515245u + 12345u;
                    bus.put_tx(b, static_cast<int>((s >> 16) & 255));
                }
                bus.step_byte();
                for (int j = 0; j < 8; ++j) v.push_back((bus.rx(bit) >> j) & 1);
                if (q) q->push_back(bus.slicer_q(bit));
            }
            return v;
        };
        const CaseFile c0 = CaseFile::none();
        const CaseFile cd = CaseFile::read(write_tmp("c_rx_bus.txt", "bit5.rx_delay_ui = 11\nbit6.rx_delay_ui = 3\n"));
        std::vector<int> q0, qd;
        const std::vector<int> a5 = stream(c0, 5, &q0), d5 = stream(cd, 5, &qd);
        const std::vector<int> a6 = stream(c0, 6, nullptr), d6 = stream(cd, 6, nullptr);
        const std::vector<int> a4 = stream(c0, 4, nullptr), d4 = stream(cd, 4, nullptr);
        bool ok5 = true, ok6 = true, ones = false;
        for (size_t i = 0; i < a5.size(); ++i) {
            ok5 = ok5 && d5[i] == (i >= 11 ? a5[i - 11] : 0);
            ok6 = ok6 && d6[i] == (i >= 3 ? a6[i - 3] : 0);
            ones = ones || a5[i];
        }
        check(ones && ok5, "bit 5's stream comes 11 UI later, zeros before it");
        check(ok6, "bit 6's stream comes 3 UI later");
        check(a4 == d4, "bit 4, not delayed, is unchanged");
        check(q0 == qd, "the slicers' read-back is not delayed");
    }
    // errors counted: a slicer offset beyond the eye makes errors on that slicer only
    {
        CaseFile c = CaseFile::read(write_tmp("c_off.txt", "bit2.slicer_offset_o_v = 0.6\nbit9.dly_stuck = 0\n"));
        Bus bus(p, c, ch, 1);
        for (int b = 0; b < kBits; ++b) bus.set_codes(b, 0, 0, bus.best_dly(b) < 0 ? 0 : bus.best_dly(b));
        check(bus.dly_code(9) == 0, "a stuck delay code stays");
        bus.count_errors(true);
        std::uint32_t s = 0x55;
        for (int n = 0; n < 300; ++n) {
            for (int b = 0; b < kBits; ++b) {
                s = s * 1103515245u + 12345u;
                bus.put_tx(b, static_cast<int>((s >> 16) & 255));
            }
            bus.step_byte();
        }
        check(bus.errors(2) > 500 && bus.errors(2) < 1300, "bit 2's odd slicer (offset 0.6 V) errs on its ones: " +
                                                               std::to_string(bus.errors(2)));
        check(bus.errors(3) == 0 && bus.compared(3) > 2000, "bit 3 has no error");
    }
}

bool i_le_half(int ones, int n) { return 2 * ones <= n; }

void test_dpi() {
    g_test = "DPI";
    check(jm_open("tests/cases/no_such_params.txt", "", 1) != 0, "jm_open of a missing file fails");
    check(std::string(jm_error()).find("no_such_params") != std::string::npos, "jm_error names the file");
    check(jm_get_rx(0) == -1, "a call with no model open returns -1");
    check(jm_open(kParams.c_str(), "", 7) == 0, std::string("jm_open of the hand-written case: ") + jm_error());
    check(std::string(jm_error()).empty(), "no error after a good jm_open");
    const int d = jm_best_dly(0), te = jm_best_trim(0, 0), to = jm_best_trim(0, 1);
    check(d >= 0 && d < 32 && te >= 0 && te < 32 && to >= 0 && to < 32, "best codes in range");
    for (int b = 0; b < 16; ++b) jm_set_codes(b, jm_best_trim(b, 0), jm_best_trim(b, 1), jm_best_dly(b));
    std::vector<int> sent, got;
    for (int n = 0; n < 100; ++n) {
        const int byte = (n * 73 + 11) & 255;
        for (int b = 0; b < 16; ++b) jm_put_tx(b, byte);
        jm_step_byte();
        sent.push_back(byte);
        got.push_back(jm_get_rx(0));
    }
    // the received bytes are the sent ones delayed by a whole number of bits
    std::vector<int> sb, gb;
    for (int x : sent) for (int j = 0; j < 8; ++j) sb.push_back((x >> j) & 1);
    for (int x : got) for (int j = 0; j < 8; ++j) gb.push_back((x >> j) & 1);
    int best = 1 << 30;
    for (int sh = 0; sh < 64; ++sh) {
        int e = 0;
        for (size_t i = 100; i + sh < gb.size(); ++i) e += gb[i + sh] != sb[i];
        best = std::min(best, e);
    }
    check(best == 0, "DPI loop-back of bit 0 without error: " + std::to_string(best));
    check(jm_get_slicer_q(0) >= 0 && jm_get_slicer_q(0) <= 3, "slicer_q holds two bits");
    jm_put_tx(16, 0);
    check(std::string(jm_error()).find("0..15") != std::string::npos, "a bit out of range leaves its error");
    check(jm_get_rx(16) == -1, "and an int call returns -1");
    jm_close();
    check(jm_get_rx(0) == -1, "after jm_close nothing is open");
}

}  // namespace

// PackageSupply on channel/pkg_pdn.spice and on a hand-written RC deck, SupplyCurrent, SupplyBus
void test_supply() {
    g_test = "supply";
    const PackageSupply ps = PackageSupply::load(PackageSupply::default_path());
    const PackageSupply::Matrix z0 = ps.impedance(0);
    // DC: the resistive paths of channel/pkg_pdn.spice
    near(z0[PackageSupply::VDD_TX][PackageSupply::VDD_TX].real(), 0.015 + 0.020, 1e-6, "Z(0) VDD_TX: bumps and ball");
    near(z0[PackageSupply::VSS_TX][PackageSupply::VSS_TX].real(), 0.0075, 1e-6, "Z(0) VSS_TX: four ground bumps");
    near(z0[PackageSupply::VDD_RX][PackageSupply::VDD_TX].real(), 0.020, 1e-6, "Z(0) VDD_RX from VDD_TX: the shared ball");
    near(z0[PackageSupply::GRET][PackageSupply::GRET].real(), 0.030, 1e-6, "Z(0) GRET: its own bump");
    near(std::abs(z0[PackageSupply::GRET][PackageSupply::VDD_TX]), 0.0, 1e-9, "GRET carries none of the supply's current");
    // a DC current drawn from VDD_TX gives I R_dc; twice the current, twice the drop (and the sign)
    for (double amps : {1e-3, 2e-3}) {
        PackageSupply::Waves inj;
        inj[PackageSupply::VDD_TX].assign(60000, -amps);   // drawn by the die: out of the port
        inj[PackageSupply::VSS_TX].assign(60000, +amps);   // and back into its ground
        const PackageSupply::Waves v = ps.respond(inj, 5e-12, 1.0);
        near(v[PackageSupply::VDD_TX].back(), -amps * 0.035, amps * 1e-4, "DC drop at VDD_TX = I R_dc");
        near(v[PackageSupply::VSS_TX].back(), +amps * 0.0075, amps * 1e-4, "DC rise at VSS_TX = I R_dc");
        check(v[PackageSupply::VDD_TX].back() - v[PackageSupply::VSS_TX].back() < 0, "more current, lower VDD_TX - VSS_TX");
        const PackageSupply::Waves h = ps.respond(inj, 5e-12, 0.25);
        near(h[PackageSupply::VDD_TX].back(), -amps * 0.035 * 0.25, amps * 1e-4, "the share scales the rails");
    }
    // a step into a parallel RC (R 10 ohm, C 1 nF from VDD_TX to the plane): v = I R (1 - exp(-t/RC))
    const std::string rc = write_tmp("rc_pdn.spice",
        ".subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET\nR1 VDD_TX 0 10\nC1 VDD_TX 0 1n\n"
        "R2 VSS_TX 0 1\nR3 VDD_RX 0 1\nR4 VSS_RX 0 1\nR5 GRET 0 1\nRIN VIN 0 1\n.ends pkg_pdn\n");
    const PackageSupply prc = PackageSupply::load(rc);
    PackageSupply::Waves inj;
    const double dt = 5e-12;
    inj[PackageSupply::VDD_TX].assign(20001, 1e-3);
    const PackageSupply::Waves v = prc.respond(inj, dt, 1.0);
    for (double t : {2e-9, 10e-9, 30e-9}) {
        const size_t k = static_cast<size_t>(std::lround(t / dt));
        near(v[PackageSupply::VDD_TX][k], 10e-3 * (1 - std::exp(-t / 10e-9)), 5e-6, "RC step against its closed form (the first step lags dt/2)");
    }
    const cplx zrc = prc.impedance(15.9154943e6)[PackageSupply::VDD_TX][PackageSupply::VDD_TX];   // w RC = 1
    near(std::abs(zrc), 10 / std::sqrt(2.0), 1e-4, "RC |Z| at w RC = 1");
    near(std::arg(zrc), -M_PI / 4, 1e-5, "RC phase at w RC = 1");
    expect_error([&] { PackageSupply::load(write_tmp("bad_pdn.spice", ".subckt pkg_pdn VIN VDD_TX\nR1 VDD_TX 0 1\n.ends\n")); },
                 "ports", "a deck with the wrong ports");
    expect_error([&] { PackageSupply::load(kTmp + "/no_such_pdn.spice"); }, "", "a missing deck");
    // SupplyCurrent: the template of the previous half period's bit, its phase from kTck0
    const std::string good = "supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 4\n"
                             "supply_w_one_a = 1 2 3 4\nsupply_w_zero_a = 5 6 7 8\nsupply_mean_a_check = 4.5\n"
                             "supply_fe_i0_a = 1e-3\nsupply_fe_g_a_per_v = -3e-3\n";
    const SupplyCurrent w = SupplyCurrent::read(write_tmp("supply_good.txt", good));
    near(w.mean_a(), 4.5, 1e-12, "SupplyCurrent mean of both templates");
    near(w.fe_g_a_per_v, -3e-3, 1e-15, "the front end's slope read");
    near(w.at(kTck0 + 0.25e-9, +1), 2, 1e-12, "w_one at phase 1/4");
    near(w.at(kTck0 + 0.25e-9, -1), 6, 1e-12, "w_zero at phase 1/4");
    near(w.at(kTck0 + 0.25e-9, 0), 4, 1e-12, "idle: the mean of the two");
    near(w.at(kTck0 + 3.125e-9, +1), 1.5, 1e-12, "periodic, interpolated");
    near(w.at(kTck0 + 0.5e-9, +1, 0.25e-9), 2, 1e-12, "a lane's lag");
    expect_error([&] { SupplyCurrent::read(write_tmp("supply_short.txt", "supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 5\nsupply_w_one_a = 1 2 3 4\nsupply_w_zero_a = 5 6 7 8\nsupply_fe_i0_a = 0\nsupply_fe_g_a_per_v = 0\n")); },
                 "supply_n", "a template of the wrong length");
    expect_error([&] { SupplyCurrent::read(write_tmp("supply_nan.txt", "supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 4\nsupply_w_one_a = 1 2 x 4\nsupply_w_zero_a = 5 6 7 8\nsupply_fe_i0_a = 0\nsupply_fe_g_a_per_v = 0\n")); },
                 "'x' is not a number", "a garbled value");
    expect_error([&] { SupplyCurrent::read(write_tmp("supply_miss.txt", "supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 4\nsupply_w_one_a = 1 2 3 4\nsupply_fe_i0_a = 0\nsupply_fe_g_a_per_v = 0\n")); },
                 "supply_w_zero_a", "a missing template");
    // SupplyLane: zeros before the first bit, the last bit held after
    SupplyLane lane;
    lane.bits = {1, 0, 1};
    lane.h_first = 2;
    check(lane.bit_before(2) == -1 && lane.bit_before(3) == +1 && lane.bit_before(4) == -1 && lane.bit_before(9) == +1,
          "SupplyLane: the bit of the previous half period");
    // the bus on the shared supply (hand-written case): the 17 lanes' mean current is 17 templates' mean;
    // with no supply the bounce is zero; the pump's bounce is below the SST's
    const Params p = Params::read(kParams);
    const Channel ch = Channel::load(Channel::default_path());
    Bus bus(p, CaseFile::none(), ch, 1);
    std::array<SupplyBus::Codes, kBits> codes;
    for (int b = 0; b < kBits; ++b) codes[b] = {bus.best_trim(b, 0), bus.best_trim(b, 1), std::max(0, bus.best_dly(b))};
    const SupplyCurrent wf = SupplyCurrent::read(write_tmp("supply_flat.txt",
        "supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 4\nsupply_w_one_a = 3e-3 3e-3 3e-3 3e-3\nsupply_w_zero_a = 3e-3 3e-3 3e-3 3e-3\n"
        "supply_fe_i0_a = 0\nsupply_fe_g_a_per_v = 0\n"));
    const SupplyBus sb(bus, codes, ps, wf);
    const SupplyBusResult ideal = sb.run(256, SupplyBus::kPump, false), pump = sb.run(256, SupplyBus::kPump, true),
                          sst = sb.run(256, SupplyBus::kSst, true);
    near(pump.supply_mean_ma, 17 * 3.0, 1e-6, "17 lanes of a flat 3 mA");
    near(ideal.bounce_tx_mv, 0.0, 1e-12, "no supply, no bounce");
    check(ideal.margin_ui > 0.2 && ideal.voltage_mv > 0, "the ideal bus's margins are open");
    check(sst.bounce_tx_mv > pump.bounce_tx_mv, "an SST's data-following current bounces more than a flat one");
    // flat: the pump's bounce is only its lines' return currents' (the start's ring has settled by kSettle)
    check(pump.bounce_tx_mv < 0.25 * sst.bounce_tx_mv, "a flat current moves the supply far less than the SST's");
}

int main() {
    const std::vector<std::function<void()>> tests = {test_params, test_case_file, test_driver, test_channel,
                                                       test_frontend, test_slicer, test_delaycell_clockpath,
                                                       test_bathtub, test_bus, test_dpi, test_supply};
    for (const auto& t : tests) {
        try {
            t();
        } catch (const std::exception& e) {
            ++g_fail;
            std::printf("FAIL [%s] threw: %s\n", g_test.c_str(), e.what());
        }
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail ? 1 : 0;
}
