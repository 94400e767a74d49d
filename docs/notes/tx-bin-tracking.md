# tx: positive and negative drive drifted apart over the corners

**Seen.** With M3 = 5.0 µm in two fingers and M4 = 5.8 µm in one, the far-end levels were balanced at tt
(+2 %) but the positive drive was 12 % stronger at ss and 6.5 % at ff, and the slow corner's per-UI
supply current varied by 6.4 %. A wider M2 (20 µm) did not change it, and the charge through M1 (gate at
0 V, CBOT below ground) during a negative drive was 0.3 % of the drive charge at ss, so neither the
low-side switch nor leakage through M1 was the cause.

**Cause.** The two current-setting switches fell in different model bins (finger widths 2.5 µm and
5.8 µm). A DC check of the two devices at their drive conditions gave an M4/M3 current ratio of 1.015 /
1.14 / 1.05 at tt / ss / ff; with both in one finger (5.0 and 6.0 µm) it is 1.02 / 1.08 / 1.01, the rest
being M4's source on the line (less gate drive and a body effect, which matter more when the swing is
smaller).

**Fix.** M3 = 5.0 µm and M4 = 5.8 µm, one finger each. Measured asymmetry through the channel: +3.7 % /
0.0 % / −2.4 % at ss / tt / ff; per-UI supply deviation 3.1 / 3.0 / 3.8 %.
