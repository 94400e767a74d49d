// blocks.hpp: the model of the lane's blocks, one class a block: Driver, RxFrontEnd, Slicer,
// DelayCell, ClockPath. (Channel is in channel.hpp, Bus in bus.hpp.) Each comment gives the block's
// equation and the bench that fits its parameters (the keys of docs/interfaces.md).
#pragma once
#include <array>
#include <complex>
#include <random>
#include <vector>

#include "fft.hpp"
#include "params.hpp"

namespace jiroa {

constexpr double kTck = 1e-9;                  // the 1 GHz clock
constexpr double kTck0 = 0.52e-9;              // benches/jiroa_bench.py: T_CK0, the bench clock's first rise
constexpr double kTFirstBit = kTck0 + 3 * kTck;// T_FIRST_BIT: bit 0 of the victim leaves in the half period from here
constexpr double kClockLaneLag = kTck / 4;     // the clock lane is launched a quarter period later

// Driver: the GRS charge-pump transmitter as the specification states it, "a source behind 1/(f Cs)
// plus the switch resistance":
//     EMF e(t) = sum_k L_k r(t - t_k),  L_k = a_k drv_vs_v + |a_k| drv_asym_v,  a_k = +1 (one), -1 (zero),
//                                        0 (idle: the pumps do not drive),
//     behind Zs = 1 / (drv_f_hz drv_cs_f) + drv_rsw_ohm (real, at every frequency),
//     t_k = (bench clock edge of bit k) + drv_delay_s,
// where r is one pump's drive: 1 between its 50 % points t_k and t_k + drv_width_s, with linear edges
// whose 10-90 % times are drv_edge_s at its start and drv_edge_end_s at its end (ramps of edge / 0.8),
// 0 elsewhere. drv_width_s is at most
// one UI: for the rest of the UI neither pump drives (the hand-over gap between one pump's drive and
// the other's, cells/grs_predrv.md), so the source returns to 0 between every two bits, runs of equal
// bits included. Its area is drv_width_s, so the level of a long run is L drv_width_s / UI on average.
// Into a resistor R the line sees L R / (Zs + R) while a pump drives.
// Fitted by the driver bench (benches/characterise.py): drv_cs_f from the MIM area, drv_f_hz = 2 GHz (the
// two pumps' drives a second), drv_rsw_ohm the drive switches' resistance in the middle of a drive,
// drv_vs_v, drv_asym_v, drv_edge_s, drv_edge_end_s, drv_delay_s and drv_width_s from the source rebuilt
// behind Zs from the driver's current and voltage into the package channel and the receiver's front end.
class Driver {
public:
    explicit Driver(const Params& p);
    double source_ohm() const { return zs_; }
    double level(int a) const { return a * vs_ + (a != 0 ? asym_ : 0.0); }
    double ramp_s() const { return ramp_; }                  // 0-100 % duration of a drive's start
    double delay_s() const { return delay_; }
    double width_s() const { return width_; }                // a drive's width between its 50 % points
    // Spectrum of one bit's unit trapezoid r(t) (leading 50 % point at t = 0, width drv_width_s).
    cplx pulse_spectrum(double f) const;
    // r(t) itself.
    double pulse(double t) const;
    // The DC level of a one (a = +1) into a resistor r_load.
    double dc_into(double r_load) const { return level(+1) * r_load / (zs_ + r_load); }
    // The standard's split of one drive for the IBIS-AMI kit (model/ami/README.md): the IBIS buffer
    // carries the drives' levels and the faster of a drive's two edges (the ramp of split_buffer_ramp_s(),
    // its start at every corner's fit); the transmitter's AMI GetWave carries what is left of r, the drive
    // d(t) = S(t) - E(t - width_s()) with a start ramp S of split_start_ramp_s() = sqrt(ramp^2 - b^2) and
    // an end ramp E of split_end_ramp_s() = sqrt(ramp_end^2 - b^2), b the buffer's (the faster edge's
    // residual is 0: an ideal step). The buffer's ramp convolved with d is r's faster edge exactly and
    // its slower edge with the same 50 % point and second moment (the variances of convolved ramps add,
    // T^2/12 each), not the same shape: a linear ramp convolved with another is rounded at its corners.
    double split_buffer_ramp_s() const { return std::min(ramp_, ramp_end_); }
    double split_start_ramp_s() const;
    double split_end_ramp_s() const;
    // The integral of d from -infinity to t.
    double split_drive_integral(double t) const;

private:
    double zs_, vs_, asym_, ramp_, ramp_end_, delay_, width_;
};

// RxFrontEnd: the common-gate front end grs_rx_fe, linear:
//     OUTP - OUTN = fe_offset_v + fe_gain * P * (v_pad - fe_lift_v)(t - fe_delay_s),
//     P(f) = 1 / (1 + j f / fe_pole_hz)   (one pole),
// and its input termination 1/fe_rin_ohm + j 2 pi f fe_cin_f at the pad (used by Channel). With the
// line idle the pad sits at fe_lift_v (the front end's own bias current in its termination) and the
// output at fe_offset_v; the pad eye carries the lift. A step at the pad reaches 1 - 1/e of its final
// output 1 / (2 pi fe_pole_hz) after fe_delay_s.
// Fitted by the front-end benches: fe_gain, fe_pole_hz, fe_delay_s from the step (benches/characterise.py),
// fe_rin_ohm / fe_cin_f from the return-loss / input bench, fe_lift_v and fe_offset_v from the idle bench.
class RxFrontEnd {
public:
    explicit RxFrontEnd(const Params& p);
    cplx transfer(double f) const;                   // output per volt at the pad (no offset)
    double step(double t) const;                     // output at time t after a unit step at the pad
    double gain() const { return gain_; }
    double pole_hz() const { return pole_; }
    double delay_s() const { return delay_; }
    double lift_v() const { return lift_; }
    double offset_v() const { return offset_; }
    double rin_ohm() const { return rin_; }
    double cin_f() const { return cin_; }

private:
    double gain_, pole_, delay_, offset_, lift_, rin_, cin_;
};

// Slicer: one StrongARM slicer sa_slicer with its trim DAC.
//     decision = 1 if  y_a(t_s) + n  >  trip,   trip = slc_offset_v + slc_trim_v[s + 63] + offset of the bit
// where y_a is the front-end output seen through the aperture, a Gaussian window whose 10-90 % width is
// slc_aperture_width_s (sigma = width / 2.563) centred slc_aperture_s after the clock's rising VDD/2
// crossing; n is the input-referred noise (Gaussian, a model assumption: ngspice's transient is
// noiseless); s is the signed trim index of docs/interfaces.md (TRIM6 = 1: s = +magnitude, moves the
// trip point up). When |y_a + n - trip| < slc_sens_v the slicer does not resolve in time: the
// decision is then a coin toss of the seeded generator.
// Fitted by the slicer bench (slc_offset_v, slc_trim_v) and the aperture bench (slc_aperture_s,
// slc_aperture_width_s, slc_sens_v).
class Slicer {
public:
    explicit Slicer(const Params& p);
    static int signed_index(int code);    // 7-bit pin code -> s (-63..+63); throws outside 0..127
    static int code_of(int s);            // s -> 7-bit pin code (s = 0 gives 0)
    double trip(int s, double extra_offset_v) const;
    double aperture_s() const { return aperture_; }
    double sens_v() const { return sens_; }
    double aperture_sigma_s() const { return sigma_; }
    cplx aperture_transfer(double f) const;          // the window as a filter (centred: no delay)
    template <class Rng>
    int decide(double margin, Rng& rng) const {      // margin = y_a + n - trip
        if (margin > sens_) return 1;
        if (margin < -sens_) return 0;
        return static_cast<int>(rng() >> 63);
    }

private:
    double offset_, aperture_, sigma_, sens_;
    std::array<double, kTrimCodes> trim_;
};

// DelayCell: the per-bit delay cell dly_cell: CKD is delayed by dly_delay_s[code] and CKDB by
// dlyb_delay_s[code] (beyond code 0), code 0..31 (DLY4 the MSB). A table lookup, no interpolation.
// A dead code (dly_dead_codes: in place, the cell's clock did not toggle in every measured cycle) has
// no delay: ckd() and ckdb() refuse it, and the bus holds that bit's slicers (Bus::decide_byte).
// Fitted by the clock-path bench (dly_delay_s, dlyb_delay_s, dly_dead_codes).
class DelayCell {
public:
    explicit DelayCell(const Params& p);
    double ckd(int code) const;
    double ckdb(int code) const;
    bool dead(int code) const;

private:
    std::array<double, kDlyCodes> d_, db_;
    std::array<bool, kDlyCodes> dead_;
};

// ClockPath: from the forwarded clock's pad to each bit's two sampling edges:
//     CKD rises   at  t_rise(m) + clk_ckd_delay_s  + dly_delay_s[code]   (even slicer)
//     CKDB rises  at  t_fall(m) + clk_ckdb_delay_s + dlyb_delay_s[code]  (odd slicer)
// t_rise(m) = t_rise0 + m TCK, t_fall(m) = t_fall0 + m TCK are the clock pad's crossings of the mean
// of its levels (docs/interfaces.md), found on the pad waveform that Driver and Channel make of the
// clock lane: 1010... (D0 of the byte 0x55 first) launched by CKQ, a quarter period after the data's
// bench clock, through the uncoupled clock line, in its periodic steady state.
// Fitted by the clock-path bench (clk_ckd_delay_s, clk_ckdb_delay_s, with the trunk loaded by 16 cells).
class ClockPath {
public:
    // pad_pulse: the clock line's pad response to one unit trapezoid at index i <-> time i dt - t0.
    ClockPath(const Params& p, const Driver& drv, const std::vector<double>& pad_pulse, double dt, double t0);
    double rise0() const { return rise0_; }            // first rising pad crossing (clock bit 0)
    double fall0() const { return fall0_; }            // the falling crossing after it
    double level_mean() const { return mean_; }
    double swing() const { return swing_; }             // max - min of the pad waveform
    double ckd(int m, double dly) const { return rise0_ + m * kTck + ckd_ + dly; }
    double ckdb(int m, double dlyb) const { return fall0_ + m * kTck + ckdb_ + dlyb; }
    double clock_launch0() const { return launch0_; }  // the source's 50 % rise of clock bit 0

private:
    double rise0_ = 0, fall0_ = 0, mean_ = 0, swing_ = 0, ckd_, ckdb_, launch0_;
};

// A time response sampled at t = i dt - t0 (i = 0..n-1), read by linear interpolation (zero outside).
struct Sampled {
    std::vector<double> v;
    double dt = 1e-12, t0 = 0;
    double at(double t) const;
};

}  // namespace jiroa
