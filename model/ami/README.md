# model/ami: the IBIS-AMI model kit

A transmitter and a receiver AMI library, their `.ami` parameter files and one IBIS file, for package
and board teams to run the lane in their channel simulators. The libraries are a thin `extern "C"`
layer over the C++ model's own classes (model/src/blocks.hpp): `Driver` for the transmitter,
`RxFrontEnd` and `Slicer` for the receiver. The IBIS tables and the `.ami` parameter values come from
the same block simulations as the model's parameters (the blocks bench's run at each corner).

    make ami          # build/model/ami/: jiroa_tx.so, jiroa_rx.so, jiroa.ibs, jiroa_tx.ami, jiroa_rx.ami, testcfg/
    make test         # builds it first; tests/test_ami.py loads both libraries with pyibis-ami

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
| `gen_ibis.py` | reads the three runs, writes the files above | by hand |
| `ami_ref.py` | the libraries' equations again, in numpy: the golden data and the tests' reference | by hand |
| `eye_compare.py` | the eye through the AMI libraries against the C++ model's on the package channel | by hand |
| `fuzz_ami.py` | malformed and absurd input, in its own process | by hand |

## Loading it (pyibis-ami, headless)

```python
import numpy as np
from pyibisami.ibis.file import IBISModel
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

kit = "build/model/ami/"                       # a path with a slash: ctypes never searches for the .so
ibis = IBISModel(kit + "jiroa.ibs")            # parses headless; models jiroa_tx (Output) and jiroa_rx (Input)
ui, ts = 500e-12, 500e-12 / 32                 # any sample interval of at least 2 samples a UI
h = ...                                        # the channel's impulse response, V/s, one row (see below)

def load(name, corner="typ"):                  # typ = tt, min = ss, max = ff
    cfg = AMIParamConfigurator(open(kit + name + ".ami").read())
    cfg.sim_corner = corner                    # picks each Format Corner parameter's value
    init = AMIModelInitializer(cfg.input_ami_params, info_params=cfg.info_ami_params)
    init.channel_response = list(h)            # through the setters: it sets row_size
    init.bit_time = ui
    init.sample_interval = ts
    m = AMIModel(kit + name + ".so")
    m.initialize(init)
    print(m.msg, m.ami_params_out)             # every call says "ok" or its error in (status "...")
    return m

tx, rx = load("jiroa_tx"), load("jiroa_rx")
x = np.repeat(np.random.default_rng(1).integers(0, 2, 1000) - 0.5, 32)    # NRZ stimulus, +-0.5
src, _, _ = tx.getWave(x, bits_per_call=1000)      # one call: pyibis-ami's clock times are right only then
pad = np.convolve(src, h * ts)[: src.size]          # the channel
y, clocks, out = rx.getWave(pad, bits_per_call=1000) # the slicer's input (threshold 0) and its sampling instants - UI/2
```

`check-ami -m jiroa_rx --tol-ir 1 --tol-wave 1e-9 build/model/ami/jiroa.ibs` (and `-m jiroa_tx`) runs
the `[AMI Test Configuration]` blocks: the receiver's AMI_Init on the package channel's impulse
(`Statistical`) and GetWave on its output (`Time_domain`), the transmitter's GetWave on a PRBS7
stimulus, each against golden data that `ami_ref.py` computed at generation time (tolerances: 1 V/s on
an impulse of about 1e9 V/s peak, 1e-9 on waveforms of about 0.5; the golden files hold 13 digits).

### The channel's impulse response

A unit of stimulus is the driver's full swing: the simulator's impulse `h` must be the receiver pad's
response (less its idle level) per unit of stimulus, i.e. per `2 drv_vs_v` volts of the driver's
source EMF behind its source impedance, into the front end's termination. The project's own channel:

    build/model/jiroa_model impulse --params PARAMS --dt TS --n N --out h.txt   # t, through, from TA1, from TA2; V/s per V of EMF

times `2 drv_vs_v` (eye_compare.py and gen_ibis.py do so). It is the model's Channel with the
model's terminations, on its own 1 ps grid, integrated to a step and differenced at `TS`, so any
sample interval gives the same step. A simulator that builds `h` from the `.ibs` buffer includes the
buffer's ramp; the transmitter's GetWave draws the drive's edges (`drv_edge_s`, `drv_edge_end_s`) too, so
there the edge is counted twice (it is about 90 ps 10-90 % at tt): use an impulse of an ideal step.

## What each library does

**jiroa_tx** (AMI_Init returns the impulse unchanged; `Init_Returns_Impulse False`). GetWave reads the
symbol of UI k as the sign of the stimulus at the middle of that UI (`+1` one, `-1` zero, `0` idle when
the stimulus is exactly 0) and writes the source in units of the stimulus:

    y(t) = sum_k (a_k drv_vs_v + |a_k| drv_asym_v) / (2 drv_vs_v) r(t - k UI - latency - drv_delay_s)

with `r` the pump's drive (`Driver::pulse`): `drv_width_s` between its 50 % points, linear edges, and 0
for the rest of the UI, between equal bits too (the pumps' hand-over gap). The gap and the asymmetry
are not LTI in the stimulus, so they are in GetWave only, and a statistical (Init-only) analysis sees
this transmitter as a full-width NRZ source: run the time-domain flow. `latency = max(UI, UI/2 + TS +
ramp/2 - drv_delay_s)` (ramp = drv_edge_s / 0.8) makes the layer causal at any block length.

**jiroa_rx** (`Init_Returns_Impulse True`). The front end's one pole (integrated exactly for an input
linear between samples), its delay (linear interpolation between samples) and the slicer's Gaussian
aperture (sampled at TS, delayed by its half width so that it is causal), the same filter in AMI_Init
(on every row of the impulse matrix) and in GetWave (state kept between calls). The output is the
slicer's input less its trip point: the offset loop trims every slicer to the idle front-end output
(docs/interfaces.md), so the threshold is 0 (the trim's residual, under one code, is not here).
Sampling: from UI `rx_ignore_ui` on, for `rx_train_ui` UIs, it keeps the smallest |y| in each phase bin
(one a sample) and then samples at the bin whose smallest |y| is the largest, as the model's own best
delay code is the one of the largest worst-case margin; `clock_times` holds (instant - UI/2) for each
UI, `sample_phase_ui` (Usage Out) the instant within the UI. The receiver adds no noise.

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
the three runs' `model/params.txt`: the libraries then hold no corner and read no file, the simulator's
corner picks the values as it picks the `.ibs` columns, and the `.ami` file and the tables it stands
beside come from the same runs. (Embedding the parameter files at build time would tie each library
to one corner and the build to the runs.)

| parameter | library | unit | meaning (docs/interfaces.md's key of the same name) |
|---|---|---|---|
| `drv_vs_v` | tx | V | Thevenin level while a pump drives: +drv_vs_v a one, -drv_vs_v a zero; the unit of the stimulus is 2 drv_vs_v |
| `drv_asym_v` | tx | V | level common to ones and zeros while a pump drives (the two drives' asymmetry) |
| `drv_edge_s` | tx | s | 10-90 % time of each drive's start |
| `drv_edge_end_s` | tx | s | 10-90 % time of each drive's end |
| `drv_delay_s` | tx | s | the drive's 50 % start after its UI's start (beyond the layer's latency), at most 4 UI |
| `drv_width_s` | tx | s | one drive's width between its 50 % points, at most one UI; the rest of the UI is the gap |
| `fe_gain` | rx | V/V | the front end's low-frequency gain |
| `fe_pole_hz` | rx | Hz | its dominant pole |
| `fe_delay_s` | rx | s | its delay beyond the pole, at most 4 UI |
| `slc_aperture_width_s` | rx | s | 10-90 % width of the slicer's Gaussian aperture (0: none), at most one UI |
| `rx_ignore_ui`, `rx_train_ui` | rx | UI | when the sampling phase is trained (64, 256) |
| `status` (Out) | both | text | `ok`, or the error of the last call |
| `sample_phase_ui` (Out) | rx | UI | the sampling instant within the UI |

Reserved parameters (Usage Info, for the simulator to apply; the libraries add neither): `Rx_Noise`
Gaussian 0, 5.15 mV at the decision point (the model's assumption of 1 mV rms at the pad, times
fe_gain at tt); `Rx_Rj` 2 ps rms of each sampling instant (the model's assumption, the specification's
stretch row); `Rx_Receiver_Sensitivity` slc_sens_v of the tt fit (1e-6 V: the aperture bench's search
floor, every input resolved); `Ignore_Bits` 320. These are model assumptions, not measurements
(ngspice's transient is noiseless).

## The IBIS file

`jiroa.ibs` (IBIS 7.2, typ/min/max = tt/ss/ff), component `jiroa`, pins TX (model jiroa_tx, Output),
RX (jiroa_rx, Input), GND. The package's R, L and C are 0: the package is the channel (the project's
own is channel/pkg_channel.spice, pads included).

- **[Pulldown] / [Pullup]**: the driver's current while a pump drives a zero / a one, against the line
  held at -VDD .. +VDD (benches/blocks/drv_iv.cir: eleven copies of the driver with the stimulus of
  drv_levels.cir, each line held by a DC source behind the 200 fF pad capacitance, the current averaged
  over the flat part of each drive, whose times come from the run's own drv_delay_s, drv_width_s and
  edges). References 0 V: the driver is ground-referenced. The min and max columns are NA where tt's
  grid (multiples of 1.8 V) lies beyond that corner's own held range. The tables show what the model's
  Thevenin source leaves out: near 0 V the zero drive's current hardly moves with the line voltage
  (4.2 kohm of slope between -0.18 and +0.18 V at tt), the one drive's does (320 ohm), and the line clamps beyond about -0.9 V.
- **[Ramp], [Rising Waveform], [Falling Waveform]**: the 50 ohm copy of drv_levels.cir (into 50 ohm to
  0 V, the pad's 200 fF across it) over the zero-to-one step at half period 16 and the one-to-zero step
  at 24, from 200 ps before the new drive's 50 % start to its end edge; 20-80 % for the ramp, gap included.
- **jiroa_rx**: C_comp = fe_cin_f (beyond the channel's pad); [GND Clamp] the termination as fitted,
  `I = (V - fe_lift_v) / fe_rin_ohm` (a line through the fit of return_loss.cir and fe_idle.cir, not a
  sweep); Vinl/Vinh a nominal +-5 mV about fe_lift_v, for tools that need them (the decision is the AMI
  model's).
- **jiroa_tx C_comp = 0**: the pump's own output capacitance is not characterised.

Generated by

    python3 model/ami/gen_ibis.py --run tt=DIR_tt --run ss=DIR_ss --run ff=DIR_ff

where DIR_C is a blocks bench run's corner folder (`signoff sim signoff/jiroa.toml blocks --corner C
--out $RUNS/ibis_C` writes it as `$RUNS/ibis_C/spec/blocks/C`); it holds model/params.txt,
char_drv/drv_levels.txt and char_drv_iv/drv_iv.txt (the blocks bench runs drv_iv.cir, and
`python3 benches/jiroa_bench.py ibis` runs it alone). The generator needs `make model` (the impulse of
the test configurations). The committed files were generated from the CI run's blocks bench at each
corner (its build/signoff/jiroa/spec/blocks/C, named in their headers with `--name`); its params.txt,
drv_levels.txt and drv_iv.txt are equal, file for file, to those of the runs below, and the generated
tables and data are byte for byte those generated from them.

## Figures

Eye at the front end's output through the AMI libraries against the C++ model's (`jiroa_model pad`, the
model's FFT on its 1 ps grid), same parameters, same package channel, PRBS7 victim, neighbours idle,
noiseless, both measured by benches/meas.py `eye`; 32 samples a UI; the receiver run without the aperture
(the C++ model's pad output has none), and with it as shipped. From the model (not the transistor lane).

Runs: $RUNS/fe/blocks_tt, blocks_ss, blocks_ff (the blocks bench at each corner, schematic with the
extracted front end: these sources' driver, front end at 0.89 mA, slicer and the characterisation with
its clock-pad and front-end references; the runs from which gen_ibis.py wrote the committed files).
Command: `python3 model/ami/eye_compare.py --params RUN/model/params.txt --bits 600 --aperture`.

| corner | C++ model: height, width | AMI, no aperture: height, width | difference | AMI with the aperture: height, width | sampling phase (no aperture / with) |
|---|---|---|---|---|---|
| tt | 972.0 mV, 0.9763 UI | 969.8 mV, 0.9760 UI | -0.22 %, -0.03 % | 967.6 mV, 0.9757 UI | 0.391 / 0.516 UI (eye's best delay 0.406 UI) |
| ss | 675.0 mV, 0.9456 UI | 673.0 mV, 0.9450 UI | -0.29 %, -0.06 % | 669.2 mV, 0.9442 UI | 0.547 / 0.672 UI (0.562 UI) |
| ff | 1101.0 mV, 0.9906 UI | 1097.6 mV, 0.9903 UI | -0.31 %, -0.04 % | 1095.9 mV, 0.9902 UI | 0.234 / 0.328 UI (0.250 UI) |

At a sample interval that is no whole fraction of the UI (23.7 samples a UI, tt, the fit of the
previous pump): 848.3 mV, 0.9751 UI (-1.07 %, -0.13 %: the AMI eye is read between coarser samples;
not rerun on these fits). The with-aperture phase is later by
the aperture's causal delay (4 samples, 62.5 ps, at tt and ss; 3 at ff). tests/test_ami.py holds the same comparison
within 5 % on the hand-written case tests/cases/model_params_tt.txt (which is no corner's fit) and on a
copy of it with a hand-over gap and an asymmetry, at 32 and 23.7 samples a UI.

Fuzz (`fuzz_ami.py`, tests/test_ami.py): **800 cases, seed 1**, both libraries, in a subprocess: malformed
parameter strings (among them quoted, hex, `+`-signed, comma and inf/nan values and spaces inside a
quoted value; spaces around a value, which are valid), absurd sample intervals and bit times, empty,
short, NULL and non-finite impulses, empty, negative, NULL and non-finite GetWave blocks, a NULL handle,
and the handle's life: a second AMI_Close, GetWave after AMI_Close, AMI_Close(NULL), a handle never
made and the other library's handle. With `--locale de_DE.UTF-8` (the test builds it and sets LOCPATH),
390 of the cases, drawn, ran under that locale and again in "C", with every string, wave and clock
handed back compared. Every case got a message (an error where it had a defect, `ok` where not), none
crashed, the two locales agreed: 0 failures (470 cases with a defect).

## Not modelled

- The statistical flow of the transmitter (its drive is not LTI: see above); crosstalk in GetWave
  (the simulator adds the aggressors' waves; AMI_Init filters every row it is given).
- The front end's nonlinearity, the trim's residual offset, the slicers' kickback and memory, the
  forwarded clock's own path (the sampling phase is trained on the output instead), and everything
  model/README.md lists as not modelled.
- The driver as the IBIS tables show it (a current-source-like zero drive) is in the `.ibs`, not in the
  libraries, which carry the model's Thevenin drive.
- The shared package supply: the shipped per-lane model does not include it. jiroa_tx.so and
  jiroa_rx.so are one lane on an ideal supply and ground; the supply's bounce, the transmitters' and
  receivers' supply current and the ground return are not in the kit (the C++ model's SupplyBus has
  them for the 16-bit bus, model/README.md; the package team's own power-integrity model would bring
  them to a channel simulation).
