// jiroa_dpi.cpp: the DPI layer (see jiroa_dpi.h): one Bus, opened by jm_open, behind C linkage.
#include "jiroa_dpi.h"

#include <cstdio>
#include <cmath>
#include <exception>
#include <limits>
#include <memory>
#include <string>

#include "bus.hpp"

namespace {

std::unique_ptr<jiroa::Bus> g_bus;
std::string g_error;

void fail(const std::string& what) {
    if (g_error.empty()) std::fprintf(stderr, "jiroa_dpi: %s\n", what.c_str());
    if (g_error.empty()) g_error = what;
}

template <class F>
int guarded(const char* name, F f) {
    if (!g_bus) {
        fail(std::string(name) + ": no model is open (jm_open first)");
        return -1;
    }
    try {
        return f();
    } catch (const std::exception& e) {
        fail(std::string(name) + ": " + e.what());
        return -1;
    }
}

template <class F>
double guarded_real(const char* name, F f) {
    if (!g_bus) {
        fail(std::string(name) + ": no model is open (jm_open first)");
        return std::numeric_limits<double>::quiet_NaN();
    }
    try {
        return f();
    } catch (const std::exception& e) {
        fail(std::string(name) + ": " + e.what());
        return std::numeric_limits<double>::quiet_NaN();
    }
}

}  // namespace

extern "C" {

int jm_open(const char* params_file, const char* case_file, int seed) {
    g_bus.reset();
    g_error.clear();
    try {
        if (!params_file || !*params_file) throw jiroa::ModelError("jm_open: no parameter file named");
        const jiroa::Params p = jiroa::Params::read(params_file);
        const jiroa::CaseFile c =
            (case_file && *case_file) ? jiroa::CaseFile::read(case_file) : jiroa::CaseFile::none();
        const jiroa::Channel ch = jiroa::Channel::load(jiroa::Channel::default_path());
        g_bus = std::make_unique<jiroa::Bus>(p, c, ch, static_cast<std::uint64_t>(static_cast<unsigned>(seed)));
        return 0;
    } catch (const std::exception& e) {
        g_error = std::string("jm_open: ") + e.what();
        return 1;
    }
}

const char* jm_error(void) { return g_error.c_str(); }

void jm_close(void) { g_bus.reset(); }

void jm_set_codes(int bit, int trim_e, int trim_o, int dly) {
    guarded("jm_set_codes", [&] { g_bus->set_codes(bit, trim_e, trim_o, dly); return 0; });
}

void jm_set_idle(int idle) {
    guarded("jm_set_idle", [&] { g_bus->set_idle(idle != 0); return 0; });
}

void jm_put_tx(int bit, int tx_byte) {
    guarded("jm_put_tx", [&] { g_bus->put_tx(bit, tx_byte); return 0; });
}

void jm_step_byte(void) {
    guarded("jm_step_byte", [&] { g_bus->step_byte(); return 0; });
}

int jm_get_rx(int bit) { return guarded("jm_get_rx", [&] { return g_bus->rx(bit); }); }

int jm_get_slicer_q(int bit) { return guarded("jm_get_slicer_q", [&] { return g_bus->slicer_q(bit); }); }

int jm_best_dly(int bit) { return guarded("jm_best_dly", [&] { return g_bus->best_dly(bit); }); }

int jm_best_trim(int bit, int slicer) {
    return guarded("jm_best_trim", [&] { return g_bus->best_trim(bit, slicer); });
}

double jm_trim_residual_v(int bit, int slicer, int code) {
    return guarded_real("jm_trim_residual_v", [&] { return g_bus->trim_residual_v(bit, slicer, code); });
}

double jm_trim_resolution_v(int n_dec, double z) {
    return guarded_real("jm_trim_resolution_v", [&] { return g_bus->trim_resolution_v(n_dec, z); });
}

}  // extern "C"
