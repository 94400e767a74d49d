#!/usr/bin/env python3
"""Writes cells/dly_cell.sch (an xschem schematic) from the sizes below.

    python3 cells/gen_dly_cell.py        rewrites cells/dly_cell.sch; then `make netlists`

The schematic has some 270 devices in two identical chains, so it is written by this script rather
than drawn by hand; the sizes, the text box and the note beside it (cells/dly_cell.md) say why.
Edit the sizes here, never the .sch.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ---- sizes (um) -------------------------------------------------------------------------------
COPIES = 5                          # clk_buf copies in each chain: ten inverters
A_STAGE = dict(wn=1.0, wp=2.5)      # clk_buf stage 1 (M1/M2), one finger each
B_STAGE = dict(wn=3.0, wp=7.5)      # clk_buf stage 2 (M3/M4), two fingers each
L_MIN = 0.15
SWITCH = (0.42, 0.15)               # unit switch, nfet W x L (gate = the bit's local buffer)
CAP_A = (0.42, 0.15)                # unit capacitor on an A-stage output: NMOS gate, W x L
CAP_B = (0.8, 0.8)                  # unit capacitor on a B-stage output
LOADED_A = (1, 3, 5, 7)             # A-stage outputs with a bank (N9, the last, has none)
LOADED_B = (2, 4, 6, 8)             # B-stage outputs with a bank (OUT has none)
BITS = 5
BUF_IN = (0.42, 1.0)                # first inverter of each bit's gate buffer, nfet / pfet W
BUF_OUT = (0.42, 1.0)               # second inverter, one such unit per 2^k branches of each chain
CW_A = "4f"                         # estimated wire load on an A-node bank (about 20 um)
CW_B = "6f"                         # on a B-node bank (about 30 um)
CW_OUT = "2f"                       # OUT / OUTB, to the slicer clock pins of the same bit

TEXT = """dly_cell: the clock buffer of clk_buf with a switched capacitive load, in two identical chains (one per clock phase).
Ports IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS. OUT = IN delayed, OUTB = INB delayed, both by the code S4..S0 (S4 MSB, 0 = least).
IN and INB are the forwarded clock's two phases (grs_rx_clk's trunks CK and CKB); OUT rising clocks the even slicer (CKD),
OUTB rising the odd one (CKDB). Both edges are made by the same edge of identical circuits, so they stay as far apart as the
two phases at every code and corner, with no inverter between them (an inverter after CKD made the odd sample 0.2..0.26 UI
late: docs/notes/clk-ckdb-inverter-skew.md). With ideal phases the odd edge is 500 ps after the even one within 0.12 ps.
Each chain: five copies of clk_buf's devices at its sizes (A: Wn 1 / Wp 2.5; B: Wn 3 / Wp 7.5, two fingers; L 0.15), so the
insertion delay tracks the clock buffers over supply and temperature: IN -> A -> N1 -> B -> N2 -> ... -> N9 -> B -> OUT.
Load: a 5-bit binary bank on N1..N8 of each chain; unit branch = nfet switch W 0.42 L 0.15 (gate: the bit's local buffer) in
series with an NMOS gate capacitor (gate on the branch node, source, drain and body at VSS). Bit k is 2^k identical unit
branches (mult 2^k): the delay depends only on how many units are in, so the weights are binary by construction.
Why NMOS capacitors: the switch passes the node only up to VDD - Vtn and the NMOS gate is inverted only above Vtn, so a unit
loads its node in a window around the 50 % point and little in the tails; a PMOS capacitor (inverted down to 0 V) left the
nodes unsettled at ss, code 31 (docs/notes/clk-dly-settling.md). The switch's overdrive at the 50 % point is smaller at ss,
which offsets the slower drive: range ss/ff = 1.22.
Why five copies and these units: eight loaded nodes keep each node's share of the code-31 delay near 80 ps at ss; B-node units
0.8 x 0.8 um (the B stage drives 3x the A stage), A-node units 0.42 x 0.15 um (the smallest device); N9 is left free so the last
stage restores a sharp edge. Then 17.4..19.3 ps a code at tt, 19.5..21.8 at ss, 15.4..17.8 at ff, range 580 / 649 / 533 ps
(32 codes, monotonic; benches/blocks/dly_cell.cir). Limits: at code 31, ss, node N7 keeps 10.3 % of VDD; at high codes the
delay depends on the input's duty cycle (docs/notes/clk-dly-duty-memory.md); OUT's duty is 40..61 % over codes and corners.
Gate drive: each bit's switch gates Gk come from a local buffer (MBIk: Wn 0.42 / Wp 1; MBGk: that unit with mult 2^(k+1), one
unit per 2^k branches of each chain), so every unit branch sees the same gate impedance and a switching node cannot kick the
S line of another; each S pin sees one small gate (about 1.5 fF).
Cw_*: estimated wire loads at 0.2 fF/um: 4 fF on each A-node bank (about 20 um), 6 fF on each B-node bank (about 30 um),
2 fF on OUT and OUTB (to the slicer clock pins of the same bit)."""

GEO = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def fet(self, kind, name, x, y, d, g, s, b, w, l, nf=1, mult=1):
        """An nfet_01v8 or pfet_01v8 with its four pins labelled (nfet: D top; pfet: S top)."""
        self.lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} "
                          f"mult={mult} {GEO} model={kind}_01v8 spiceprefix=X}}")
        top, bot = (d, s) if kind == "nfet" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b)
        self.label(x + 20, y + 30, bot)

    def cap(self, name, x, y, net, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")

    def pin(self, kind, n, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}")


def chain(sh, tag, inp, out, y0):
    """One chain: COPIES x (A, B) inverters, banks on the loaded nodes; tag T (true) or C (complement)."""
    nodes = [inp] + [f"N{tag}{i}" for i in range(1, 2 * COPIES)] + [out]
    for i in range(2 * COPIES):
        a, yy = nodes[i], nodes[i + 1]
        x = 200 * i
        st = A_STAGE if i % 2 == 0 else B_STAGE
        nf = 1 if i % 2 == 0 else 2
        kind = "A" if i % 2 == 0 else "B"
        sh.fet("pfet", f"M{tag}{kind}{i // 2 + 1}P", x, y0 - 60, yy, a, "VDD", "VDD", st["wp"], L_MIN, nf)
        sh.fet("nfet", f"M{tag}{kind}{i // 2 + 1}N", x, y0 + 60, yy, a, "VSS", "VSS", st["wn"], L_MIN, nf)
    for n in sorted(LOADED_A + LOADED_B):
        capw, capl = CAP_A if n in LOADED_A else CAP_B
        node = f"N{tag}{n}"
        for b in range(BITS):
            x = 150 * (BITS * (n - 1) + b)
            sh.fet("nfet", f"MS{tag}{n}_{b}", x, y0 + 300, node, f"G{b}", f"K{tag}{n}_{b}", "VSS",
                   SWITCH[0], SWITCH[1], 1, 2 ** b)
            sh.fet("nfet", f"MC{tag}{n}_{b}", x, y0 + 420, "VSS", f"K{tag}{n}_{b}", "VSS", "VSS",
                   capw, capl, 1, 2 ** b)
        sh.cap(f"Cw_N{tag}{n}", 150 * (BITS * (n - 1)) + 60, y0 + 560, node, CW_A if n in LOADED_A else CW_B)
    sh.cap(f"Cw_{out}", 200 * 2 * COPIES + 100, y0, out, CW_OUT)


def main():
    sh = Sheet()
    chain(sh, "T", "IN", "OUT", 0)
    chain(sh, "C", "INB", "OUTB", 1000)
    for b in range(BITS):
        x = 300 * b
        sh.fet("pfet", f"MBI{b}P", x, 2100, f"SB{b}", f"S{b}", "VDD", "VDD", BUF_IN[1], L_MIN)
        sh.fet("nfet", f"MBI{b}N", x, 2220, f"SB{b}", f"S{b}", "VSS", "VSS", BUF_IN[0], L_MIN)
        sh.fet("pfet", f"MBG{b}P", x + 150, 2100, f"G{b}", f"SB{b}", "VDD", "VDD", BUF_OUT[1], L_MIN, 1, 2 ** (b + 1))
        sh.fet("nfet", f"MBG{b}N", x + 150, 2220, f"G{b}", f"SB{b}", "VSS", "VSS", BUF_OUT[0], L_MIN, 1, 2 ** (b + 1))
    pins = [("ipin", "IN"), ("ipin", "INB")] + [("ipin", f"S{b}") for b in range(BITS - 1, -1, -1)] + \
           [("opin", "OUT"), ("opin", "OUTB"), ("iopin", "VDD"), ("iopin", "VSS")]
    for n, (kind, net) in enumerate(pins, start=1):
        sh.pin(kind, n, -400, -600 + 40 * n, net)
    text = TEXT.replace("{", "\\{").replace("}", "\\}")
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{text}}} -420 -1300 0 0 0.25 0.25 {{}}"]
    (HERE / "dly_cell.sch").write_text("\n".join(head + sh.lines) + "\n")


if __name__ == "__main__":
    main()
