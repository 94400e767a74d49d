# grs_pump: one charge pump of the GRS transmitter

Ports (netlist order): `PRE PREB DPOS DNEG LINE VDD VSS`.

The charge pump of Turner et al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach
Chip-to-Chip Interconnects", Section VI.A (Fig. 5). Two of them, driven by two `grs_predrv`, make the
transmitter (`netlists/grs_tx.spice`): pump A drives E while CK is high, pump B drives O while CK is low.

## Topology

| device | between | gate | phase |
|---|---|---|---|
| CS (cap_mim_m3_1) | CTOP (c0) – CBOT (c1) | | storage capacitor |
| M5 pfet_01v8 | CTOP – VDD | PREB | pre-charge |
| M0 nfet_01v8 | CBOT – VSS | PRE | pre-charge |
| M1 nfet_01v8 | CBOT – VSS | DPOS | positive drive |
| M4 nfet_01v8 | CTOP – LINE | DPOS | positive drive |
| M3 nfet_01v8 | CTOP – VSS | DNEG | negative drive |
| M2 nfet_01v8 | CBOT – LINE | DNEG | negative drive |

Pre-charge charges CS toward VDD. Positive drive puts CS between ground (CBOT) and LINE (CTOP): CS dumps
its charge into the line, which goes positive. Negative drive puts CS between ground (CTOP) and LINE
(CBOT): CBOT and the line go below ground.

How it works (Turner et al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach Chip-to-Chip
Interconnects", Section VI.A): the pump's output current is f·CS·(VDD − V_line), a source behind
1/(f·CS) plus the switches' resistance RS; CS is sized for the line amplitude, the switches so that the
charge reaches the line within the drive. Here f = 2 GHz: each of the two pumps of grs_tx dumps CS once a
1 GHz period, on opposite phases. Each drive is an exponential dump with the time constant
(RS + 50 Ω)·CS, 130..170 ps at tt (RS from the switches' triode resistance to their resistance in
place, below), inside a drive of about 400 ps: M4 (M3) starts in saturation with
CTOP at VDD (its drain-source voltage is then above its gate overdrive; reasoned from the node voltages,
not read from the device) and enters triode as CS empties, and CS keeps 0.32 V of its 1.77 V at the end
of a drive at tt (0.47 V of 1.51 V at ss, 0.15 V of 1.93 V at ff; these with the pre-charge at
48 / 24 µm, the design bench's figures; on the committed 40 / 20 µm CS swings 1.69 → 0.23 V at tt and
1.35 → 0.35 V at ss, 1.90 → 0.11 V at ff, by a probe of benches/blocks/tx_idle.cir, cells/grs_predrv.md). The swing therefore follows CS and VDD
(tables below): nearly as an ideal pump at ff, half as much at tt, and at ss, where the pre-charge
window limits how far CS charges, the switches' and pre-charge's speed still shares in it. The previous
version (CS 3 pF, M3/M4 5.0/5.8 µm held in saturation) set the line
current with the switches and gave ±74 / ±99 / ±133 mV at ss / tt / ff whatever CS was
(docs/notes/tx-pump-swing-set-by-switches.md).

Back-termination: none. The pump is a source behind 1/(f·CS) + RS, about 1 kΩ against the line's 50 Ω,
and the receiver terminates the line to ground. The eye through the package channel is open
0.96..0.99 UI at every corner (figures below), so nothing asks for a termination at the transmitter.

IDLE: grs_predrv holds both drive gates low while IDLE is high (netlists/grs_tx.spice); the pre-charge
goes on, so CS stays charged and the first drive after IDLE falls is a full one. The pump itself then
draws no charge (CS is never emptied), so the predriver carries an idle load: a replica of CS that it
charges and empties into ground on the pump's phases while IDLE is high, so that the driver's supply
current does not step when IDLE falls (cells/grs_predrv.md, section Idle load; it sits in the predriver
because this cell's ports are locked: Blocks, grs_pump). Measured on benches/blocks/tx_idle.cir (the
blocks bench, figures below): the idle current is within 1.0 / 4.4 / 1.7 % of the mission current at
tt / ss / ff (0.74 mA against 3.19 mA at tt before), and the far end rests at the front end's idle lift
with 0.01..0.02 mV peak to peak while idle.

## Sizes and why

- **CS = 0.64 pF** (17.8 × 17.8 µm, 317 µm²; the kit's model gives 0.644 / 0.726 / 0.568 pF at tt / ss /
  ff, `fit_drv_cs_f` of the blocks bench). First estimate: a long run of ones carries 2 mA into the far
  end's 50 Ω for ±100 mV (200 mVpp), so 2 GHz · CS · (1.8 − 0.1) V ≈ 2 mA: CS ≈ 0.6 pF. Simulated: 17.8 µm
  gives 203 mVpp at tt on the design bench (tables below) and on the blocks bench with the pre-charge at
  48 / 24 µm, 196 mVpp with the committed 40 / 20 µm ($RUNS/tx/blocks_tt).
- **M4, M1, M3, M2 = 12 µm each** (L 0.15, 3 fingers): the drive switches. Their triode resistance at full
  gate drive (an operating point of the device alone, 20 mV across it at the drive's middle: source at
  +0.15 V for M4, −0.3 V for M2) is 83 + 76 = 159 Ω for the positive path (M4 + M1) and 76 + 67 = 142 Ω for
  the negative one (M3 + M2) at tt; 219 / 190 Ω at ss, 130 / 121 Ω at ff ($RUNS/pump/ron_C). With the line's
  50 Ω that is a dump time constant of about 0.64 pF × 200 Ω ≈ 130 ps at tt against the ~400 ps drive:
  most of the charge reaches the line, and the swing moves with CS. Wider switches dump more (16 µm with
  a predriver to match: +7 % swing at tt for 0.06 pJ/b more, $RUNS/pump/s6_tt m2 against m1) but load the
  predriver; narrower ones (8 and 10 µm, with CS of 0.73..0.8 pF) left 0.45..0.67 V in CS at the end of a
  drive at tt ($RUNS/pump/s3_tt, s5_tt), where the swing follows the switches again. Equal sizes for both polarities: the
  settled far-end levels sit at +136 / −68 mV about the front end's idle lift of +34 mV at tt (±102 mV;
  `tx_far_one_mv`, `tx_far_zero_mv` of the blocks bench), so no polarity needs the larger switch that the
  saturated design did.
- **M5 = 40 µm pfet (10 fingers), M0 = 20 µm (5 fingers)**: pre-charge, in the window that the predriver
  leaves (cells/grs_predrv.md). At ss the pre-charge is the tighter of the two phases, and the switches'
  size trades the slow corner's swing against the predrivers' energy, which is mostly these gates and the
  gates that drive them. Measured on the tx_idle and tx_swing decks (design runs $RUNS/tx/v_NAME/C, the
  predriver's PREB NAND3 and PRE inverter scaled with them; energy of the driver at tt, swing at ss):

  | M5 / M0 | predriver scaled | driver pJ/b at tt (pumps + predrivers) | tx_swing at tt / ss |
  |---|---|---|---|
  | 48 / 24 µm (e0, before) | | 2.878 (1.869 + 1.009) | 203.7 / 187.9 mVpp |
  | 40 / 24 µm (e4) | PREB only (14, 9 µm) | 2.782 (1.822 + 0.961) | 198.9 / 181.9 mVpp |
  | **40 / 20 µm (e1, kept)** | PREB and PRE (14, 9, 7 µm) | 2.728 (1.797 + 0.931) | 196.1 / 176.7 mVpp |
  | 40 / 20 µm (e2) | as e1, and the drive NOR2s' pfets 10 → 8 µm | 2.667 (1.762 + 0.905) | 191.5 / 170.7 mVpp |
  | 36 / 18 µm (e3) | PREB and PRE (12, 8, 6 µm) | 2.603 (1.726 + 0.877) | 188.3 / 164.1 mVpp |

  Each step saves about 0.013..0.016 pJ/b at tt for each mVpp that the slow corner loses: half of the
  saving is the pumps' (a smaller swing carries less charge), half the predrivers'. 40 / 20 µm was kept:
  it leaves 17 mVpp (10 %) above the row's 160 at ss, where e3 leaves 4 and e2 11, and its driver current
  stays flat (5.38 % at ss, 3.01 % at ff against the row's 10 %, $RUNS/tx/v_e1c/ss, $RUNS/tx/v_e1f/ff).
  An earlier attempt at 40 / 20 µm, with CS at 0.73..0.8 pF and a lighter pre-charge start path, had
  left CS half charged at ss (docs/notes/tx-precharge-slow-corner-swing.md); with CS at 0.64 pF and the
  start path kept (NOR2 pull-downs 6 µm, the PREB stack 9 µm) the window still charges CS at ss.
  M0 is the standard-Vt nfet_01v8, not lvt: it is the device whose gate sits at 0 V while CBOT is below
  ground in a negative drive, the paper's main leakage path (its higher-threshold choice). No lvt device
  is used in this cell.
- **Wire loads** (estimated, 0.2 fF/µm): Cw_LINE 10 fF (50 µm from the pump to the pad), Cw_CTOP 15 fF
  (75 µm), Cw_CBOT 18 fF (65 µm of wire plus the bottom plate's area capacitance to the substrate,
  317 µm² of met3 at about 0.015 fF/µm² = 5 fF, which the kit's MIM model leaves out). c1 (CBOT) is meant
  to be the bottom plate: CBOT swings least (within 0.52 V of ground), so its substrate capacitance costs
  least. CBOT's lowest point is −0.43 / −0.47 / −0.51 V at ss / tt / ff (design bench): the n+ junctions on
  CBOT stay short of forward conduction. Every geometry was simulated at the three sign-off corners; the
  finger widths (4 µm) are among those the previous version used.

## Figures

### The blocks bench on the committed sizes (the transmitter's schematics, the front end's extraction; runs $RUNS/tx/blocks_C, C = tt, ss, ff)

`signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/tx/blocks_C`: M5/M0 40 / 20 µm, the
predriver's idle load in place.

| corner | tx_swing_mvpp (row: 160..240) | far end ones / zeros (against GRET) | near-end pad ones / zeros | driver_current_dev_pct (row: at most 10) | model's pad eye (rows model_eye_*_blocks) | drv_rsw_ohm |
|---|---|---|---|---|---|---|
| tt | **195.5 mVpp** | +131.4 / −64.1 mV | +149.0 / −80.6 mV | 4.50 % | 201.9 mV × 0.965 UI | 205 Ω |
| ss | **176.4 mVpp** | +117.7 / −58.7 mV | +131.1 / −71.5 mV | 5.38 % | 161.5 mV × 0.946 UI | 338 Ω |
| ff | **181.0 mVpp** | +127.7 / −53.4 mV | +144.1 / −69.7 mV | 3.02 % | 218.0 mV × 0.980 UI | 135 Ω |

The idle state (benches/blocks/tx_idle.cir: the driver's supply current, predrivers and pumps, over 16
periods with IDLE high and 63 periods of PRBS7 after it falls; the far end against GRET over the idle
window):

| corner | tx_idle_ma | tx_mission_ma | step (mission − idle) | tx_idle_step_pct | before (no idle load, $RUNS/tx/base_idle_C) | far end idle, level / peak to peak |
|---|---|---|---|---|---|---|
| tt | 3.062 mA | 3.031 mA | −0.031 mA | **1.0 %** | 0.735 against 3.192 mA: 77.0 % | 31.05 / 0.011 mV |
| ss | 2.628 mA | 2.517 mA | −0.111 mA | **4.4 %** | 0.713 against 2.700 mA: 73.6 % | 28.81 / 0.016 mV |
| ff | 3.212 mA | 3.266 mA | +0.054 mA | **1.7 %** | 0.781 against 3.391 mA: 77.0 % | 33.61 / 0.010 mV |

The idle level is the front end's idle lift (fit_fe_lift_v 31.05 / 28.81 / 33.61 mV) and its peak to
peak the running pre-charge's coupling through the off switches: the idle load, in the predriver, does
not touch the line (0.013 / 0.018 / 0.012 mV peak to peak before, $RUNS/tx/base_idle_C, with the
front end's schematic). A negative step: the idle load draws a little more than the mission; the slow
corner's 4.4 % is the smaller swing of the 40 / 20 µm pre-charge (0.5 % with 48 / 24 µm, $RUNS/tx/v_r7/ss).
Per clock period about the change (means over 1 ns from a CK rising edge, read from the same runs'
tx_idle.txt with meas.supply_step): 3.07, 3.13, **2.11**, 2.93, 3.10 mA at tt for the periods from 28.52,
29.52, 30.52, 31.52 and 32.52 ns (IDLE falls at 30.27 ns); 2.63, 2.66, **1.84**, 2.28, 2.56 mA at ss; 3.22,
3.32, **2.33**, 3.25, 3.31 mA at ff. The mean does not step, but the first period after IDLE falls draws
about one pump's charge less: IDLE fell in pump B's drive window, so B's first drive is short (it starts
when IDLEB rises) and its restore in that period small, while the idle loads' last charges fell in the
period before (reasoned from the phases; the nodes were not written apart). The same transient was
there before, on top of the step (2.21 mA in the first UI after IDLE fell, docs/notes/tx-idle-supply-step.md).
The driver's energy per bit before and after is in cells/grs_predrv.md (Figures).

The model's pad eye falls with the swing (208.8 / 173.7 / 220.4 mV at tt / ss / ff before); the rows
ask at least 50 mV and 0.55 UI. The timing margin at 1e-12 (a stretch row of the model) reads 0.330 /
0.213 / 0.260 UI at tt / ss / ff (0.331 / 0.214 / 0.261 before: the slow corner missed the stretch row
before too).

### The blocks bench on the previous sizes (M5/M0 48 / 24 µm, no idle load; runs $RUNS/pump/blocks_C, C = tt, ss, ff)

benches/blocks/tx_swing.cir: grs_tx_drv (IDLE low) into the package channel (channel/pkg_channel.spice,
pads included) and the receiver front end fe_wired at the far end; 16-bit runs of ones and zeros; the
swing is settled ones minus settled zeros over the last 2 ns of each run at the far-end termination
(v(rv) − v(gret); meas.settled_swing, two runs of each polarity within 1 % of the swing).

| corner | tx_swing_mvpp (row: 160..240) | settled ones / zeros at the far end (against GRET) | the front end's idle lift | near-end pad, ones / zeros | driver_current_dev_pct (row: at most 10) |
|---|---|---|---|---|---|
| tt | **203.4 mVpp** | +135.4 / −68.0 mV | +31.1 mV | +153.6 / −85.2 mV | 4.85 % |
| ss | **188.3 mVpp** | +123.1 / −65.3 mV | +28.8 mV | +137.3 / −79.0 mV | 6.08 % |
| ff | **184.4 mVpp** | +129.6 / −54.8 mV | +33.6 mV | +146.1 / −71.3 mV | 2.98 % |

About the lift the levels are +104 / −99 mV at tt, +94 / −94 mV at ss, +96 / −88 mV at ff. The driver
current (benches/blocks/driver_current.cir: both predrivers and pumps, the full transmitter with ser8to2
on its own supply, PRBS7) averages 3.19 / 2.70 / 3.39 mA at tt / ss / ff: 2.87 / 2.31 / 3.20 pJ/b for the
driver. Its per-UI deviation rose from 3.0..3.8 % (the saturated design) to 3.0..6.1 %: the charge a drive
leaves in CS depends a little on the bits before it, and the next pre-charge restores it.

### Swing against CS and VDD (design bench on the previous sizes, M5/M0 48 / 24 µm; the transmitter's schematics, the front end's extraction)

Design bench $RUNS/pump/dev.py (not committed): grs_tx_drv's predrivers (the committed grs_predrv)
and two copies of grs_pump with the committed sizes but CS, into the package channel and fe_wired as in
tx_swing.cir; 20 zeros, 16 ones, 16 zeros, PRBS7, 16 ones, 12 zeros; the swing over the same windows as
tx_swing.cir (the last 2 ns of the runs of 16). CS of 16.8 / 17.8 / 18.8 µm is 0.574 / 0.644 / 0.718 pF at
tt (−11 % / 0 / +11 %: the kit's cap corner spread); VDD ±5 % about each corner's own.

Far-end swing against CS (runs $RUNS/pump/tab_cs_C; the middle column is the committed cell):

| corner | CS 16.8 µm (−11 %) | CS 17.8 µm | CS 18.8 µm (+11 %) | % of swing per % of CS | CS at the end of pre-charge / of a drive (17.8 µm) |
|---|---|---|---|---|---|
| tt | 191.6 mVpp | 203.5 mVpp | 213.8 mVpp | 0.49 | 1.77 / 0.32 V |
| ss | 183.4 mVpp | 188.5 mVpp | 192.5 mVpp | 0.22 | 1.51 / 0.47 V |
| ff | 168.7 mVpp | 184.4 mVpp | 199.5 mVpp | 0.75 | 1.93 / 0.15 V |

CS sets the swing most where the pump is nearly ideal (ff: CS full at the start of a drive, nearly empty
at its end) and least at ss, where the pre-charge has 250 ps for (R5 + R0)·CS of about 150 ps and CS
starts each drive 0.2 V short of VDD: a larger CS charges less far there. Across the corners the kit's
cap and res spreads (CS and the termination +11 / +12.5 % at ss, −11 / −12.5 % at ff) and the supply
(−5 / +5 %) would move an ideal pump's swing by about +19 % / −18 %; the slow corner's shorter pre-charge
and higher switch resistance take most of its +19 % back (188 against 203 mVpp).

Far-end swing against VDD (the committed sizes; runs $RUNS/pump/tab_vlo_C, tab_cs_C, tab_vhi_C, each
with `--at vdd=`; −5 % at ss and +5 % at ff lie outside the specification's 1.71..1.89 V):

| corner | VDD −5 % | nominal | VDD +5 % | % of swing per % of VDD | CS at the end of pre-charge, −5 % / +5 % |
|---|---|---|---|---|---|
| tt (1.71 / 1.80 / 1.89 V) | 183.8 mVpp | 203.5 mVpp | 220.7 mVpp | 1.8 | 1.64 / 1.88 V |
| ss (1.6245 / 1.71 / 1.7955 V) | 160.7 mVpp | 188.5 mVpp | 213.7 mVpp | 2.8 | 1.34 / 1.64 V |
| ff (1.7955 / 1.89 / 1.9845 V) | 173.4 mVpp | 184.4 mVpp | 194.6 mVpp | 1.2 | 1.83 / 2.03 V |

An ideal pump's swing goes with VDD (1 % per %); ff comes close. Below that the switches and the
pre-charge also speed up with VDD (their gate drive is VDD), so CS charges further and empties further:
at tt 1.8 %, at ss, where the pre-charge window limits CS, 2.8 % per %. At the slow corner's own 1.71 V the
row holds with 28 mV to spare; at 1.62 V it would sit on the limit.

### Through the package channel (design bench on the previous sizes, M5/M0 48 / 24 µm; runs $RUNS/pump/tab_cs_C, variant cs178)

| corner | swing (settled) | far-end eye height × width | CS at the end of pre-charge / of a drive | near-end peak | pumps / predrivers energy |
|---|---|---|---|---|---|
| tt | 203.5 mVpp | 217 mV × 0.98 UI | 1.77 / 0.32 V | +243 / −200 mV | 1.87 / 1.00 pJ/b |
| ss | 188.5 mVpp | 174 mV × 0.96 UI | 1.51 / 0.47 V | +199 / −155 mV | 1.41 / 0.90 pJ/b |
| ff | 184.4 mVpp | 238 mV × 0.99 UI | 1.93 / 0.15 V | +271 / −223 mV | 2.08 / 1.13 pJ/b |

The previous version took 1.58 (pumps) and 1.33 (predrivers) pJ/b at tt for 152 mVpp; the pumps' energy
is the line's charge (about 2 mA × 1.8 V × 0.5 ns = 1.8 pJ/b at 200 mVpp), so it rose with the swing; the
predrivers' fell by a quarter with the smaller pre-charge switches. The eye at the far end is higher
than the settled swing: each drive's exponential dump peaks early in the bit. The lane at tt
($RUNS/pump/lane_tt) gives 7.31 pJ/b for transmitter, receiver and a sixteenth of the clock path, against
7.34 pJ/b for the previous design (its CI run), with the receiver's eye 207.5 mV × 0.963 UI (170.0 mV ×
0.953 UI before), 0 errors in 281 bits and a sampling margin of 0.44 UI (0.428 before).

### The model's source (blocks bench fit on the previous sizes, M5/M0 48 / 24 µm, benches/characterise.md)

The model's Driver is a source behind Zs = 1/(f·CS) + drv_rsw_ohm with f = drv_f_hz = 2 GHz. drv_rsw_ohm
is measured where the switches work, in the middle of pump A's drives in the package channel (the
capacitor's voltage less the pad's, over the pad's current):

| corner | drv_cs_f | 1/(f·CS) | drv_rsw_ohm (ones / zeros) | the switches' triode resistance (M4+M1 / M3+M2) | Zs | R_out of the levels into 50 and 100 Ω (ones / zeros) |
|---|---|---|---|---|---|---|
| tt | 0.644 pF | 776 Ω | 212 Ω (238 / 185) | 159 / 142 Ω | 987 Ω | 532 Ω (434 / 687) |
| ss | 0.726 pF | 689 Ω | 363 Ω (398 / 327) | 219 / 190 Ω | 1051 Ω | 558 Ω (404 / 854) |
| ff | 0.568 pF | 881 Ω | 135 Ω (144 / 126) | 130 / 121 Ω | 1016 Ω | 676 Ω (707 / 643) |

The drive's shape (the model's trapezoid fitted to the source rebuilt behind Zs): 10-90 % start
92 / 101 / 71 ps and end 208 / 113 / 231 ps, width 284 / 312 / 248 ps, 225 / 268 / 177 ps after the clock
edge, rms misfit 3.2 / 4.1 / 3.7 % of the step (tt / ss / ff; `fit_drv_*`, `char_drv_pulse_rms_pct`). The
long end edge stands for the exponential dump's tail; the model's eye at the pad on this fit is
208.8 mV × 0.964 UI at tt, 173.7 × 0.944 at ss, 220.4 × 0.980 at ff (rows model_eye_*_blocks).
The lane at tt on this design (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/pump/lane_tt`, schematic with the extracted front end, aggressors switching, shared package
supply): the model's pad eye 208.8 mV × 0.964 UI against the transistors' 207.5 mV × 0.963 UI, errors
0.63 % and 0.12 % (rows model_eye_height, model_eye_width). The pad-eye check (benches/padeye.toml:
the lane's transmitters, shared supply and channel, front ends only; `signoff sim benches/padeye.toml
padeye --corner C --out $RUNS/pump/padeye_C`) at ff: 227.9 mV × 0.978 UI against the model's 221.0 mV ×
0.980 UI, errors 3.0 % and 0.18 %; at ss: 166.4 mV × 0.946 UI against 174.3 mV × 0.944 UI, errors 4.8 % and 0.22 %. The trapezoid with its long end edge follows the exponential
dump closely enough, so the model's pulse was left a trapezoid.

drv_rsw_ohm is a real switch resistance: it is the drive switches' in place, somewhat above their
triode resistance at full gate drive because 0.3..0.5 ns after the clock edge the drive gate has only
just reached VDD (at ss the drive starts 211 ps after the edge, so the span holds the end of its turn-on:
363 Ω against 204 Ω) and, supposed, not measured apart, M4/M3 still carry part of the dump near
saturation. The output resistance of the
mean levels into 50 and 100 Ω (the fit of the previous version's R_out, kept as a check) is lower than
Zs: into a resistor the line returns to ground between drives, so each drive dumps about the same charge
whatever the load, and only the dump's time constant lowers it as the load grows; the pump is a charge
source there more than a source behind Zs. The model rebuilds its source behind Zs from the driver's own
current and voltage at the channel's pad, so it carries the measured pads whatever that difference.

## Not run

Mismatch, layout and extraction (the cell is not drawn), the shared package supply (the design bench
uses ideal supplies; the lane has it), aggressors switching on the design bench (the neighbours were
quiet), and corners other than the three sign-off corners (no sf/fs, no 0 °C at ss or 110 °C at ff).

The offset bench on the committed sizes, tt (`signoff sim signoff/jiroa.toml offset --corner tt --out
$RUNS/tx/offset_tt`; the idle transmitter with its idle loads at the far end of the package line):
the 10 samples read 1.14..4.36 mV before trim and 0.32..0.68 mV after (row offset_trimmed, at most 8 mV:
0.68 mV, sample 5; 0.58 mV worst in benches/offset.md's run). The samples are not those of benches/offset.md
(its sample 2 read +5.10 / +5.39 mV before trim, here −0.60 / +3.40 mV): the idle load's twelve devices
take their own mismatch draws, so every device after them in the deck draws other values (supposed from
the kit's AGAUSS drawing in deck order; not checked further).

On the committed sizes (M5/M0 40 / 20 µm, the predriver's idle load), not run: the lane (its energy per
bit, eye and sampling margin on these cells; the lane's figures above are of the 48 / 24 µm version), the
pad-eye check (benches/padeye.toml), the offset bench at ss and ff (its idle transmitter now carries the
idle load, which does not meet the line: on tx_idle.cir with the front end's schematic the far end idles at 30.96 mV with
0.013 mV peak to peak at tt with and without it, $RUNS/tx/v_e0/tt and $RUNS/tx/base_idle_tt; 31.05 /
0.011 mV on the blocks bench), the swing against CS and VDD,
and IDLE rising (mission to idle).
