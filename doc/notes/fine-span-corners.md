# Fine span against the LSB across corners

The fine range must span at least 26% of f with an LSB of at most 0.06% at every corner. The osc bench (schematic,
with the temperature-flat bias and the steering DAC) gives these figures at the 800 MHz codes.

| Corner | Fine span (%) | LSB at the 800 MHz code (%) |
|---|---|---|
| tt | 27.6 | 0.059 |
| ss (125 C, 1.71 V) | 25.8 | 0.055 |
| ff (-40 C, 1.89 V) | 30.4 | 0.063 |

The DAC's current ratio of fine full scale to base is the same at every corner within 1%, so the spread comes from
the ring. Its frequency rises as the 0.72 power of its current at 125 C and as the 0.86 power at -40 C, which makes
the span 18% wider at ff than at ss. With that spread no mirror ratio meets both limits with nine bits: an ss span
of 26% puts the ff LSB at 0.064%, and an ff LSB of 0.06% puts the ss span at 24.5%.

A fine current that rises with temperature against the base current would narrow the spread, at the cost of a
temperature slope that depends on the code. It was not tried.

## Ten bits

The fine DAC and the logic's integrator were widened to ten bits. The old full scale is kept, with the fine mirror at
1:13 instead of 1:12, so the span is about 8% wider and the LSB about half the old one. The new bit adds a
cell of 64 units and its steering pair, and the three smallest bits stack eight, four and two units in series.

| Corner | Fine span (%) | LSB at the 800 MHz code (%) | Run |
|---|---|---|---|
| tt | 29.59 | 0.0309 | ten bits with the noise filter and two carry dummies |
| ss (125 C, 1.71 V) | 27.57 | 0.0295 | ten bits with the noise filter and the carry dummy |
| ff (-40 C, 1.89 V) | 32.42 | 0.0329 | ten bits with the noise filter |

Each figure is from `signoff sim` of the osc bench at one corner on the schematic blocks. The noise filter's node
sits within 0.02 mV of the base mirror's diode at ss (the note "Fine DAC filter leakage at 125 C"), and the carry
dummies carry no current at a held code, so the three forms give the same span and LSB. At ss the ten-bit DAC without
the filter gave 27.45% and 0.0299%. The ratio of 1:13 leaves 1.57 points of span at ss, and the LSB is about half its
limit at every corner. A larger ratio would widen the span further, but it raises the current noise of
the code cells and the carry kick in proportion.
