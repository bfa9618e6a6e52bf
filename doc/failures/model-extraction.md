# Model extraction: four first attempts that failed

The model bench's first cuts failed in four ways before it ran at every corner. All runs were
`signoff sim signoff/channel.toml model` on the extracted core.

## Decay fitted too early

The first extraction fitted the charge amplifier's decay from 2 to 20 us after the pulse and got 52 ms in the
low range at typical, where the transfer bench reads about 290 us. The rhigh line's own capacitance holds the
output flat for the first 20 us (24.71 to 24.72 mV after 50 fC), and the discharge only starts later. In the
low range with 300 pF the tail even rose, so the fit stopped. The decay now comes from a separate 125 us run,
fitted from 20 to 120 us as the transfer bench reads tau_f, and the gain from the plateau 1.5 to 3 us after the
pulse, where the shaper peaks. The lumped Rf that results lowers the model's peak by a few tenths of a percent
against the flat early output of the line.

## Input capacitance from the rise

The plan was to find the amplifier's own input capacitance from the rise at 150 and 300 pF, with one pole.
The rise went from 34.7 to 72.7 ns, more than the capacitance ratio allows, so the formula gave -16 pF. The
rise is not that of one pole. The input capacitance only enters the charge gain as c_in / a0 (under 0.1%), so
the model has none and cf carries it. a0 still comes from the gain at the two detector capacitances.

## One-pole stage forms

With one pole for each amplifier and for the buffer, the CR stage fit missed its AC transfer by 8.4% rms
between 3 kHz and 20 MHz, and the buffer by 5.7% up to 3 MHz. Stage 1's closed loop and the buffer are both
second order (the buffer's phase reaches 93 degrees at 3.3 MHz). Stage 1's amplifier and the buffer are now
second-order sections with their own q, stage 2 has one more pole, and the fit band ends at 5 MHz, where the
pulse's spectrum has fallen below 1% of its peak. Every fit is now under 0.7% rms at the three corners.

## Buffer block without its neighbours

At the slow corner the buffer's AC run gave a gain of 0.8 at 1 kHz and a common mode of 0.52 V. Newton and
both stepping methods failed, and ngspice's short transient operating point left the quiet references
unsettled. The bias block's outputs for the charge amplifier and the shaper had no load in that bench. The
shaper is now in the buffer's bench too, drawing its bias as in the channel, and every block bench falls back
on the 20 ms transient operating point that the channel benches use. The common mode is then 1.349 V and the
gain 2.00.
