# ser8to2: E and O settled late at the slow corner

**Seen.** With E = inv_x4(QB of the output flop), the ser8to2 bench (`$RUNS/dig/tb_ser8to2.tpl`,
PRBS7 bytes, 15 fF on E and O, schematic) passed at tt and ss, but at ss E settled 353..371 ps after
CK fell, only 129 ps before the CK-high half in which the predriver uses it (O the same against the
CK-low half).

**Cause.** QB of dff_r comes from the slave node through the NOR and one more inverter; Q comes
from the slave node through one inverter, about 45 ps sooner at ss.

**Fix.** The shift registers hold the inverted bits (one `inv` on each D input), and E and O are
taken as inv_x4(Q). At ss E and O now settle 276..304 ps after their launching edge, 196 ps before
their window; at tt 214..237 ps (263 ps ahead). While RSTN is low, E = O = 1 (the flops reset to
Q = 0, which stands for a 1 bit).
