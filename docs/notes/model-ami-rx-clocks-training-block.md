# model/ami: the receiver's clocks before training carried the trained phase

**Seen (measured).** jiroa_rx.so, one AMI_GetWave over 32 UI of NRZ at 16 samples a UI, rx_ignore_ui 4
and rx_train_ui 8 (training ends at UI 12), trained phase 0.969 UI: every one of the 32 clock times was
(k UI + 0.969 UI) - UI/2, the 12 of UIs 0..11 included, which the library had sampled at the middle of
the UI (0.5 UI): 0.469 UI (234 ps) late each. pyibis-ami's getWave, right only in one call, and
eye_compare.py (one call of 600 UI: the first 320 of them before training ends at 64 + 256) saw it.

**Cause (measured).** get_wave wrote clock_times after the whole block with the final `phase`, so the
block in which training ended gave its earlier UIs the phase set later in that block. Only that one
block's clocks were wrong, and no test read clock times before training.

**Fix.** The instants are written sample by sample: UI k's clock is written at the first sample whose
interval reaches its instant, with the phase in effect then (UI/2 until the first sample of UI
rx_ignore_ui + rx_train_ui, the trained phase from it). tests/test_ami.py
(test_receiver_clocks_before_training_end_carry_the_middle_of_the_ui) holds the 40 clocks of one call
to k UI before UI 8 and k UI + phase - UI/2 after, and the same clocks from blocks of 3, 4, 7 and 26 UI.
The eye figures in model/ami/README.md are unchanged: they are measured on the wave, the phase is read
from `sample_phase_ui`, the clock step from the median.
