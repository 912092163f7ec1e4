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

Open. A fine current that rises with temperature against the base current would narrow the spread, at the cost of a
temperature slope that depends on the code.
