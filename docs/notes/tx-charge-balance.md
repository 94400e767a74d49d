# tx: equal eye-centre levels still left the line charge unbalanced

**Seen.** With M4 sized so that the positive and negative levels at the eye centre were equal on the
lossless line (within 2 %), the far-end line averaged −11 mV over PRBS7, the negative drive delivered
16 % more charge per bit than the positive (1.32 against 1.12 pC, integrated at the far end), and the
driver's per-UI supply current followed the previous bit by about ±3 %. Through the lossy channel the
negative level then came out 13 % larger.

**Cause.** The two current pulses differ in shape: the negative drive's gate rose faster (its NOR2 had
larger pfets for a heavier load) and its current reached its plateau sooner and ended later, so equal
values at the centre hid unequal areas. The channel's low-frequency response follows the area.

**Fix.** The two NOR2 drivers are now the same (16 µm pfets) and the two gates carry almost the same load,
and M3/M4 were set on the mean line level (charge) rather than on the centre samples. The mean far-end
level over PRBS7 is now +1.9 / +1.1 / −0.1 mV at ss / tt / ff (64 ones and 63 zeros give +0.8 mV).
