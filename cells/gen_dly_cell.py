#!/usr/bin/env python3
"""Writes cells/dly_cell.sch (an xschem schematic) from the sizes below.

    python3 cells/gen_dly_cell.py        rewrites cells/dly_cell.sch; then `make netlists`

The schematic has 180 devices in two identical chains, so it is written by this script rather
than drawn by hand; the sizes, the text box and the note beside it (cells/dly_cell.md) say why.
Edit the sizes here, never the .sch.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ---- sizes (um) -------------------------------------------------------------------------------
LOADED = 8                          # loaded nodes N1..N8 of each chain, each driven by a small stage
SMALL = dict(wn=0.5, wp=1.2)        # the stages that drive the loaded nodes: clk_buf's stage-1 ratio near
                                    # the smallest width (the energy of a ps of delay is their current)
A_STAGE = dict(wn=1.0, wp=2.5)      # clk_buf stage 1 (M1/M2): N8 -> N9, restores the edge
B_STAGE = dict(wn=3.0, wp=7.5)      # clk_buf stage 2 (M3/M4), two fingers: N9 -> OUT, the slicer clocks
L_MIN = 0.15
SWITCH = (0.42, 0.15)               # unit switch, nfet W x L (gate = the bit's local buffer)
CAP = (0.42, 0.66)                  # unit capacitor: NMOS gate, W x L (gate on the branch node)
BITS = 5
# Units of bit k on each loaded node: every bit has as many units on the nodes in phase with IN (N2, N4,
# N6, N8) as on those in antiphase (N1, N3, N5, N7), so each bit moves both output edges alike; bits 4, 3
# and 2 are spread evenly over the nodes of each phase, bits 1 and 0 sit mid-chain.
UNITS = {1: (4, 2, 1, 0, 0), 2: (4, 2, 1, 1, 0), 3: (4, 2, 1, 1, 0), 4: (4, 2, 1, 0, 1),
         5: (4, 2, 1, 0, 1), 6: (4, 2, 1, 1, 0), 7: (4, 2, 1, 1, 0), 8: (4, 2, 1, 0, 0)}   # (bit 4 .. bit 0)
BUF_IN = (0.42, 1.0)                # first inverter of each bit's gate buffer, nfet / pfet W
BUF_OUT = (0.42, 1.0)               # second inverter, mult 2^k: one such unit per four branches of bit k
CW_N = "1.5f"                       # estimated wire load on each loaded node (about 7 um)
CW_OUT = "2f"                       # OUT / OUTB, to the slicer clock pins of the same bit

TEXT = """dly_cell: the clock buffer of clk_buf with a switched capacitive load, in two identical chains (one per clock phase).
Written by cells/gen_dly_cell.py (generated: edit the sizes there, never this schematic).
Ports IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS. OUT = IN delayed, OUTB = INB delayed, both by the code S4..S0 (S4 MSB, 0 = least).
IN and INB are the forwarded clock's two phases (grs_rx_clk's trunks CK and CKB); OUT rising clocks the even slicer (CKD),
OUTB rising the odd one (CKDB). Both edges are made by the same edge of identical circuits, so they stay as far apart as the
two phases at every code and corner, with no inverter between them (an inverter after CKD made the odd sample 0.2..0.26 UI
late: docs/notes/clk-ckdb-inverter-skew.md).
Each chain: eight small stages at clk_buf's stage-1 ratio (Wn 0.5 / Wp 1.2, L 0.15), each driving a loaded node N1..N8, then
clk_buf's two stages (A: Wn 1 / Wp 2.5; B: Wn 3 / Wp 7.5, two fingers) into the slicer clocks: IN -> N1 -> ... -> N8 -> A -> N9
-> B -> OUT. The energy of a picosecond of added delay is the current of the stage that drives the loaded node, so the loaded
nodes are driven by the smallest stage; the strong stage is only at the output (docs/notes/dly-cell-energy.md).
Load: unit branch = nfet switch W 0.42 L 0.15 (gate: the bit's local buffer) in series with an NMOS gate capacitor W 0.42 L 0.66
(gate on the branch node, source, drain and body at VSS). Bit k is 2^k identical units a phase: as many on the nodes in phase
with IN (N2, N4, N6, N8) as on those in antiphase (N1, N3, N5, N7), so every bit slows both output edges alike and OUT keeps
IN's duty; bits 4, 3, 2 have 4, 2, 1 units on every node, bit 1 one unit on N2, N3, N6, N7, bit 0 one on N4 and N5. 31 units a
phase, 62 a chain (248 before), so the fixed junction load is a quarter of a full bank on each node.
Why NMOS capacitors behind nfet switches: the switch passes the node only up to VDD - Vtn and the NMOS gate is inverted only
above Vtn, so a unit loads its node in a window around the 50 % point and little in the tails (a PMOS capacitor left the nodes
unsettled at ss: docs/notes/clk-dly-settling.md); the switch's overdrive at the 50 % point is smaller at ss, which offsets the
slower drive (range ss/ff about 1.15).
Eight loaded nodes keep each node's share of the code-31 delay near 100 ps at ss (settling within the half period at 1 GHz);
the smallest stages (Wn 0.42 / Wp 1) cost a little less but were slower and compressed the top codes at ss
(docs/notes/dly-cell-small-stage-ss.md). Then 17.5..19.8 ps a code at tt, 14.7..22.1 at ss, 15.8..18.3 at ff, range 589 / 624 /
544 ps (32 codes, monotonic; benches/blocks/dly_cell.cir), insertion delay 634 / 847 / 493 ps; input 2.14 fF at tt.
Gate drive: each bit's switch gates Gk come from a local buffer (MBIk: Wn 0.42 / Wp 1; MBGk: that unit with mult 2^k, one
unit per four branches of bit k), so a switching node cannot kick the S line of another; each S pin sees one small gate.
Cw_*: estimated wire loads at 0.2 fF/um: 1.5 fF on each loaded node (about 7 um), 2 fF on OUT and OUTB."""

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
    """One chain: LOADED small stages, then clk_buf's two stages; the banks on N1..N8; tag T or C."""
    stages = [("S", SMALL, 1)] * LOADED + [("A", A_STAGE, 1), ("B", B_STAGE, 2)]
    nodes = [inp] + [f"N{tag}{i}" for i in range(1, len(stages))] + [out]
    for i, (kind, st, nf) in enumerate(stages):
        a, yy = nodes[i], nodes[i + 1]
        x = 200 * i
        sh.fet("pfet", f"M{tag}{kind}{i + 1}P", x, y0 - 60, yy, a, "VDD", "VDD", st["wp"], L_MIN, nf)
        sh.fet("nfet", f"M{tag}{kind}{i + 1}N", x, y0 + 60, yy, a, "VSS", "VSS", st["wn"], L_MIN, nf)
    for n in range(1, LOADED + 1):
        node = f"N{tag}{n}"
        for b in range(BITS):
            units = UNITS[n][BITS - 1 - b]
            if not units:
                continue
            x = 150 * (BITS * (n - 1) + b)
            sh.fet("nfet", f"MS{tag}{n}_{b}", x, y0 + 300, node, f"G{b}", f"K{tag}{n}_{b}", "VSS",
                   SWITCH[0], SWITCH[1], 1, units)
            sh.fet("nfet", f"MC{tag}{n}_{b}", x, y0 + 420, "VSS", f"K{tag}{n}_{b}", "VSS", "VSS",
                   CAP[0], CAP[1], 1, units)
        sh.cap(f"Cw_N{tag}{n}", 150 * (BITS * (n - 1)) + 60, y0 + 560, node, CW_N)
    sh.cap(f"Cw_{out}", 200 * len(stages) + 100, y0, out, CW_OUT)


def main():
    sh = Sheet()
    chain(sh, "T", "IN", "OUT", 0)
    chain(sh, "C", "INB", "OUTB", 1000)
    for b in range(BITS):
        x = 300 * b
        sh.fet("pfet", f"MBI{b}P", x, 2100, f"SB{b}", f"S{b}", "VDD", "VDD", BUF_IN[1], L_MIN)
        sh.fet("nfet", f"MBI{b}N", x, 2220, f"SB{b}", f"S{b}", "VSS", "VSS", BUF_IN[0], L_MIN)
        sh.fet("pfet", f"MBG{b}P", x + 150, 2100, f"G{b}", f"SB{b}", "VDD", "VDD", BUF_OUT[1], L_MIN, 1, 2 ** b)
        sh.fet("nfet", f"MBG{b}N", x + 150, 2220, f"G{b}", f"SB{b}", "VSS", "VSS", BUF_OUT[0], L_MIN, 1, 2 ** b)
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
