// supply_bus.hpp: SupplyBus, the 16-bit bus and its forwarded clock on the shared package supply: what the
// transmitters' supply current does to the rails (PackageSupply) and the rails to the sampling margin.
//
// Equations. The 16 data lanes carry PRBS31 (the bus command's generators, `jiroa_model bus`) from
// kTFirstBit, the clock lane 1010... a quarter period late; every transmitter runs from t = 0 (the
// network at rest before). On a grid of dt = 5 ps:
//   pump (the GRS charge pump, the design): rail_currents below (the transmitters' supply and line
//     currents, the receivers' front ends);
//   sst (the comparison: a full-swing source-series-terminated driver of the same swing into the same
//     termination): each lane draws I_one (1 + a_k)/2 r(t - t_k) from VDD_TX, I_one = 2 drv_vs_v
//     dc_through / fe_rin_ohm (the far end's swing over the termination), r the driver's drive
//     (Driver::pulse); that current is the line's, and comes back into VSS_RX; the front ends as the pump's.
// The rails: v = PackageSupply::respond of those currents with share 4/17 (the whole slice's bumps,
// decap and balls for its 17 lanes; pkg_pdn.spice models 4/17 of them for 4 lanes).
// What the circuits see:
//   the transmitter: a drive's level follows the supply that its storage capacitor (or the SST's rail)
//     had at the drive's launch t_k, and the drive is referred to the transmitter's ground:
//       L'_k = L_k (1 + (v_VDD_TX - v_VSS_TX)(t_k) / vdd_v) + |a_k| v_VSS_TX(t_k);
//   the receiver: the front end compares its pad with GRET; its termination returns to VSS_RX, whose
//     bounce reaches the pad through the termination against the line's source (the line is short at
//     the bounce's frequencies): the front end's input moves by
//       u(t) = Zs / (Zs + fe_rin_ohm) v_VSS_RX(t) - v_GRET(t),
//     taken into the slicer's view as fe_gain u(t_s - fe_delay_s - 1 / (2 pi fe_pole_hz)).
// Each slicer's decision at its instant t_s (Bus::sample_time at the bit's code, no noise, no jitter) is
//   y = fe_offset_v + sum_l sum_k L'_lk q_a,l(t_s - t_lk) + fe_gain u(...)  against its trip point.
// The sampling margin of a slicer: how far its instants can move early and late (together) before any
// decision over the run loses the sign of the bit it samples (1 ps resolution, up to one UI), the
// smaller side; the bus's figure is the smallest over the 16 bits and both slicers. The voltage margin:
// the smallest |y - trip| of a right decision at the instants, at the slicer input.
// Left out: the receiver die's own supply current (its clock tree and slicers), crosstalk in the line
// currents, the predrivers of the SST, the bounce's effect on the slicers' and clock path's timing.
#pragma once
#include <array>
#include <string>
#include <vector>

#include "bus.hpp"
#include "supply.hpp"

namespace jiroa {

// One lane on the shared supply: its symbols a_k (+1 one, -1 zero) from the clock edge t_first (bit k
// leaves in the half period from t_first + k UI), its clock's lag (the clock lane's quarter period: the
// phase of its supply current), its data skew, and whether its line is the clock line (TCK -> RCK).
struct RailLane {
    std::vector<signed char> a;
    double t_first = kTFirstBit, lag_s = 0, skew_s = 0;
    bool clock = false;
};

struct SupplyBusResult {
    double margin_ui = 0;          // sampling margin, worst bit and slicer (UI)
    int worst_bit = -1, worst_slicer = -1;
    double voltage_mv = 0;         // voltage margin at the instants, worst bit and slicer (mV, slicer input)
    double bounce_tx_mv = 0;       // peak-to-peak of v(VDD_TX) - v(VSS_TX) over the judged window
    double bounce_vss_tx_mv = 0;   // peak-to-peak of v(VSS_TX)
    double bounce_rx_mv = 0;       // peak-to-peak of the front end's input shift u
    double supply_mean_ma = 0;     // the 17 lanes' mean supply current
    long decisions = 0;            // decisions judged over the 16 bits
};

enum class TxKind { kPump, kSst };

// The die ports' currents of those lanes on n points of dt from t = 0 (into each port from the die):
//   pump: SupplyCurrent from VDD_TX into VSS_TX; each line's current out of VSS_TX at the transmitter,
//     L_k r(t - t_k) / (Zs + 50 ohm) (the drive into the line's impedance), and back into VSS_RX at the
//     receiver, (pad_l - fe_lift_v) / fe_rin_ohm (its own pad response); each receiver front end's
//     fe_i0 + fe_g pad_l from VDD_RX into VSS_RX;
//   sst: I_one (1 + a_k)/2 r(t - t_k) from VDD_TX, back into VSS_RX (the line's current is the supply's);
//     the front ends as the pump's.
// `mean_tx_ma` (if given) gets the mean current drawn from VDD_TX from t_mean on.
PackageSupply::Waves rail_currents(const Params& p, const LinkResponses& r, const SupplyCurrent& w,
                                   const std::vector<RailLane>& lanes, TxKind kind, double dt, size_t n,
                                   double t_mean = 0, double* mean_tx_ma = nullptr);

class SupplyBus {
public:
    enum Kind { kPump, kSst };
    struct Codes { int trim_e, trim_o, dly; };
    // `bus` carries the per-bit offsets and skews of its case; `codes` each bit's pin codes (as set_codes)
    SupplyBus(const Bus& bus, const std::array<Codes, kBits>& codes, const PackageSupply& pdn, const SupplyCurrent& w);
    // The noiseless run of `bits` bits a lane: with_supply false is the ideal supply (the rails fixed)
    SupplyBusResult run(long bits, Kind kind, bool with_supply) const;

    static constexpr double kDt = 5e-12;
    static constexpr double kShare = 4.0 / 17.0;
    static constexpr double kSettle = 60e-9;   // decisions before this time are not judged

private:
    const Bus& bus_;
    std::array<Codes, kBits> codes_;
    const PackageSupply& pdn_;
    const SupplyCurrent& w_;
};

}  // namespace jiroa
