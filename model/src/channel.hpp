// channel.hpp: Channel, the package line's responses, derived from the very elements of
// channel/pkg_channel.spice (written by channel/gen_channel.py).
//
// Equation. The subcircuit pkg_channel (victim V between aggressors A1 and A2, the uncoupled clock
// line CK, 200 fF pads) is flattened into its R, L, C and K elements. At each frequency f > 0 its
// nodal admittance matrix is
//     Y(f) = G + j 2 pi f C + Gamma / (j 2 pi f),
// with G the conductances, C the capacitances, and Gamma the inverse of each group of coupled
// inductors' inductance matrix (L_ii, M_ij = k_ij sqrt(L_ii L_jj)) stamped across their branches.
// The terminations are added: at every transmitter pad T* the driver's source impedance
// Zs = 1/(drv_f_hz drv_cs_f) + drv_rsw_ohm to ground (Driver), at every receiver pad R* the front
// end's input 1/fe_rin_ohm + j 2 pi f fe_cin_f (RxFrontEnd). A source of EMF E at one T pad is the
// Norton current E/Zs into it. Y V = I is solved by a banded LU with partial pivoting (nodes in
// reverse Cuthill-McKee order). H[s][p] = V(port p) / E(source s). DC is taken at 1 kHz, where the
// inductors' impedance is below 2 milliohm and the capacitors' above 100 Mohm: H(0) is then the
// resistive divider Rin / (Zs + R_series + Rin) of the ladder's series (DC) resistance.
// Time responses come from Spectra::pulse (an inverse FFT of H times the source's spectrum).
//
// Fitted by: nothing; the elements are channel/gen_channel.py's (the channel has no corner), the
// terminations come from the driver bench (Zs) and the return-loss / input bench (Rin, Cin).
// tests/test_model_channel.py holds it against ngspice's transient through the same ladder.
#pragma once
#include <array>
#include <complex>
#include <string>
#include <vector>

#include "fft.hpp"
#include "netlist.hpp"

namespace jiroa {

class Channel {
public:
    enum Port { TA1, TV, TA2, TCK, RA1, RV, RA2, RCK, kPorts };
    enum Source { SA1, SV, SA2, SCK, kSources };
    static const char* port_name(int p);

    struct Terminations {
        double zs_ohm;   // source impedance at every T pad
        double rin_ohm;  // receiver input resistance at every R pad
        double cin_f;    // receiver input capacitance at every R pad (besides the channel's pad)
    };
    using Transfer = std::array<std::array<cplx, kPorts>, kSources>;

    // Reads and flattens subcircuit pkg_channel of `path`; the default path is that of the build
    // (JIROA_CHANNEL at run time overrides it, see default_path()).
    static Channel load(const std::string& path);
    static std::string default_path();

    Transfer transfer(double f_hz, const Terminations& t) const;

    // H on the grid f_k = k / (n dt), k = 0..n/2, computed up to f_max_hz and zero above.
    struct Spectra {
        int n = 0;
        double dt = 0;
        std::vector<Transfer> h;                 // n/2+1 entries
        double df() const { return 1.0 / (n * dt); }
    };
    Spectra sweep(const Terminations& t, int n, double dt, double f_max_hz) const;

    int unknowns() const { return n_; }
    int bandwidth() const { return bw_; }
    const std::string& path() const { return path_; }

private:
    struct Stamp {
        int r, c;
        double g, cap, gam;   // Y_rc += g + j w cap + gam / (j w)
    };
    std::string path_;
    int n_ = 0, bw_ = 0;
    std::array<int, kPorts> port_{};     // unknown index of each port node
    std::vector<Stamp> stamps_;
};

// Solve A x = b for complex banded A (n x n, row-major, lower and upper bandwidth bw) in place, with
// partial pivoting; b holds `nrhs` right-hand sides of length n one after the other.
void banded_solve(std::vector<cplx>& a, int n, int bw, std::vector<cplx>& b, int nrhs);

}  // namespace jiroa
