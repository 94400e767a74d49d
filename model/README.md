# model: the C++ model of one lane and of the 16-bit bus

One class a block (`model/src/`), a command-line tool for the bench script, a DPI layer
(`model/dpi/`) that the logic's Verilator bench links, and the IBIS-AMI kit (`model/ami/`: two AMI
libraries over Driver, RxFrontEnd and Slicer, and the IBIS file; model/ami/README.md). C++17, g++ `-O2`, no machine-specific `-march` flag, no
library beyond the C++ standard library.

    make model                   # build/model/jiroa_model, build/model/libjiroa_model.a, build/model/test_model
    make test                    # builds the model first; tests/test_model*.py run the unit binary and the tool

## Classes and their equations

Each class's comment in the source gives its equation and the bench that fits its parameters; in short:

| class | file | equation |
|---|---|---|
| `Params` | params.hpp | reads the parameter file of docs/interfaces.md; an unknown, missing, repeated, non-finite or unparsable key, a list of the wrong length or a non-positive capacitance, resistance, rate, gain or pole fails with the file, line and key |
| `CaseFile` | params.hpp | reads a case file of overrides (keys below), with the same strictness |
| `Driver` | blocks.hpp | EMF `L_k r(t - t_k)`, `L_k = a_k drv_vs_v + abs(a_k) drv_asym_v` (a = +1 one, -1 zero, 0 idle), behind `Zs = 1/(drv_f_hz drv_cs_f) + drv_rsw_ohm`; `r` one pump's drive, 1 for `drv_width_s` (at most one UI) between its 50 % points with linear edges of 10-90 % `drv_edge_s` (start) and `drv_edge_end_s` (end), 0 for the rest of the UI (the pumps' hand-over gap, between equal bits too); `t_k` = bench clock edge of bit k + `drv_delay_s`; the IBIS-AMI split of a drive (`split_*`): the buffer's faster edge, the rest of each edge for the AMI GetWave (model/ami/README.md) |
| `Channel` | channel.hpp | the flattened R, L, C, K elements of `pkg_channel` in `channel/pkg_channel.spice`; nodal solution `Y(f) = G + jwC + Gamma/(jw)` per frequency (Gamma: inverse inductance matrix of each coupled group), `Zs` at every T pad, `1/fe_rin_ohm + jw fe_cin_f` at every R pad; banded LU with pivoting; DC at 1 kHz |
| `RxFrontEnd` | blocks.hpp | `OUTP-OUTN = fe_offset_v + fe_gain P (v_pad - fe_lift_v)(t - fe_delay_s)`, `P = 1/(1 + jf/fe_pole_hz)`; the idle pad sits at `fe_lift_v` |
| `Slicer` | blocks.hpp | decision `y_a(t_s) + n > slc_offset_v + slc_trim_v[s+15] + offset of the bit`; `y_a` the front-end output through a Gaussian aperture of 10-90 % width `slc_aperture_width_s`, `t_s` = CLK rising + `slc_aperture_s`; within `+-slc_sens_v` a coin toss |
| `DelayCell` | blocks.hpp | CKD delayed by `dly_delay_s[code]`, CKDB by `dlyb_delay_s[code]`, code 0..31; a code of `dly_dead_codes` has no delay (`dead(code)`; `ckd`, `ckdb` refuse it) and the bus holds that bit's slicers there (docs/interfaces.md) |
| `ClockPath` | blocks.hpp | CKD rising at `t_rise(m) + clk_ckd_delay_s + dly_delay_s[code]`, CKDB rising at `t_fall(m) + clk_ckdb_delay_s + dlyb_delay_s[code]`; `t_rise`, `t_fall` the clock pad's crossings of the mean of its levels, from the clock lane (1010..., launched a quarter period after the data) through Driver and Channel |
| `Bus` | bus.hpp | 16 bits and the clock: pulse responses `IFFT[H R FE Ap]` of the own line and of the neighbours i-1 (TA1 -> RV) and i+1 (TA2 -> RV); decisions per byte period; the model's own codes |
| `Bathtub` | bathtub.hpp | statistical BER against sampling phase (and against the threshold at one phase): exact distribution of ISI and crosstalk over independent data on a voltage grid, Gaussian noise, Gaussian jitter averaged over phase; the walls from the sampling instant |
| `PackageSupply` | supply.hpp | the shared package supply and ground: the R, L, C elements of `pkg_pdn` in `channel/pkg_pdn.spice` (VIN, the board source, is the plane); `Z_pq(f) = V_p / I_q` of the die ports VDD_TX, VSS_TX, VDD_RX, VSS_RX, GRET from the nodal solution `Y(f) = G + jwC + Gamma/(jw)`; in time (`respond`) the same elements by Gear 2 on a fixed step from rest, the rails `v = share (z * i)`; no fit and no corner (tests/test_supply.py: against ngspice's AC, 9.5e-3 % at most over 1 MHz..20 GHz, and its transient) |
| `SupplyCurrent` | supply.hpp | a transmitter's supply current, VDD_TX into VSS_TX: in half period h the clock period `w_one` or `w_zero` (settled runs of ones and zeros of benches/blocks/drv_levels.cir, ammeter VIS) of the bit of half period h - 1 (the pump refills in the half period after its drive); the receiver front end's `fe_i0 + fe_g v_pad` (fe_step.cir's copy L, ammeter VIFL); model/supply.txt, written by characterise.py `write_supply` |
| `SupplyBus`, `rail_currents` | supply_bus.hpp | the 16 bits and the clock lane on PackageSupply (share 4/17: the whole slice): the transmitters' supply and line currents, the receivers' front ends (an SST of the same swing in comparison); each drive's level `L (1 + (v_VDD_TX - v_VSS_TX)(t_k)/vdd) + v_VSS_TX(t_k)`, the front end's input moved by `Zs/(Zs + Rin) v_VSS_RX - v_GRET`; the noiseless sampling margin (instants moved early and late until a decision of the run loses its bit's sign) and voltage margin, with and without the supply |

The timing reference is that of docs/interfaces.md: bit k of each data line leaves in the half period
from `T_FIRST_BIT + k UI` (T_CK0 = 0.52 ns, T_FIRST_BIT = T_CK0 + 3 ns, benches/jiroa_bench.py), its
source's 50 % point `drv_delay_s` later; the clock lane is launched 250 ps later.

Responses are sampled every 1 ps over 16.384 ns (2 ns before the launch, 14.4 ns after) and read by
linear interpolation; the channel is solved up to 50 GHz (the ladder is below -140 dB from 40 GHz on).
The pulse has fallen to 2e-4 of its peak 14 ns after its launch; its slower tail (the skin and
dielectric branches' low corners) is left out, about 0.3 % of the peak summed over all later bits;
what the periodic inverse transform wraps round to before the source's edge starts is cut (the channel
is causal).

## The shared package supply (PackageSupply, SupplyCurrent, SupplyBus)

The bus that the logic trains on (`Bus`, the DPI layer, `jiroa_model bus`) runs on an ideal supply. The
shared package supply is a run of its own, `jiroa_model bus-supply` (SupplyBus): the same responses,
clock path, per-bit offsets and skews and the trained codes, noiseless, 2,048 bits a lane of PRBS31 (the
`bus` command's generators), judged from 60 ns on; once on the ideal supply and once on
channel/pkg_pdn.spice with the whole slice's 17 lanes (the deck models 4/17 of the slice for 4 lanes,
so the slice is the deck's impedance times 4/17), for the charge pump and for an SST of the same swing
into the same termination. The blocks bench runs it at the codes that the logic trained and prints
`model_bus_margin_ideal_ui`, `model_bus_margin_supply_ui`, `model_bus_margin_sst_ui` (the noiseless
sampling margin, worst bit and slicer), `model_bus_supply_bounce_mv` and `model_bus_sst_bounce_mv`
(peak-to-peak of the transmitter die's supply v(VDD_TX) - v(VSS_TX) over the judged window), the
ground VSS_TX's and the receiver's input shift's peak-to-peak (`_vss_tx_mv`, `_rx_mv`) and the mean
current drawn from VDD_TX (`_current_ma`). The supply current's fit is checked in the blocks bench
against driver_current.cir's PRBS7, a run it was not fitted on (`supply_fit_prbs_rms_err_pct`,
`supply_fit_prbs_max_err_pct`, per UI). The lane bench runs `jiroa_model lane-supply` for its own four
lanes and bits and prints the model's bounce beside the transistors' (benches/supply.py).

What the supply model leaves out: the receiver die's clock path, slicers, delay cells and deserialiser
currents (only the front ends' are modelled), the serialisers' (the lane's victim has one, 0.49 mA at
tt), crosstalk in the line currents, the bounce's effect on the slicers' and the clock path's timing,
the SST's predrivers. The front end's input shift takes the line as short at the bounce's frequencies
(Zs / (Zs + Rin) of VSS_RX reaches the pad). The figures are model figures (docs/datasheet.md, "The
shared package supply").

```
jiroa_model supply-z --out FILE [--pdn FILE]
jiroa_model supply-run --in FILE --dt DT --out FILE [--pdn FILE]
jiroa_model lane-supply --params P --supply S --victim F --agg1 F --agg2 F --t-first T --t-first-agg T --t-stop T --dt DT --out FILE
jiroa_model bus-supply --params P --supply S [--case F] [--codes F] --bits N [--seed S] [--driver pump|sst|both]
```
`supply-z`: Z_pq at 10 points a decade from 1 MHz to 10^10.3 Hz (`f` then re, im of the 25 entries,
p-major); prints `supply_dc_vdd_tx_ohm`, `supply_grid_peak_tx_ohm` (|Z| of VDD_TX - VSS_TX, largest on
the grid; 4.69 ohm at 251 MHz) and its frequency. `supply-run`: the rails for given port currents
(`t i_vdd_tx i_vss_tx i_vdd_rx i_vss_rx` a row, t = k dt). `lane-supply`: the lane deck's four lanes
(the victim from `--t-first`, the aggressors from `--t-first-agg`, the clock lane 1010... a quarter period
late) on the deck as it stands (share 1); writes `t i_vdd_tx v_vdd_tx v_vss_tx v_vdd_rx v_vss_rx v_gret`.
`bus-supply`: the figures above (`--driver` pump or sst alone, both by default), `cpu_s`. `--pdn FILE`
(or `JIROA_PDN`) replaces the build's channel/pkg_pdn.spice.

## The parameter file

Exactly the keys and units of docs/interfaces.md (written by the characterisation into
`$SIGNOFF_DIR/model/params.txt`). `tests/cases/model_params_tt.txt` is a **hand-written test case**
of that format with typical tt values taken from the cells' notes (each value says where from); it is
not a fit and its figures are not a corner's.

The channel is not in that file: the model reads `channel/pkg_channel.spice` itself. The path is the
build's (`make model` compiles in the project's root); `JIROA_CHANNEL=FILE` in the environment or
`--channel FILE` on the tool's command line overrides it.

## Case-file keys

A case file holds the overrides of one bench case: `name = value` lines like the parameter file, every
key optional, an unknown, repeated or garbled key an error. `N` is a bit index 0..15.

| key | unit | default | meaning |
|---|---|---|---|
| `noise_rms_v` | V | 1e-3 | input-referred Gaussian noise at the receiver pad (front end and slicer together, referred through `fe_gain`), drawn for every decision |
| `jitter_rms_s` | s | 2e-12 | Gaussian jitter of every sampling instant, independent from sample to sample |
| `offset_sigma_v` | V | 0 | spread of each slicer's offset at its input: one draw per slicer from `N(0, sigma^2)` |
| `skew_sigma_s` | s | 0 | spread of each bit's data skew: one draw per bit |
| `spread_seed` | integer | 1 | seed of those draws (std::mt19937_64), independent of the run's seed |
| `clock_dead` | 0/1 | 0 | no forwarded clock: the slicers never fire and hold their last decisions |
| `clock_skew_s` | s | 0 | the forwarded clock arrives this much later at every slicer |
| `bitN.slicer_offset_e_v` | V | drawn | offset of bit N's even slicer at its input (adds to its trip point); replaces the drawn value |
| `bitN.slicer_offset_o_v` | V | drawn | the same for the odd slicer |
| `bitN.skew_s` | s | drawn | bit N's data launched this much later (its crosstalk onto its neighbours moves with it); replaces the drawn value |
| `bitN.line_dead` | 0/1 | 0 | bit N's line carries nothing: its pad stays at the idle level, its neighbours get no crosstalk from it |
| `bitN.dly_stuck` | code | none | bit N's delay code stays at this code whatever `jm_set_codes` writes |
| `rx_delay_ui` | whole UI, 0..128 | 0 | every bit's receive path this much longer: its decisions reach `jm_get_rx` that many UI later (rx byte n holds decisions 8n - d .. 8n + 7 - d of the bit's stream, 0 before the first), so its byte boundary moves by d mod 8 bits and d div 8 bytes are added, as a deserialiser woken in another counter state or a retiming register on rx_byte would; `jm_get_slicer_q` is not delayed |
| `bitN.rx_delay_ui` | whole UI, 0..128 | `rx_delay_ui` | the same for bit N alone; replaces the case's `rx_delay_ui` |

On the command line `--noise-rms` and `--jitter-rms` override the case file's values.

## The command-line tool `build/model/jiroa_model`

Every command prints `name = number` lines and exits 1 with a message on stderr on any error (a
missing or garbled file, a bad key or option); a failed run prints no figure.

```
jiroa_model pad --params P --victim F --agg1 F --agg2 F --t-first T [--t-first-agg T] --t-stop T --dt 1e-12 --out FILE [--dly CODE --edges FILE]
```
One lane: the victim between two aggressors (bit files: `0`/`1` tokens, one a line or separated by
spaces; the word `idle` instead of an aggressor's file leaves that line idle throughout), bit k launched at `T + k UI` (`--t-first`: the bench's T_FIRST_BIT, 3.52e-9; the aggressors'
bit k at `--t-first-agg + k UI`, by default the same: benches/jiroa_bench.py's aggressor streams start
at T_CK0, 6 UI earlier), every line idle before its first bit and after its last. Writes `t v_pad v_fe` a line: the receiver pad
`v(rv) - v(gret)` (the lift included) and the front-end output `OUTP - OUTN`. Noiseless, like the
transistor lane; the eye is for benches/meas.py `eye` to measure. Prints `pad_points`, `source_ohm`,
`dc_through`. With `--dly CODE` and `--edges FILE` it also writes the two slicers' clock edges at that
delay code in the same time base, `m t_ckd t_ckdb` a clock period with no header line (ClockPath::ckd and ckdb: the clock
lane's pad crossing, the fitted clk_ckd_delay_s / clk_ckdb_delay_s and the delay cell's table; a dead
code is refused). The lane bench judges the model's `v_fe` at these edges with the same
meas.slicer_margin as its own front-end output at CKD and CKDB (the row model_sampling_margin).

```
jiroa_model bathtub --params P [--case F] --dly CODE [--bit 7] [--trim-e CODE --trim-o CODE] --jitter-rms 2e-12 --noise-rms 1e-3 --ber 1e-12 [--step 1e-12] --out FILE [--vout FILE]
```
BER against sampling phase (-1..+1 UI about the code's sampling instant, phase 0, both slicers at the
trim codes given, or else at the model's best trim codes) for bit `--bit` (7 by default: two
neighbours) with its crosstalk, by the statistical method of bathtub.hpp. Writes `phase_s phase_ui
log10_ber_even log10_ber_odd`; with `--vout`, at the code's instant, the BER against the slicers'
threshold moved by `offset_v` at the slicer input (`offset_v offset_mv log10_ber_even log10_ber_odd`,
one grid for both, a tenth of the noise's sigma a step). Prints, each a model estimate that assumes
the Gaussian noise and jitter given:
- `timing_width_even_ui`, `timing_width_odd_ui`, `timing_width_ui` (the smaller): the eye width, the
  longest run of phase with BER below `--ber` anywhere in the sweep; **not a margin** (it is the same at
  every code whose instant lies anywhere in the eye);
- `timing_early_*_ui`, `timing_late_*_ui`: from the code's instant to the nearer phase on each side
  where the BER reaches `--ber` (log10 BER interpolated between the grid points), and
  `timing_margin_ui`, the smallest of the four: the timing margin from that instant. When an instant's
  own BER is at or above `--ber`, it lies outside its passing window: the tool says so on stderr and
  prints no `timing_margin_ui` (never a zero);
- with `--vout`: `voltage_low_*_mv`, `voltage_high_*_mv`, from the trained threshold to the nearer
  contour below and above it (mV at the slicer input);
- `log10_ber_at_code_even/odd`, `trim_even/odd`, `noise_rms_v`, `jitter_rms_s`.

The blocks bench runs it on every bit at the codes that the logic trained (the bus run's report) with
benches/bus.case (the same per-bit offsets and skews as the bus run that trained them) and measures the
files itself (benches/meas.py `read_bathtub`, `bathtub_walls`, `worst_walls`, `width_below`; tests in
tests/test_bathtub_margin.py on hand-written bathtubs): `timing_margin_ui` the worst bit and slicer,
`timing_width_ui`, `voltage_margin_mv` (and `_pad_mv`), and where each worst one is
(benches/jiroa_bench.py `bathtub_figures`; docs/notes/model-timing-margin-eye-width.md). For the row
timing_margin_perturbed it trains the logic again on four perturbed copies of the fit (benches/perturb.py:
`dly_delay_s` and `dlyb_delay_s`, the delay cell's delay per code beyond code 0, scaled by 0.8 and 1.25,
dead codes kept at -1; `clk_ckd_delay_s` and `clk_ckdb_delay_s`, the clock path from the pad's crossing to
CKD and CKDB at code 0, moved by -150 and +150 ps) and runs the phase bathtubs of each copy's 16 bits at its
trained codes (`perturbed_figures`: `timing_margin_perturbed_ui` the worst of the five sets, the fit's
own among them, and one `timing_margin_perturbed_<set>_ui` a copy); the logic bench does the same on its
margin cases (tb/README.md).

```
jiroa_model bus --params P [--case F] [--codes F] --bits N [--seed S] [--jitter-rms S] [--noise-rms V]
```
The whole bus with the codes of `--codes` (a file of `bitN_trim_e`, `bitN_trim_o`, `bitN_dly` pin
codes for every bit, nothing else: the lines of that name in the logic bench's report) or else the
model's own codes (`best_dly`, `best_trim`; code 0 where a bit has none),
PRBS31 on every bit, N bits a bit after the pipeline has filled; each decision is compared with the
bit it samples. Prints `bitN_dly`, `bitN_errors`, `bus_bits` (bits compared on the bit with the
fewest), `bus_bits_all`, `bus_errors`, `latency_bytes`, `cpu_s`, `bits_per_cpu_s`.

```
jiroa_model channel --params P --out FILE
```
The pulse responses (one drive of 1 V EMF, `drv_width_s` wide with the driver's two edges, the
front end's input at the far end): `t through fext_a1 next_a1 clock` (RV from TV, RV from TA1, TV from TA1, RCK from TCK);
prints `dc_through`, the peaks, `unknowns`, `bandwidth`. tests/test_model_channel.py compares it with
ngspice.

```
jiroa_model impulse --params P --dt TS --n N --out FILE
```
The channel's impulse responses at any sample interval TS (N points from t = 0): per volt of source
EMF at TV behind the driver's Zs, into the front end's Rin || Cin, at RV from TV, TA1 and TA2. Computed
on the model's 1 ps grid, integrated to the step response and differenced at TS
(`h[i] = (s(i TS) - s((i-1) TS)) / TS`, V/s), so that any TS gives the same step; 0 beyond 14.4 ns.
Writes `t h_through h_a1 h_a2`; prints `impulse_points`, `impulse_dt_s`, `dc_through`,
`step_through_end` (the sum of h TS), `source_ohm`. The AMI kit's tests and test configurations use it
(model/ami/README.md).

## DPI layer (model/dpi/)

Header `model/dpi/jiroa_dpi.h` (extern "C", plain `int` and `const char*`, equal to what Verilator
writes for the imports), the SystemVerilog imports in `model/dpi/jiroa_dpi.svh` (`include` it in the
bench module or a package; the argument named `bit` in docs/interfaces.md is `bit_i` there, since
`bit` is a SystemVerilog keyword). The functions are exactly those of docs/interfaces.md. Link line
(tried with Verilator 5.046 on a small bench):

    make model
    verilator --binary -Imodel/dpi TB.sv build/model/libjiroa_model.a ...

(`build/model/libjiroa_model.a` holds the whole model and the DPI layer; it needs only libstdc++ and
libm, which Verilator's g++ link adds.) Run the simulation from anywhere: the channel file's path is
compiled in (or `JIROA_CHANNEL`).

Behaviour the logic should know:

- `jm_open(params, case, seed)`: `case` may be `""`. Returns 0, or 1 with the reason in `jm_error()`.
  Any later failed call (no model open, a bit, code or byte out of range) leaves its reason in
  `jm_error()` (the first one is kept until the next `jm_open`), prints it once on stderr, and the
  int-valued calls return -1. Check `jm_error()` at the end of a bench.
- Codes start at 0 for every bit; `jm_set_codes` takes effect from the next `jm_step_byte`.
- `jm_put_tx(bit, byte)`: the byte sent in the next byte period; it is kept (sent again) until another
  is put. D0 (bit 0 of the byte) leaves first.
- `jm_set_idle(1)`: from the next byte on every **data** transmitter is idle (its line at the idle
  level, fe_lift_v); the forwarded clock keeps running, so the slicers keep deciding (offset
  calibration). Bits already on the line arrive as they would.
- `jm_step_byte()`: one byte period (8 UI) on every bit: bits 8n..8n+7 leave, then the decisions of
  receive byte `n - latency` are made, with the same latency for every code (1 byte with the
  hand-written case; it follows from the clock path and the delay range). Before the first bits the
  lines are idle, so the first receive bytes hold idle decisions.
- `jm_get_rx(bit)`: the 8 decisions of that byte, bit q of the value = Qq: Q0 even slicer at rising
  edge 4r, Q1 odd slicer at the falling edge after it, ..., Q7 odd at edge 4r+3 (with the case file's
  `rx_delay_ui` = d, the 8 decisions d UI older in the bit's stream). Which sent bit a
  decision holds follows from the sampling point (the word alignment is the logic's).
- `jm_get_slicer_q(bit)`: bit 0 the even slicer's latest decision, bit 1 the odd one's.
- `jm_best_trim(bit, slicer)`: the trim pin code whose trip point lies nearest the idle front-end
  output (noise-free); the offset loop of docs/interfaces.md picks the first code at or above it, so
  the two can differ by one code. Beyond the trim range it gives the end of the range (+-63).
- `jm_trim_residual_v(bit, slicer, code)`: the slicer's trip point at that trim pin code (its offset and
  the trim table `slc_trim_v`) less the idle front-end output, V at the slicer input: positive where the
  idle level reads 0. NaN (and the reason in `jm_error()`) for a bit, slicer or code out of range.
- `jm_trim_resolution_v(n_dec, z)`: the level resolution of the offset search's judgement, V: the residual
  |r| at which a count of `n_dec` decisions of the model slicer (noise `noise_rms_v` x `fe_gain` at the
  slicer, `slc_sens_v`'s coin-toss band) lies z of its sigma (sqrt(n_dec)/2) from n_dec/2, so that a
  trial within it of the crossing may go either way; `slc_sens_v` with no noise, +inf when z/(2 sqrt
  n_dec) >= 1/2; 3.50 mV with the hand-written case's noise at N = 64, z = 4 (tests/model/test_model.cpp).
  The logic bench's trim check (tb/README.md) uses both.
- `jm_best_dly(bit)`: the model's own best delay code, noise-free: of the codes at which the
  worst-case (peak-distortion) margin of both slicers, over every pattern of the bit and both
  neighbours, exceeds `slc_sens_v` at the best trim codes, the one of the largest timing margin: the
  time by which both sampling instants can move earlier, or later, before either slicer's worst-case
  margin falls to `slc_sens_v` (looked for in 1 ps steps up to one UI either way, past the ends of the
  delay range), the smaller of the two; the first on a tie. -1 when no code passes (a dead line, no
  clock). So the code nearest the middle of the worst-case timing window, even where an end of the
  range cuts the eye; the logic's rule (docs/interfaces.md) aims at it
  (docs/notes/logic-deskew-ui-measure.md).

## Figures of the model (on the hand-written case, so not a corner's figures)

All from `tests/cases/model_params_tt.txt`, a hand-written test case (see above): they show what the
model does, not what the lane does at any corner. The model's pad eye on the fitted files of
tt, ss and ff, against the transistors' on the same stimulus, is in benches/characterise.md (within
1 % in height and width at each corner).

| figure | value | command |
|---|---|---|
| Channel against ngspice: largest difference of the through pulse (RV), of the through peak | 0.016 % (9 uV of 57.7 mV) | `python3 -m pytest -s tests/test_model_channel.py` |
| the same for FEXT at RV from A1, NEXT at TV from A1, the clock line | 0.02 %, 0.05 %, 0.02 % of each one's own peak (1.15 mV, 1.74 mV, 57.7 mV) | same |
| Channel at 1 GHz, 50 ohm ports: through, NEXT and FEXT relative to the through | -3.27 dB, -30.00 dB, -33.27 dB (the generator's table: -3.27, -30.00, -33.27) | build/model/test_model |
| pad eye of one lane (PRBS7 victim, two PRBS7 aggressors, 288 bits), benches/meas.py `eye` | 172 mV, 0.950 UI (the transistor lane at tt: 170.8 mV, 0.952 UI) | `jiroa_model pad ... --t-first 3.52e-9 --t-stop 150e-9 --dt 1e-12` |
| bus: 16 bits x 1,000,000 bits, the model's own codes, 1 mV and 2 ps rms | 0 errors (an estimate); 6.8 CPU s, 2.4e6 bits per CPU second | `jiroa_model bus --params P --bits 1000000 --seed 1` |
| bathtub of bit 7 at 1e-12 with 1 mV and 2 ps rms, code 11, best trims | timing margin 0.417 UI from the code's instant (odd slicer, late wall; early 0.450), eye width 0.866 UI, threshold to the nearer contour 345.8 mV at the slicer input (estimates) | `jiroa_model bathtub --params P --dly 11 --jitter-rms 2e-12 --noise-rms 1e-3 --ber 1e-12 --out F --vout V` |
| model's own codes | delay code 11 on every bit (the passing codes are 0..22: the eye's early edge lies below code 0), trim code 3 | `jiroa_model bus` |

Opening the model (`jm_open`: parsing, 820 channel solutions, the responses) takes about 0.3 CPU s.

## Link budget (model/link_budget.py)

A short script that adds up, by hand-calculation rules, what the link has and what it loses, from a
corner's parameter file and the package channel's pulse responses (`jiroa_model channel`: one drive
of the fitted driver through the channel, per volt of EMF, at the receiver pad; the script runs the
tool, or reads its file with `--pulse`). Its docstring gives every rule; in short, at the receiver pad,
one side of the eye, on a 1 ps grid of instants: the far-end amplitude (the sum of the cursors: a long
run of ones against the idle level), less the channel's loss of the main cursor, the residual ISI and
the crosstalk of both neighbours (worst patterns, peak distortion), the driver's asymmetry (the trim
centres the threshold on the idle level, so the nearer side loses all of it), one trim step of residual
offset, the slicer's sensitivity, and 6.94 sigma of noise (1 mV rms at the pad; at 1e-12 one level alone
errs) give the vertical margin. In time the same sum gives the eye at 1e-12 (each wall less 6.94 x 2 ps
rms of jitter); the trained instant is placed as the deskew's rule places it (5/8 of the way through the
noiseless eye, plus half a delay step), and the horizontal margin is from there to the nearer wall. It
leaves out the front end's pole and the slicer's aperture, and every per-bit spread but the trim's and
the delay code's steps.

    python3 model/link_budget.py PARAMS [--pulse FILE]             budget_* figures
    python3 model/link_budget.py --run $RUNS/blocks_tt [--lane L]  the budget beside the model's figures
                                                                   (and the lane's: a lane run folder or
                                                                   the lane bench's stdout)

The blocks bench prints the same `budget_*` figures last, on its own fit (and the lane bench after its
own); no row holds them. Tests: tests/test_link_budget.py (a triangular pulse whose budget is worked by
hand, a budget that closes, garbled inputs, the run table).

The budget at each corner (mV at the pad unless said; model estimates where noise or jitter enter).
Budget: `python3 model/link_budget.py` on the parameter file of $RUNS/blocks_tt (the blocks run of this
checkout at tt) and of $RUNS/xb/blocks_ss and $RUNS/xb/blocks_ff (blocks runs of the sources before the
budget was added, whose characterisation, fit and training it does not touch; at tt $RUNS/xb/blocks_tt's
file gives the same figures); all from the schematics' block runs with the extracted front end, through
the model's channel.

| item | tt | ss | ff |
|---|---|---|---|
| far-end swing at the trained instant, mVpp | 207.9 | 177.4 | 246.0 |
| far-end amplitude (one side) | 103.9 | 88.7 | 123.0 |
| channel loss of the main cursor | -8.4 | -11.2 | -5.7 |
| residual ISI, worst pattern | -9.0 | -11.3 | -7.2 |
| crosstalk, both neighbours, worst pattern | -5.0 | -4.3 | -5.8 |
| driver asymmetry | -1.5 | -2.4 | -1.0 |
| residual offset after trim (one step) | -0.7 | -0.7 | -0.8 |
| noise, 6.94 x 1 mV rms | -6.9 | -6.9 | -6.9 |
| slicer sensitivity (slc_sens_v through fe_gain) | -0.0002 | -0.0002 | -0.0002 |
| **vertical margin at 1e-12, at the pad** | **72.3** | **52.0** | **95.5** |
| the same at the slicer input (x fe_gain 5.15 / 4.71 / 5.19) | 372.1 | 244.8 | 495.3 |
| jitter at each wall, 6.94 x 2 ps rms, UI | 0.028 | 0.028 | 0.028 |
| eye width at 1e-12, UI | 0.835 | 0.779 | 0.869 |
| placement of the trained instant after the eye's middle, UI | 0.135 | 0.132 | 0.136 |
| **horizontal margin at 1e-12 from the trained instant, UI** | **0.283** | **0.257** | **0.299** |

Beside the model and the transistor lane (same corner). Model: the blocks bench's figures
($RUNS/blocks_tt at tt; at ss and ff the pad eye of $RUNS/xb/blocks_C and the bathtub step of the
blocks bench, benches/jiroa_bench.py `bathtub_figures`, run on that run's parameter file and bus report).
Lane: the transistor lane runs $RUNS/xl/lane_C of the project's Results (README.md), noiseless, with
the codes that the logic trained on the model, PRBS7, at most 288 bits.

| figure | corner | budget | model | lane |
|---|---|---|---|---|
| eye height at the pad, noiseless, mV | tt / ss / ff | 164.1 / 123.4 / 214.3 | 169.7 / 128.2 / 220.7 | 170.0 / 129.1 / 219.0 |
| eye width at the pad, noiseless, UI | tt / ss / ff | 0.942 / 0.914 / 0.956 | 0.959 / 0.938 / 0.973 | 0.953 / 0.933 / 0.966 |
| voltage margin at 1e-12, slicer input, mV | tt / ss / ff | 372.1 / 244.8 / 495.3 | 355.6 / 180.1 / 495.5 | - |
| eye width at 1e-12, UI | tt / ss / ff | 0.835 / 0.779 / 0.869 | 0.864 / 0.812 / 0.892 | - |
| timing margin at 1e-12 from the trained instant, UI | tt / ss / ff | 0.283 / 0.257 / 0.299 | 0.319 / 0.298 / 0.253 | - |
| sampling margin, noiseless, UI | tt / ss / ff | 0.331 / 0.315 / 0.339 | - | 0.428 / 0.392 / 0.382 |

Read against each other: the budget's pad eye is 2..5 % below the model's and the lane's (its worst
pattern of every cursor does not occur in 288 bits of PRBS7); its eye width at 1e-12 is 0.02..0.03 UI
narrower than the model's bathtub (the worst pattern against the statistical tail). Its voltage margin
is within 5 % of the model's worst bit at tt and ff; at ss the model's worst bits (0, 9 and 13) trained
on code 24, early in the next eye where the budget's placement rule does not put them (the model's
other bits at ss: 219..236 mV; docs/notes/model-timing-margin-eye-width.md). Its timing margin is
within 0.05 UI of the model's: the budget places the instant by the deskew's rule, the model at the
codes that the logic found, later than the rule's place at ff. The lane's sampling margin (no noise, no
jitter, one bit, the front end's output against the slicers' clocks) is larger than the budget's
noiseless margin by 0.04..0.1 UI: the budget's worst patterns and its placement are both pessimistic.

## Assumed, and not modelled

Assumed (model assumptions passed in, not measured: ngspice's transient is noiseless): Gaussian noise
`noise_rms_v` at the pad and Gaussian jitter `jitter_rms_s` of each sampling instant, both white
(independent from decision to decision); the specification's stretch row assumes 1 mV and 2 ps.
Figures that rest on them (bathtub, bus errors) are **estimates**.

Not modelled:
- the front end's nonlinearity: the transistor front end swings +0.35 / -0.6 V for +-100 mV at the
  pad (cells/grs_rx_fe.md); the model has one gain, so its output eye is symmetric;
- the driver as anything but a linear Thevenin source with a gap between its drives: each pump dumps
  its storage capacitor into the line (cells/grs_pump.md), so into a resistor it is a charge source more
  than a source behind Zs = 1/(f Cs) + drv_rsw_ohm (988 ohm at tt: the mean levels into two loads give
  434 ohm for the ones and 687 ohm for the zeros, benches/characterise.md), its impedance is the same
  driving, in the gap and idle, and
  a drive of either polarity has the same shape (the zeros' drive starts more slowly than the ones');
  its source is fitted where it works, through the package channel into the front end
  (benches/characterise.md);
- the shared package supply and ground in the bus that trains (Bus, DPI, `bus`, bathtubs): GRET is
  ground there; the supply is a separate noiseless run (SupplyBus, above); supply-induced jitter is
  left out everywhere;
- the front end's idle lift as a function of the transmitter's DC resistance (a constant here);
- the slicers' kickback, memory and clock-to-Q; the clock path's duty-cycle drift with the data and
  any jitter of the forwarded clock beyond `jitter_rms_s`;
- crosstalk from bits further than one away, and from the clock line (uncoupled in the package model);
- corners: the model has none of its own; each parameter file is one corner's fit.
