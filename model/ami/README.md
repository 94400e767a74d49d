# model/ami: the IBIS-AMI model kit

A transmitter and a receiver AMI library, their `.ami` parameter files and one IBIS file, for package
and board teams to run the lane in their channel simulators, split as the IBIS-AMI standard splits a
model (IBIS 7.2, Section 10, "Algorithmic Modeling Interface"): the `.ibs` file holds the analog buffers,
from which the simulator builds the channel's impulse with the user's passive channel; the AMI libraries
hold what those buffers are not. The libraries are a thin `extern "C"` layer over the C++ model's own
classes (model/src/blocks.hpp): `Driver` for the transmitter, `RxFrontEnd` and `Slicer` for the
receiver. The IBIS tables and the `.ami` parameter values come from the same block simulations as the
model's parameters (the blocks bench's run at each corner).

    make ami          # build/model/ami/: jiroa_tx.so, jiroa_rx.so, jiroa.ibs, jiroa_tx.ami, jiroa_rx.ami,
                      # ibis_channel.py, testcfg/
    make touchstone   # build/channel/pkg_channel.s8p: the project's package channel as a Touchstone file
    make test         # builds the kit first; tests/test_ami.py runs the recipe below as written

The folder `build/model/ami/` is the kit: the `.ibs` names its files bare, so they sit side by side.
g++ `-O2 -fPIC -shared`, C++17, no machine-specific `-march`; only `AMI_Init`, `AMI_GetWave` and
`AMI_Close` are exported (model/ami/exports.map) and libstdc++ is linked in, so a kit needs nothing of
the machine that built it but a Linux x86-64 C library of glibc 2.28 or later and libgcc_s.so.1 (GCC
4.2 or later): the libraries need libc.so.6, libm.so.6 and libgcc_s.so.1 (and the loader) and import no
symbol version above GLIBC_2.28. Built on a newer glibc (2.41 here), the static libstdc++, its unwinder
and libm brought in arc4random@GLIBC_2.36, _dl_find_object@2.35, pthread_once and
__pthread_key_create@2.34, __libc_single_threaded@2.32 and exp@2.29, which an older host's loader
refuses (even for weak symbols): libgcc is linked dynamically (the host's own unwinder), and
model/ami/ami_compat.cpp binds the others to old versions or replaces them, each with its reason.
tests/test_ami.py reads `objdump -T` of both libraries and fails on any version above GLIBC_2.28.
Numbers are read and written without the C locale (strtod_l with the "C" locale object after a strict
check of the text, std::to_chars), so a simulator that has called `setlocale` with a decimal comma gets
the same answers, byte for byte (tests/test_ami.py builds de_DE.UTF-8 with `localedef` and compares).

| file | what | made by |
|---|---|---|
| `jiroa_tx.cpp`, `jiroa_rx.cpp`, `ami_common.hpp`, `ami_compat.cpp` | the two libraries and what they share (parameter-string reader, checks, the table of live instances; the old GLIBC versions) | by hand |
| `jiroa.ibs`, `jiroa_tx.ami`, `jiroa_rx.ami`, `testcfg/` | the IBIS file, the parameter files, the `[AMI Test Configuration]` data | **generated** by `gen_ibis.py` (their headers say from which runs) |
| `ibis_channel.py` | the simulator's part of the recipe: a channel's impulse from a Touchstone file and the `.ibs` buffers (shipped in the kit) | by hand |
| `gen_ibis.py` | reads the three runs, writes the files above (and the recipe test's cases, tests/cases/ami_kit_*.txt) | by hand |
| `ami_ref.py` | the libraries' equations again, in numpy: the golden data and the tests' reference | by hand |
| `eye_compare.py` | the eye through the AMI libraries against the C++ model's, the model's own buffer as the `.ibs` | by hand |
| `fuzz_ami.py` | malformed and absurd input, in its own process | by hand |
| channel/gen_touchstone.py | the package channel's S-parameters as a Touchstone file (8 ports) | by hand |

## The split, in the standard's terms

- **The impulse.** The simulator characterises the analog channel, from the transmitter buffer's pin
  to the receiver buffer's pin with both buffers in place, by its impulse response `h`: the response
  at the receiver's pin (V/s) to a unit of stimulus, where a unit is the transmitter buffer's full
  transition from its `[Pulldown]` state to its `[Pullup]` state (the stimulus goes from -0.5 to +0.5),
  sampled every `ts` (the step differenced at `ts`). It holds the buffers' levels and source impedance
  (I-V tables), the drive's edge (V-T tables), both C_comp, the receiver's termination and the
  user's channel; it does not hold the hand-over gap.
- **jiroa_tx.so** takes the stimulus and returns what the buffer is not, in units of the stimulus: each
  drive ends after `drv_width_s` and the source is 0 V until the next drive (the pumps' hand-over gap,
  between equal bits too), and the buffer's two levels are not symmetric about that 0 V (`drv_asym`).
  The simulator convolves that wave with `h`; the result is the receiver's pin less its idle level.
- **jiroa_rx.so** filters the pin's waveform with the front end and the slicer's aperture (AMI_Init on
  the impulse, GetWave on the wave) and finds the sampling phase.

The charge pump is not an NRZ buffer: each drive returns to 0 V in the gap, so no transistor run holds
the driver in one state from one drive to the next. The `.ibs` buffer is therefore the drive: its I-V
tables are the current while a pump drives, and its V-T tables go from one drive's level to the other's
along the drive's faster edge (its start at every corner) as the model fits it from the same run, not a
transistor waveform (a waveform read straight from a run would carry the gap, which GetWave adds).

<!-- recipe: tests/test_ami.py runs the block below as written, from the project's root -->
```python
import sys
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

KIT = Path("build/model/ami")        # the kit's folder (`make ami`): the .ibs names its files bare
sys.path.insert(0, str(KIT))
import ibis_channel                   # the simulator's part, shipped in the kit (below)

UI = 500e-12                          # 2 Gb/s


def run_recipe(touchstone, bits, corner="typ", spu=32, tx_port=2, rx_port=6):
    """BITS (0 and 1) through the kit and the channel of the Touchstone file at CORNER ("typ", "min",
    "max": tt, ss, ff), SPU samples a UI. Returns (t, pad, y, clocks): the receiver pin's waveform less
    its idle level, the slicer's input less its threshold, and the sampling instants less UI/2."""
    ts = UI / spu
    # 1. the channel's impulse from the Touchstone file and the .ibs buffers at both ends, V/s per unit
    #    of stimulus: what a channel simulator builds before it calls the AMI models
    h = ibis_channel.impulse(KIT / "jiroa.ibs", touchstone, corner, ts, n=24 * spu,
                             tx_port=tx_port, rx_port=rx_port)
    # 2. AMI_Init of both models on it, with the corner's parameter values
    models = {}
    for name in ("jiroa_tx", "jiroa_rx"):
        cfg = AMIParamConfigurator((KIT / f"{name}.ami").read_text())
        cfg.sim_corner = corner                           # picks each Format Corner value
        init = AMIModelInitializer(cfg.input_ami_params, info_params=cfg.info_ami_params)
        init.channel_response = list(h)                   # through the setters: it sets row_size
        init.bit_time = UI
        init.sample_interval = ts
        model = AMIModel(str(KIT.resolve() / f"{name}.so"))   # a path with a slash: ctypes never searches
        model.initialize(init)
        if '"ok"' not in model.ami_params_out:            # every call says "ok" or its error
            raise RuntimeError(f"{name}: {model.msg}")
        models[name] = model
    # 3. GetWave, one call each (pyibis-ami's clock times are right only then): the stimulus (+-0.5 a
    #    UI) through the transmitter, the convolution with the impulse, the receiver
    x = np.repeat(np.asarray(bits, dtype=float) - 0.5, spu)
    src, _, _ = models["jiroa_tx"].getWave(x, bits_per_call=len(bits))
    pad = np.convolve(src, h * ts)[: src.size]
    y, clocks, _ = models["jiroa_rx"].getWave(pad, bits_per_call=len(bits))
    return np.arange(y.size) * ts, pad, y, clocks
```

Run from the project's root, `run_recipe("build/channel/pkg_channel.s8p", bits, "min")` sends the
bits through the project's own package channel (`make touchstone`); a package team passes its own
Touchstone file and the port numbers of its victim's two ends (`tx_port`, `rx_port`, counted from 1
in the file's order; the ports that `ibis_channel.impulse` loads with the transmitter's buffer,
`tx_ports`, and with the receiver's, `rx_ports`, default to the project's file: TA1 TV TA2 TCK, then
RA1 RV RA2 RCK). A simulator that builds `h` itself from `jiroa.ibs` replaces step 1; its impulse
should agree with `ibis_channel.impulse`'s, which is also the impulse of the `[AMI Test Configuration]`
blocks (`testcfg/impulse_tt.txt`).

**ibis_channel.py** (the simulator's part; its docstring has the equations) linearises both buffers as
an LTI channel simulation does: the transmitter is a Thevenin source whose levels and impedance come
from the V-T tables' end levels into their two fixtures (50 and 100 ohm to 0 V: a level into R is
`E R / (Rs + R)`), its edge the shape of the first `[Rising Waveform]`, its C_comp across the pin, the
same load on every transmitter port; the receiver is its C_comp and the slope of its `[GND Clamp]` at
the middle of Vinl and Vinh (the termination) on every receiver port. The Touchstone file's S-matrix
(scikit-rf) is solved with those loads at each of its frequencies, the Norton current `E / Rs` into
the transmitter's port; the step through the buffer's edge comes from an inverse FFT on a 1 ps grid and
is differenced at `ts`. The transmitter's linear source at typ / min / max: Rs = 289 / 476 / 227 ohm,
levels -1.287 / +1.166, -1.351 / +1.301 and -1.249 / +1.156 V (the levels into 50 ohm, as the V-T tables
give them, -0.190 / +0.172, -0.129 / +0.124 and -0.226 / +0.209 V). The I-V tables are not lines
(below): pyibis-ami's `zout` of the same file, the mean of the
two tables' slopes at 0 V, is 743 ohm at typ; the C++ model's source impedance
`1/(drv_f_hz drv_cs_f) + drv_rsw_ohm` (980 ohm at tt) is the charge that a pump dumps per period,
another quantity, with its own levels `+-drv_vs_v`: their swings into 50 ohm differ by 3.0 / 2.5 / 1.1 %
at tt / ss / ff (the `.ibs` buffer's the larger), and their asymmetries have opposite signs (the
model's, fitted on the charge of whole drives, makes a one the stronger; the tables' levels, read on the
middle of each drive, a zero).

`check-ami -m jiroa_rx --tol-ir 1 --tol-wave 1e-9 build/model/ami/jiroa.ibs` (and `-m jiroa_tx`) runs
the `[AMI Test Configuration]` blocks: the receiver's AMI_Init on the package channel's impulse
(`Statistical`) and GetWave on its output (`Time_domain`), the transmitter's GetWave on a PRBS7
stimulus, each against golden data that `ami_ref.py` computed at generation time (tolerances: 1 V/s on
an impulse of about 1e9 V/s peak, 1e-9 on waveforms of about 0.5; the golden files hold 13 digits).

## What each library does

**jiroa_tx** (AMI_Init returns the impulse unchanged; `Init_Returns_Impulse False`). GetWave reads the
symbol of UI k as the sign of the stimulus at the first sample at or after the middle of that UI (`+1`
one, `-1` zero, `0` idle when the stimulus is exactly 0) and writes, in units of the stimulus,

    y(t) = sum_k (a_k / 2 + |a_k| drv_asym) d(t - k UI - latency)

`d` is `Driver::split_drive_integral`'s drive: the buffer draws the faster of a drive's two edges (a
ramp of `b = min(drv_edge_s, drv_edge_end_s) / 0.8`, the start at every corner's fit), and `d` has what
is left of the model's drive `r` (`Driver::pulse`): a start ramp of `sqrt((drv_edge_s/0.8)^2 - b^2)` at 0
and an end ramp of `sqrt((drv_edge_end_s/0.8)^2 - b^2)` at `drv_width_s` (the faster one an ideal step).
Convolved with the buffer's ramp, `d` is `r`'s faster edge exactly and its slower edge with the same 50 %
point and second moment (the variances of convolved ramps add), rounded at the corners where `r` is
linear. A one drives at `0.5 + drv_asym` of the unit, a zero at `-0.5 + drv_asym`, the gap and an idle
line at 0: 0 is the receiver's threshold (the offset loop trims every slicer to the idle line,
docs/interfaces.md). Each sample is the mean of `y` over its interval `[n ts, (n+1) ts)`, so that the
simulator's convolution of held samples with `h` keeps a drive's sub-sample timing at any sample
interval. `latency = max(UI, UI/2 + 2 ts + start ramp / 2)` makes the layer causal at any block length;
it is a pure delay (the buffer's own delay from the bench clock's edge, `drv_delay_s`, is in its V-T
tables). The gap and the asymmetry are not LTI in the stimulus, so a statistical (Init-only) analysis
sees this transmitter as its buffer alone, a full-width NRZ source: run the time-domain flow.

**jiroa_rx** (`Init_Returns_Impulse True`). The front end's one pole (integrated exactly for an input
linear between samples), its delay (linear interpolation between samples) and the slicer's Gaussian
aperture (sampled at TS, delayed by its half width so that it is causal), the same filter in AMI_Init
(on every row of the impulse matrix) and in GetWave (state kept between calls). The output is the
slicer's input less its trip point: the offset loop trims every slicer to the idle front-end output
(docs/interfaces.md), so the threshold is 0 (the trim's residual, under one code, is not here).
Sampling: from UI `rx_ignore_ui` on, for `rx_train_ui` UIs, it keeps the smallest |y| in each phase bin
(one a sample) and then samples at the bin whose smallest |y| is the largest, as the model's own best
delay code is the one of the largest worst-case margin; `clock_times` holds (instant - UI/2) for each
UI, with the phase in effect when that instant passes (the middle of the UI before the training ends),
`sample_phase_ui` (Usage Out) the trained instant within the UI. The receiver adds no noise.

Both: reentrant (no file or environment read at run time; each instance holds its own state and
strings). Each library has one global, its table of live instances (ami_common.hpp `Instances`): the
handle AMI_Init gives is an id in it, not a pointer, and ids are never reused, so that AMI_GetWave or
AMI_Close on a closed, unknown or the other library's handle is answered with an error instead of
touching freed memory. It is guarded by a std::atomic_flag spin lock (no pthread dependency), held only
to find, add or remove an entry, so instances run in parallel; a second AMI_GetWave on the same
instance while one runs is refused. Any sample interval from 2 to 1e5 samples a UI, not a whole fraction
of the UI either, and any impulse and block length (a short impulse is filtered as far as it goes and
the message says so). Every error is returned as text: `msg` of AMI_Init (never NULL) and the
`status` of `AMI_parameters_out` (GetWave has no msg); the wave is then left as it was. Numbers in
messages are in their shortest exact form (`-1e-12`). A parameter value must be a plain decimal number
as the C locale writes it (`-1.5e-12`): a quoted value (`"3.6"`: these models have no string In
parameters), hex, a leading `+`, spaces, a decimal comma or inf/nan text is an error naming the
parameter. Every pointer returned stays valid until the next call on that instance or AMI_Close. A
failed AMI_Init still returns a handle, which GetWave answers with the error and AMI_Close frees.
AMI_Close returns 1 when it closed a live instance and 0 for NULL or a closed or unknown handle, so a
second AMI_Close is harmless; GetWave on a closed handle says so in its status.

## Parameters

The values are `.ami` parameters, `Format Corner typ slow fast` = tt ss ff, written by gen_ibis.py from
the three runs' `model/params.txt` (and `drv_asym` from the `.ibs` levels of the same runs): the
libraries then hold no corner and read no file, the simulator's corner picks the values as it picks the
`.ibs` columns, and the `.ami` file and the tables it stands beside come from the same runs.

| parameter | library | unit | meaning (docs/interfaces.md's key of the same name, where there is one) |
|---|---|---|---|
| `drv_asym` | tx | unit | the buffer's levels' asymmetry about the gap's 0 V, `(V_hi + V_lo) / (2 (V_hi - V_lo))` of its levels into 50 ohm (the V-T tables' end levels): -0.0246 / -0.0094 / -0.0193 at typ / min / max; below 0.5 in size |
| `drv_edge_s` | tx | s | 10-90 % time of each drive's start |
| `drv_edge_end_s` | tx | s | 10-90 % time of each drive's end |
| `drv_width_s` | tx | s | one drive's width between its 50 % points, at most one UI; the rest of the UI is the gap |
| `fe_gain` | rx | V/V | the front end's low-frequency gain |
| `fe_pole_hz` | rx | Hz | its dominant pole |
| `fe_delay_s` | rx | s | its delay beyond the pole, at most 4 UI |
| `slc_aperture_width_s` | rx | s | 10-90 % width of the slicer's Gaussian aperture (0: none), at most one UI |
| `rx_ignore_ui`, `rx_train_ui` | rx | UI | when the sampling phase is trained (64, 256) |
| `status` (Out) | both | text | `ok`, or the error of the last call |
| `sample_phase_ui` (Out) | rx | UI | the sampling instant within the UI |

The model's `drv_vs_v`, `drv_asym_v`, `drv_delay_s` and the source impedance are not AMI parameters:
the levels, the impedance and the delay are the buffer's (`.ibs`).

Reserved parameters (Usage Info, for the simulator to apply; the libraries add neither): `Rx_Noise`
Gaussian 0, 5.12 mV at the decision point (the model's assumption of 1 mV rms at the pad, times
fe_gain at tt); `Rx_Rj` 2 ps rms of each sampling instant (the model's assumption, the specification's
stretch row); `Rx_Receiver_Sensitivity` slc_sens_v of the tt fit (6.04e-5 V at tt); `Ignore_Bits` 320. These
are model assumptions, not measurements (ngspice's transient is noiseless).

## The IBIS file

`jiroa.ibs` (IBIS 7.2, typ/min/max = tt/ss/ff), component `jiroa`, pins TX (model jiroa_tx, Output),
RX (jiroa_rx, Input), GND. The package's R, L and C are 0: the package is the channel (the project's
own is channel/pkg_channel.spice, pads included). pyibis-ami's `IBISModel` parses it with no warning
(tests/test_ami.py). What it holds:

- **jiroa_tx [Pulldown] / [Pullup]**: the driver's current while a pump drives a zero / a one, against
  the line held at -VDD .. +VDD (benches/blocks/drv_iv.cir: the driver with the stimulus of
  drv_levels.cir, its line held by a DC source behind the 200 fF pad capacitance, the current averaged
  over the flat part of each drive, whose times come from the run's own drv_delay_s, drv_width_s and
  edges), less the [GND Clamp]'s current at the same voltage. References 0 V: the driver is
  ground-referenced. Eleven rows at multiples of 1.8 V; the min and max columns are NA where that grid
  lies beyond the corner's own held range (+-1.71 V at ss). The tables are not lines: near 0 V the
  zero's drive hardly moves with the line (1.29 kohm of slope between -0.18 and +0.18 V at tt), the
  one's does (245 ohm).
- **jiroa_tx [GND Clamp]**: the pin's DC current with both drives off (IDLE high, benches/blocks/
  drv_off.cir's sweep of -VDD .. +VDD), 41 rows: the off drive switches' junctions, which conduct below
  about -0.6 V (-47.6 mA at -1.35 V at tt), and their leakage. There is no [POWER Clamp]: above 0 V
  the pin draws under a nanoampere up to VDD.
- **jiroa_tx C_comp**: the pin's capacitance with both drives off, -Im(Y)/(2 pi f) at 1 GHz
  (drv_off.cir's .ac, flat within 2 % from 100 MHz to 5 GHz): 56.6 / 62.2 / 53.1 fF at tt / ss / ff, the
  pumps' drive
  switches and their wiring (the 200 fF pad and ESD are the channel's). The C++ model's Channel leaves
  it out (its source is a real impedance).
- **jiroa_tx [Ramp], [Rising Waveform], [Falling Waveform]**: two fixtures of each edge, 50 and 100 ohm
  to 0 V. Each waveform starts at the level that the [Pulldown] (or [Pullup]) and [GND Clamp] tables
  give into its fixture (the tables as written, solved against the fixture's line) and ends at the
  other's, along the drive's faster edge as the model fits it from the same run (a ramp of
  `min(drv_edge_s, drv_edge_end_s) / 0.8` whose middle lies `drv_delay_s` after the table's 0, the bench
  clock's edge), every 2 ps; [Ramp] its 20-80 % into 50 ohm.
- **jiroa_tx [Temperature Range], [Voltage Range]**: 25 / 110 / 0 C and 1.8 / 1.71 / 1.89 V (the
  corners' own, from each run's header and params.txt); jiroa_rx the same.
- **jiroa_rx**: C_comp = fe_cin_f (beyond the channel's pad); [GND Clamp] the termination as fitted,
  `I = (V - fe_lift_v) / fe_rin_ohm` (a line through the fit of return_loss.cir and fe_idle.cir, not a
  sweep); Vinl/Vinh a nominal +-5 mV about fe_lift_v, for tools that need them (the decision is the AMI
  model's).

What it does not hold: the I-V tables span -VDD .. +VDD only (IBIS asks for -VDD .. 2 VDD; the line of
a ground-referenced driver never leaves +-0.4 V in the lane); below about -0.6 V the drive's tables
hold what is left of two currents of tens of mA (the junctions of the nodes that a drive pulls below
ground, which grow with temperature), so there the ss column (110 C) is not the weakest and the
tables are not characterised to better than about 1 mA; the receiver's input is a line, not a sweep;
no [Composite Current], no ISSO tables, no package (the channel is the user's).

Generated by

    python3 model/ami/gen_ibis.py --run tt=DIR_tt --run ss=DIR_ss --run ff=DIR_ff [--name C=TEXT ...]

where DIR_C is a blocks bench run's corner folder (`signoff sim signoff/jiroa.toml blocks --corner C
--out $RUNS/kit_C` writes it as `$RUNS/kit_C/spec/blocks/C`); it holds model/params.txt,
char_drv_iv/drv_iv.txt, char_drv_off/drv_off_ac.txt and drv_off_dc.txt, header.spice and command.log
(the blocks bench runs drv_iv.cir and drv_off.cir; `python3 benches/jiroa_bench.py ibis` runs them alone).
It also writes the recipe test's cases, tests/cases/ami_kit_params_C.txt (each run's params.txt) and
ami_kit_tx_swing.txt (each run's tx_swing_mvpp). The committed files were generated from the blocks
bench's runs $RUNS/kit_tt/spec/blocks/tt, $RUNS/kit_ss/spec/blocks/ss and
$RUNS/kit_ff/spec/blocks/ff (`signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/kit_C` on
these sources: schematics with the extracted front end).

## Figures

**The recipe as written** (tests/test_ami.py
`test_recipe_as_written_gives_the_cpp_models_eye_and_the_corners_swing`,
`python3 -m pytest -s tests/test_ami.py -k recipe` prints them): channel/gen_touchstone.py's file of the
package channel, `run_recipe` at each corner, PRBS7 (600 bits, the neighbours idle, noiseless, 32 samples a
UI), the eye after the receiver (the front end's output through the aperture, as shipped) by
benches/meas.py `eye`, against the C++ model's front-end output (`jiroa_model pad` on the same run's
params.txt, its own Channel and Driver on its 1 ps grid, no aperture); the far-end swing of the pad's
waveform for tx_swing.cir's runs of 16 bits (settled ones minus settled zeros, 4 UI windows) against
the corner's `tx_swing_mvpp` of the same run (the transistors' far-end swing through the same
channel). From the model (both sides), on the kit generated from those runs.

| corner | RX eye, recipe: height, width | C++ model: height, width | difference | far-end swing, recipe | tx_swing (transistors) | difference |
|---|---|---|---|---|---|---|
| typ (tt) | 963.8 mV, 0.9732 UI | 931.8 mV, 0.9740 UI | +3.43 %, -0.08 % | 202.1 mVpp | 202.8 mVpp | -0.33 % |
| min (ss) | 651.3 mV, 0.9416 UI | 636.8 mV, 0.9396 UI | +2.28 %, +0.21 % | 182.0 mVpp | 182.8 mVpp | -0.42 % |
| max (ff) | 1066.9 mV, 0.9872 UI | 1062.7 mV, 0.9896 UI | +0.39 %, -0.25 % | 186.3 mVpp | 187.8 mVpp | -0.78 % |

The test holds each eye within 5 % of the C++ model's and each swing within 10 % of its tx_swing; the
receiver trains one sampling instant a UI (600 clock times).

The recipe's eye lies above the C++ model's by 0.4 to 3.4 %: its buffer's levels (the drive's I-V
tables into the line) differ from the model's Thevenin fit by a few %, its source impedance is the V-T
fixtures' (289 ohm at tt, not the model's 980), and its transmitter carries C_comp (without it,
typ's difference is +4.10 %, min's +3.23 %, max's +0.96 %).

**The split alone** (the C++ model's own driver as the buffer: `jiroa_model impulse` through the
model's start ramp, `ami_ref.model_impulse`, the same terminations; `python3 model/ami/eye_compare.py
--params RUN/model/params.txt --bits 600`), which shows the libraries' equations against the model's
with nothing of the `.ibs` in between:

| corner | C++ model: height, width | AMI, no aperture | difference | AMI with the aperture |
|---|---|---|---|---|
| tt | 931.8 mV, 0.9740 UI | 934.8 mV, 0.9736 UI | +0.32 %, -0.04 % | 930.6 mV, 0.9731 UI |
| ss | 636.8 mV, 0.9396 UI | 637.2 mV, 0.9390 UI | +0.06 %, -0.06 % | 630.0 mV, 0.9378 UI |
| ff | 1062.7 mV, 0.9896 UI | 1063.3 mV, 0.9895 UI | +0.05 %, -0.01 % | 1059.9 mV, 0.9892 UI |

(on tests/cases/ami_kit_params_C.txt, the same runs' fits; the receiver without the aperture, as the C++
model's front-end output has none, and with it as shipped).

tests/test_ami.py holds this comparison within 5 % on the hand-written case tests/cases/model_params_tt.txt
(no corner's fit), at 32 and 23.7 samples a UI, and on a copy of it with a hand-over gap, an asymmetry
and an end faster than its start (the buffer then draws the end's edge).

Fuzz (`fuzz_ami.py`, tests/test_ami.py): **800 cases, seed 1**, both libraries, in a subprocess: malformed
parameter strings (among them quoted, hex, `+`-signed, comma and inf/nan values and spaces inside a
quoted value; spaces around a value, which are valid), absurd sample intervals and bit times, empty,
short, NULL and non-finite impulses, empty, negative, NULL and non-finite GetWave blocks, a NULL handle,
and the handle's life: a second AMI_Close, GetWave after AMI_Close, AMI_Close(NULL), a handle never
made and the other library's handle. With `--locale de_DE.UTF-8` (the test builds it and sets LOCPATH),
390 of the cases, drawn, ran under that locale and again in "C", with every string, wave and clock
handed back compared. Every case got a message (an error where it had a defect, `ok` where not), none
crashed, the two locales agreed: 0 failures (469 cases with a defect, with the transmitter's four
parameters of these sources).

## Not modelled

- The statistical flow of the transmitter (the gap is not LTI: see above); crosstalk in GetWave
  (the simulator adds the aggressors' waves; AMI_Init filters every row it is given).
- The drive's own shape beyond its fitted trapezoid (the transistors' drive peaks and then falls as CS
  empties: cells/grs_pump.md); the I-V tables' nonlinearity in the recipe, which linearises the buffer.
- The front end's nonlinearity, the trim's residual offset, the slicers' kickback and memory, the
  forwarded clock's own path (the sampling phase is trained on the output instead), and everything
  model/README.md lists as not modelled.
- The shared package supply: the shipped per-lane model does not include it. jiroa_tx.so and
  jiroa_rx.so are one lane on an ideal supply and ground; the supply's bounce, the transmitters' and
  receivers' supply current and the ground return are not in the kit (the C++ model's SupplyBus has
  them for the 16-bit bus, model/README.md; the package team's own power-integrity model would bring
  them to a channel simulation).
