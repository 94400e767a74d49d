# model: the pulse's tail wrapped round to before its launch

**Seen.** `jiroa_model pad` (hand-written case tests/cases/model_params_tt.txt) wrote 16 uV above the
idle level (fe_lift_v) at the receiver pad 1.7 ns *before* the victim's first bit, with 30 bits of ones
to come (tests/test_model.py, the aggressor-start test; the pad column was read at t = 2 ns).

**Cause (measured).** The model's responses are the inverse FFT of H(f) R(f) over a 16.384 ns window,
which is periodic: the pulse's slow tail beyond the window (the skin and dielectric branches' low
corners: at the slicer input still 2.6e-5 V per volt of EMF at 14 ns against a 0.29 V peak, on a run
with a 65.5 ns window) wraps round to the
window's start, which stands for times before the launch. Each of the later bits then "arrives" before
it is sent. The same run with a 65.5 ns window showed the pre-launch samples 8 times smaller.

**Fix.** The channel is causal: LinkResponses::make sets every sample before the source's edge starts
(t < -ramp/2) to zero. The idle pad then reads fe_lift_v exactly before the first bit (the test holds
it to 10 uV), and the comparison with ngspice (tests/test_model_channel.py) is unchanged (0.016 % of the
through peak). What is lost is the tail beyond 14.4 ns, about 0.3 % of the peak summed over all later
bits (model/README.md).
