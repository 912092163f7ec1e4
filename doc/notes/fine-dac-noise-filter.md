# Noise filter in the ten-bit fine DAC

The low-pass filter on the base mirror's output gates and its wake bypass, first built on a copy of the nine-bit DAC
(the note "Jitter set by the noise of the ring's supply current"), are now part of the ten-bit fine DAC. The filter,
the one-shot and the bypass are as in that note. Two changes were made on the way in. The parking device of the
filter node is w=0.42 l=1, for the reason in the note "Fine DAC filter leakage at 125 C", and a dummy switch on
pfine cancels the carry's gate coupling (the note "Fine DAC carry kick after the widening to ten bits").

Figures from `signoff sim` of command benches on the schematic blocks, one corner a run. The jitter is the noise
budget's estimate from 10 kHz to 50 MHz at N = 8, with the codes from its own search.

| Figure | tt | ss | Limit |
|---|---|---|---|
| jitter_ps | 2.58 | 2.55 | 8 at ss (6 stretch) |
| jitter_ring_supply_ps | 2.51 | 2.46 | |
| jitter_ring_thermal_ps | 0.52 | 0.61 | |
| band, fine code of the budget | 7, 443 | 2, 392 | |
| supply_gain_mhz_per_ma | 345 | 392 | |
| DAC output noise at 1 kHz, 100 kHz, 10 MHz (nA/rtHz) | | 4.97, 0.343, 0.071 | |
| standby.wake_ns, wake to within 0.3% of the held frequency | 75.63 | 94.66 | 100 |

The noise budget ran as `python3 model/noise_budget.py --corner C --out "$SIGNOFF_DIR"`, and the wake is the
standby bench (band 2, fine 389, held at 802.36 MHz at ss, and band 7, fine 452, held at 806.44 MHz at tt). The ss
budget ran with the first form of the carry dummies, on off0 and off1, and the tt budget and both wakes with the final
one on off1. At a held code the dummies carry no current and only load pfine, so the budget does not see the
difference. The standby bench's second run, the wake with div_invert held at 1, was stopped at both corners (at ss
after 8.5 minutes of CPU) and gave no figure. It does not bear on the wake time above. The ff corner was not run.

Without the filter the budget gave 12.3 ps at ss on the nine-bit DAC. The wake at ss keeps 5.3 ns to the
specification's 100 ns, as the filtered copy of the nine-bit DAC did (94.6 ns).
