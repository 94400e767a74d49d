// supply.hpp: PackageSupply, the shared package supply and ground of the transmitter and receiver dies
// (channel/pkg_pdn.spice), and SupplyCurrent, a transmitter's supply current as the driver bench fits it.
//
// PackageSupply. Equation: the subcircuit pkg_pdn (board source VIN, ball path and package power plane
// shared by both dies, each die's power bumps, ground bumps and on-die decap, the receiver's own return
// bump GRET; node 0 the package ground plane) is flattened into its R, L and C elements (netlist.hpp).
// The board source is ideal, so VIN is node 0 for every frequency above DC. At each frequency f the
// nodal admittance matrix is  Y(f) = G + j 2 pi f C + Gamma / (j 2 pi f)  (Gamma = 1/L of each inductor;
// the deck has no couplings), and the port impedance matrix, restricted to the five die ports
// p, q in {VDD_TX, VSS_TX, VDD_RX, VSS_RX, GRET}, is
//     Z_pq(f) = V_p / I_q,   I_q a current injected into port q from the die, every other port open,
// V_p against the package plane (node 0). The rails then move by  v_p(t) = s sum_q (z_pq * i_q)(t),
// with s the share (1 for the deck as it stands: the bench's 4 of the slice's 17 lanes; 4/17 for the
// whole slice's 17 lanes, whose bumps, decap and balls are 17/4 of the deck's: channel/pkg_pdn.spice,
// "Share of the 16-bit slice"), and z_pq the impulse response of Z_pq.
// In time (respond), the same elements are integrated by the second-order backward difference (Gear 2)
// on a fixed step dt from rest (every node at 0 V, no current): a capacitor is 3C/(2dt) beside its
// history current, an inductor 2dt/(3L) beside its own, the constant conductance matrix inverted once;
// at dt = 5 ps the 240 MHz resonance's period is 830 steps and the decap's 80 ps time constant 16.
// Fitted by: nothing; the elements are those of channel/pkg_pdn.spice (ideal R, L, C: no corner).
// tests/test_supply.py holds Z against ngspice's AC analysis of the same deck on a fixed frequency grid.
//
// SupplyCurrent. Equation: a transmitter (grs_tx_drv: two predrivers and two pumps) in mission draws
// from VDD_TX into VSS_TX, in the half period h of the bench clock (from kTck0 + h UI + t_lag),
//     i(t) = w_one(t mod T_CK - t_lag)   if the bit of half period h - 1 was a one,
//            w_zero(t mod T_CK - t_lag)  if it was a zero,  (w_one + w_zero)/2 while idle,
// with w_one and w_zero one clock period of the driver's supply current in a settled run of ones and of
// zeros (both pumps' pre-charges and the predrivers; benches/blocks/drv_levels.cir's level windows,
// benches/characterise.py supply_fit), and t_lag the lane's launch lag (0 for the data lanes, a quarter
// period for the clock lane). Why the previous half period: a pump drives in one half period and
// refills its storage capacitor in the next, drawing f Cs (VDD - V_cs) with V_cs what the drive left in
// it, which follows |V_line| at the end of the drive; a one's near-end level is a little larger than a
// zero's, so a one draws a little less (about 6 % at tt; the fit prints it). The idle load keeps the
// idle current at the mission's (cells/grs_pump.md); the model takes the mean of the two.
// The line current that a pump pushes into its line comes out of VSS_TX and comes back through the
// receiver's termination into VSS_RX (SupplyBus).
// The receiver's front end (grs_rx_fe) draws from VDD_RX into VSS_RX  i_fe = fe_i0 + fe_g v_pad(t): its
// line-side common-gate device's current falls as its source, the pad, rises (fe_g < 0), so the
// receivers' supply current follows the data (benches/blocks/fe_step.cir's copy L at about +-100 mV at
// the pad, its front end on its own ammeter: characterise.py supply_fe_fit).
// The SST comparison (a full-swing terminated driver of the same swing into the same termination) draws
//     i(t) = sum_k (1 + a_k)/2 * I_one * r(t - t_k)  (r the driver's drive shape, Driver::pulse)
// from VDD_TX, returned through the receiver's VSS_RX: its current follows the data.
#pragma once
#include <array>
#include <string>
#include <vector>

#include "fft.hpp"
#include "netlist.hpp"

namespace jiroa {

class PackageSupply {
public:
    enum Port { VDD_TX, VSS_TX, VDD_RX, VSS_RX, GRET, kPorts };
    static const char* port_name(int p);
    using Matrix = std::array<std::array<cplx, kPorts>, kPorts>;
    using Waves = std::array<std::vector<double>, kPorts>;

    // Reads and flattens subcircuit pkg_pdn of `path`; the default is the build's channel/pkg_pdn.spice
    // (JIROA_PDN at run time overrides it).
    static PackageSupply load(const std::string& path);
    static std::string default_path();

    // Z_pq at f (Hz); f below 1 kHz is taken at 1 kHz (the inductors' impedance there is below 4 uohm:
    // Z(0) is the resistive path to the plane).
    Matrix impedance(double f_hz) const;
    // The rails' voltages against the plane, each sampled at dt from t = 0, from the currents `inject`
    // (each into its port from the die, sampled at dt from t = 0; an empty vector is no current), times
    // `share`. The network is at rest before t = 0; a current is zero after its last sample; every
    // output has the length of the longest input.
    Waves respond(const Waves& inject, double dt, double share = 1.0) const;

    int unknowns() const { return n_; }
    const std::string& path() const { return path_; }

private:
    struct Stamp {
        int r, c;
        double g, cap, gam;
    };
    struct Elem {
        char kind;
        int a, b;   // node indices, -1 the plane
        double value;
    };
    std::vector<Elem> elems_;
    std::string path_;
    int n_ = 0;
    std::array<int, kPorts> port_{};
    std::vector<Stamp> stamps_;
};

// The transmitter's supply current of the fit: one clock period of samples in a run of ones and of zeros.
struct SupplyCurrent {
    std::vector<double> one_a, zero_a;   // w_one, w_zero over one clock period, A, at period_s / size from
    double period_s = 1e-9;              // the bench clock's rising edge (kTck0: the bench's time base)
    double ui_s = 0.5e-9;
    double fe_i0_a = 0, fe_g_a_per_v = 0;   // the receiver front end's supply current, fe_i0 + fe_g v_pad
    double mean_a() const;               // the mean of w_one and w_zero over the period
    // i(t) at absolute time t, for the lane launched lag_s late, the bit of the previous half period
    // a_prev (+1, -1, 0 idle); linear interpolation
    double at(double t, int a_prev, double lag_s = 0.0) const;
    // reads the fit's file (benches/characterise.py supply_fit: supply_period_s, supply_ui_s, supply_n,
    // supply_w_one_a, supply_w_zero_a; supply_fe_fit: supply_fe_i0_a, supply_fe_g_a_per_v; other
    // supply_* keys are its checks); fails on a missing,
    // repeated, garbled or non-finite entry
    static SupplyCurrent read(const std::string& path);
};

// One transmitter on the shared supply: its bits (1/0) from half period h_first of the bench clock (bit k
// leaves in the half period from kTck0 + lag_s + (h_first + k) UI), lag_s its clock's lag (the clock
// lane's quarter period). Before its first bit it sends zeros, after its last it holds the last bit (the
// bench's sources do). A clock lane is bits 1 0 1 0 ... from h_first = 0.
struct SupplyLane {
    std::vector<int> bits;
    long h_first = 0;
    double lag_s = 0;
    int bit_before(long h) const;   // the bit of half period h - 1, +1 / -1
};

// The lanes' total supply current (A, drawn from VDD_TX into VSS_TX) on n points of dt from t = 0,
// SupplyCurrent::at of each lane from its clock's first rising edge (kTck0 + lag_s) on, zero before.
std::vector<double> supply_current(const SupplyCurrent& w, const std::vector<SupplyLane>& lanes, double dt, size_t n);

}  // namespace jiroa
