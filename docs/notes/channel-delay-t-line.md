# channel: the delay was not taken out into a T line

**What was tried.** The plan for the package channel was a ladder fitted with the line's delay taken
out, and an ideal ngspice `T` line (`rel=10`) behind it carrying that delay, as done for fitted channel
models. For `pkg_channel` the ladder keeps all of the line's loss and coupling and a fraction p of its
inductance and capacitance; an ideal 50 ohm `T` line carries the other (1 - p) of the delay.

**Why it did not work.** A 25 mm line at 50 ohm that loses 3 dB at 1 GHz is very lossy: at 1 GHz its
series resistance (1.46 ohm/mm) is as large as wL (1.33 ohm/mm), and the skin effect adds an equal
internal reactance. Moving inductance and capacitance out of the ladder leaves the same loss on less
reactance, so the ladder's own impedance moves away from the line's and the cascade is no longer the
line. Computed with the generator's AC nodal solver on the line alone, by a throwaway script that is not
kept in the project (impedance measured at the ladder's end, through the T line; no re-solve):

| delay in the T line | IL at 1 GHz | sqrt(Zopen Zshort) at 1 GHz | IL at 3 GHz |
|---|---|---|---|
| 0 (the ladder alone) | 3.15 dB | 50.0 ohm | 6.67 dB |
| 20 % | 2.99 dB | 59.2 ohm | 6.33 dB |
| 40 % | 2.86 dB | 69.1 ohm | 5.88 dB |
| 60 % | 2.81 dB | 74.7 ohm | 5.26 dB |

Re-solving the line's values would bring the 1 GHz figures back, but then the model is no longer the
physical line at other frequencies. Interleaving many short T lines between lumped loss cells keeps the
physics, but each T line schedules breakpoints one delay after every change of slope it sees, and the
crosstalk still needs lumped coupled inductors and capacitors, so it saves nothing.

Near-end crosstalk also needs the coupling spread over the whole delay (it builds up over the round
trip); coupling lumped in a short ladder in front of an uncoupled T line would give it the wrong
frequency shape.

**Fix.** The whole line is a coupled RLGC ladder (20 LC sections, 10 loss cells, 436 internal nodes
for the four lines) with no `T` element. Its lumping error against the exact distributed line with the
same per-unit-length functions is 0.02 dB at 1 GHz, 0.3 dB and 2 degrees at 6 GHz (table in
channel/pkg_channel.spice). The ladder's transient pulse agrees with the inverse FFT of its S21 to
0.13 % of the peak (bench `channel`, row channel_pulse_fft), so the rule's purpose (transient and AC
that agree) is met without the T line.

**How it was seen.** Loss and impedance at 1 GHz of the cascade, computed for p = 0.8, 0.6, 0.4.
