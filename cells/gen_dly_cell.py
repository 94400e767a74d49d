#!/usr/bin/env python3
"""Writes cells/dly_cell.sch (an xschem schematic) from the sizes below.

    python3 cells/gen_dly_cell.py        rewrites cells/dly_cell.sch; then `make netlists`

The schematic has some 160 devices in two identical chains, so it is written by this script rather
than drawn by hand; the sizes, the text box and the note beside it (cells/dly_cell.md) say why.
Edit the sizes here, never the .sch.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ---- sizes (um) -------------------------------------------------------------------------------
# Each chain: IN -> stage 1 -> N1 -> stage 2 -> N2 -> ... -> N5 -> stage 6 -> OUT. Stages: (kind, nfet W,
# pfet W, fingers); A is clk_buf's first stage, B its second, K the first stage's devices with the nfet
# wider and the pfet narrower (the inverter that reads a loaded node, its threshold lowered).
STAGES = [("A", 1.0, 2.5, 1), ("A", 1.0, 2.5, 1), ("K", 1.6, 1.4, 1),
          ("A", 1.0, 2.5, 1), ("K", 1.4, 1.6, 1), ("B", 3.0, 7.5, 2)]
L_MIN = 0.15
SWITCH = (0.42, 0.15)               # unit switch, nfet W x L (gate = the bit's local buffer)
LOADED = {2: (1.0, 0.45), 4: (1.0, 0.3)}  # node: unit capacitor (NMOS gate W x L); N2, N4 in phase with IN
BITS = 5
BUF_IN = (0.42, 1.0)                # first inverter of each bit's gate buffer, nfet / pfet W
BUF_OUT = (0.42, 1.0)               # second inverter, one such unit per 2^k branches of each chain
CW_BANK = "6f"                      # estimated wire load on a loaded node (about 30 um with its bank)
CW_FREE = "2f"                      # on an unloaded inner node (about 10 um)
CW_OUT = "2f"                       # OUT / OUTB, to the slicer clock pins of the same bit

TEXT = """dly_cell: one loaded clock buffer a phase: clk_buf's devices with a switched capacitive load, in two identical chains.
Ports IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS. OUT = IN delayed, OUTB = INB delayed, both by the code S4..S0 (S4 MSB, 0 = least).
IN and INB are the forwarded clock's two phases (grs_rx_clk's trunks CK and CKB); OUT rising clocks the even slicer (CKD),
OUTB rising the odd one (CKDB). Both edges are made by the same edge of identical circuits, so they stay as far apart as the
two phases at every code and corner, with no inverter between them (docs/notes/clk-ckdb-inverter-skew.md).
Each chain, six inverters of clk_buf's devices (L 0.15): IN -> A -> N1 -> A -> N2* -> K -> N3 -> A -> N4* -> K -> N5 -> B -> OUT.
A = clk_buf stage 1 (Wn 1 / Wp 2.5), B = clk_buf stage 2 (Wn 3 / Wp 7.5, two fingers); K = the inverter that reads a loaded
node (*), clk_buf's first-stage devices with the threshold lowered (Wn 1.6 / Wp 1.4 after N2, Wn 1.4 / Wp 1.6 after N4), so that
the node's slow rise is read early and its fall late: the bank slows a node's rise more than its fall, and K gives the high
phase back, which N4 needs to reach its rail at ss, code 31.
Load: a 5-bit binary bank on N2 and on N4 (the nodes in phase with IN); unit branch = nfet switch W 0.42 L 0.15 (gate: the
bit's local buffer) in series with an NMOS gate capacitor (source, drain, body at VSS), W 1 L 0.45 on N2, W 1 L 0.3 on N4 (the
second node gets the smaller share: its high phase is the shorter). Bit k is 2^k unit branches.
Why only nodes in phase with IN: an nfet switch passes a rise only up to VDD - Vtn and its capacitor keeps charging in weak
inversion while the node is high, so the node's FALL carries a memory of its high time; on an in-phase node that fall makes
OUT's falling edge, and OUT's rising edge (the sampling instant) starts from discharged capacitors (docs/notes/clk-dly-duty-memory.md).
Why two banks and not one: one node could not carry 250 ps at ss (its range stopped growing near 220 ps);
more banks in phase shortened the high phase until the pulse died (docs/notes/clk-dly-one-loaded-node.md).
Gate drive: each bit's switch gates Gk come from a local buffer (MBIk: Wn 0.42 / Wp 1; MBGk: that unit with mult 2^(k+1)).
Cw_*: estimated wire loads at 0.2 fF/um: 6 fF on each loaded node (about 30 um with its bank), 2 fF on the other inner
nodes and on OUT and OUTB (about 10 um)."""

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
    """One chain: the STAGES in series, banks on the LOADED nodes; tag T (true) or C (complement)."""
    nodes = [inp] + [f"N{tag}{i}" for i in range(1, len(STAGES))] + [out]
    for i, (kind, wn, wp, nf) in enumerate(STAGES):
        a, yy = nodes[i], nodes[i + 1]
        x = 200 * i
        sh.fet("pfet", f"M{tag}{i + 1}{kind}P", x, y0 - 60, yy, a, "VDD", "VDD", wp, L_MIN, nf)
        sh.fet("nfet", f"M{tag}{i + 1}{kind}N", x, y0 + 60, yy, a, "VSS", "VSS", wn, L_MIN, nf)
    for n in range(1, len(STAGES)):
        node = f"N{tag}{n}"
        if n in LOADED:
            capw, capl = LOADED[n]
            for b in range(BITS):
                x = 150 * (BITS * (n - 1) + b)
                sh.fet("nfet", f"MS{tag}{n}_{b}", x, y0 + 300, node, f"G{b}", f"K{tag}{n}_{b}", "VSS",
                       SWITCH[0], SWITCH[1], 1, 2 ** b)
                sh.fet("nfet", f"MC{tag}{n}_{b}", x, y0 + 420, "VSS", f"K{tag}{n}_{b}", "VSS", "VSS",
                       capw, capl, 1, 2 ** b)
        sh.cap(f"Cw_N{tag}{n}", 150 * (BITS * (n - 1)) + 60, y0 + 560, node, CW_BANK if n in LOADED else CW_FREE)
    sh.cap(f"Cw_{out}", 200 * len(STAGES) + 100, y0, out, CW_OUT)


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
