# Model agreement on a reference phase step

The loop bench compares the model with the transistors on the loop's response to a reference phase step of T/8,
with T the ring's period (156.25 ps at 800 MHz). With `tclsh benches/loop.tcl transistor step` the transistor run
steps the reference after its 16 tracked cycles, by moving the reference source's delay in the middle of a low
half cycle, where the old and the new waveform are both low. It then follows ph0 for 20 reference cycles with the
loop closed. Before each falling reference edge (the edge that fires the pulses), less 0.5 ns, the last rising
crossing of ph0 is taken against the unstepped reference grid, and its delay is read against the mean of the four
samples before the step. The model's ring alone (model::step_response, codes held) gives the same samples.
loop.model_error_pct is the largest difference of the two over the 20 cycles, in % of the step.

The model's response depends on the injection's pull against the ring's phase, and at T/8 that is a large signal
(a quarter of the pull's half-cycle period). The pull is fitted at the same corner from a run that the tuning deck
makes in its own ngspice process: eight single reference edges at the code for 800 MHz, each gap a sixteenth of a
ring period longer than a whole number of periods, read by the model's own fit procedures. The model bench's block
fit, which also runs seven tuning points and a wake, is not needed.

## The ring is not at zero detuning in lock

The transistor run locks at the zero-detuning code of its tuning run, but the tracking loop walks the code while the
divided edge moves onto the detector clock (408 to 433 over the 16 tracked cycles at tt, 0.74%). Between the pulses
before the step the ring ran at a period of 1.2375 ns at tt, 1.01% fast, and each pulse pulled it back by about
80 ps. That detuning alone accounts for the spur, since 20 log10(8 x 0.0101) is -21.9 dBc against the -23.0 dBc
measured. The model's step response runs at zero detuning, where the lock point sits elsewhere on the pull curve
and the response is faster. The bench therefore measures the ring's detuning between the last five pulses before the
step and hands it to the model. In the model's phase equation a detuning of d is a drift of N d ring cycles each
reference cycle, so it is taken off the pull's offset (pull_offset - N d).

## Results

Both runs are `signoff sim` of the loop bench with the step, schematic blocks. The tt run handed the model no
detuning. The tt rows with the detuning and with a three-term fit were made afterwards from the run's saved
waveforms and response run, with the same procedures.

| Corner | Pull fit | Detuning given to the model (%) | ph0 delay after 0 to 4 pulses (ps) | Model error (%) |
|---|---|---|---|---|
| tt | transistors | | -6.9, 49.0, 123.4, 154.8, 165.4 | |
| tt | five terms | 0 | -145.0, -73.4, 17.4, 159.3, 9.7 | 99.6 |
| tt | five terms | 1.006 | 0.0, -93.8, -366.6, -380.1, -404.4 | 402.4 |
| tt | three terms | 0 | 0.0, 100.6, 160.8, 155.4, 156.4 | 33.0 |
| tt | three terms | 1.006 | -1.2, -95.4, -294.9, -459.0, -463.3 | 405.6 |
| ss | transistors | | 42.2, 186.5, 276.0, -426.0, -104.0 | |
| ss | five terms | -1.651 | 221.6, 584.2, 728.9, 812.1, 1114.6 | 2412 |

The five-term fit is the model's own (fit::harmonics). At tt its eight samples leave no sample between phases
0.18 and 0.38 of the half cycle, and it put the stable zero at 0.204 with a slope of 2.7, so the model's map
over-corrects and swings by up to 150 ps from one reference cycle to the next. The samples themselves fall from
+0.07 to -0.05 cycles between 0.18 and 0.38, about a quarter of that slope, and jump from -0.09 to +0.10 near 0.05,
the reset shape that the note "Phase response fit at the slow corner" found at ss. Two harmonics cannot follow it.
Given the transistor ring's 1.0% detuning, both fits put the model at the edge of their lock range (1.47% and
1.02%), and the model slips to the other lock point, half a ring period away (-469 ps).

At ss the transistor run itself was far from centre. The divided edge began 480 ps ahead of the detector clock at
trim 16 (52 ps in the last sign-off run), the integrator walked the code from 386 to 322 in the 16 cycles, and the
ring ran 1.65% slow, beyond the lock range. The step then slipped the ring to the other lock point, and the model at
that detuning held no lock at all. No figure at ss compares the model with a loop in lock.

Not met after these attempts. The next attempt needs the detector's zero on the lock point first (trim_search), so
that the transistor ring sits near zero detuning, and a pull fit from a denser response run with a shape that can
fall steeply through the lock point.

## Cost

The step adds 20 reference cycles to the transistor run, about 200 ns. At tt the run took 3100 s of ngspice at
about 5 s of CPU a nanosecond (34995 time points), and the whole bench 2918 s of user CPU. At ss the run took
2115 s and the bench 2181 s. Both are over the 30-minute limit of a run and the loop's 25-minute share. So the sign-off command stays `transistor` without the step, and
model_agreement stays listed. The step can move out of the transistor run into the tuning deck's process: the
ring, its bias and DAC, the replicas, the pulse path and the buffers at the transistor run's final code, injected
from the start, pulled in over 8 reference cycles and stepped, with the codes held as in the model's side. At the
response run's 1.4 s of CPU a nanosecond that is about 7 minutes for 280 ns, and no logic runs in it.
