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
(a quarter of the pull's half-cycle period). The pull is fitted at the same corner from response runs that the tuning
deck makes in its own ngspice process, at the code for 800 MHz with both pulses enabled, and read by the model's own
fit procedures (fit::response_read, fit::shape, fit::pull_terms). The model bench's block fit, which also runs seven
tuning points and a wake, is not needed.

The response runs are those of the model's block fit. The reference is held high, so no pulse fires, and one run
without an edge gives the free ring's crossings. Twelve runs from the same start each have one falling reference edge,
at 3 ns plus k/24 of a ring period, and the pulses fire on it. Every crossing before the edge is the free run's, and
the crossings read after it start two ring periods later. Without the step the tuning deck is unchanged, so the
sign-off run simulates what it did before.

## Response run with rising edges

The first form of this run drove eight edges in one transient through a pulse train made for replicas that fire on
the rising reference edge. With the replicas on the falling edge the pulses came 3.15 ns after each rising edge,
inside the window read as "after the edge" and inside the next edge's "before" window, so every sample was read
against a ring that the pulses had already moved. After the model's fit moved to single edges its procedures no
longer fitted that train, and the step mode stopped with a missing procedure. The runs above replaced it.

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

The five-term fit was the model's own before its refit. At tt its eight samples leave no sample between phases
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

These attempts did not meet the limit. The rows below come after the trim search and the single-edge response fit.

## Results with the single-edge response

`signoff sim benches/blocks.toml loop_step --corner tt --out build/step_tt`, schematic blocks, KLU in the loop decks.
The tuning run chose band 7 and fine 442.27. The response run's twelve samples (phase at the edge against phase
gained, ring cycles) were:

| Phase | 0.080 | 0.122 | 0.164 | 0.206 | 0.247 | 0.289 | 0.331 | 0.373 | 0.414 | 0.456 | 0.498 | 0.540 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gained | 0.047 | 0.007 | -0.031 | -0.068 | -0.107 | -0.148 | -0.195 | -0.229 | 0.235 | 0.231 | 0.148 | 0.092 |

The fit gave pull_sin1 0.115, pull_steepness 0.90, pull_offset 0.0017 and pull_shift -0.0022 ring cycle, with the
stable zero at 0.141, an rms error of 0.013 cycle, a widest gap of 0.042 cycle and a spread after the edges of
0.0003 cycle. The response falls almost linearly through the lock point and resets between 0.373 and 0.414.

The trim search ended at trim 31 with the divided edge 15.0 ps late, and the integrator moved the code from 446 to 443
over the 16 tracked cycles. Between the last five pulses before the step the ring ran 0.135% fast, and that detuning
was handed to the model.

| Run | ph0 delay after the step, reference cycles 0 to 9 (ps) |
|---|---|
| transistors | -1.41, 159.21, 154.92, 158.88, 157.98, 156.37, 160.33, 159.13, 160.88, 161.35 |
| model | 0.00, 152.94, 155.47, 156.07, 156.21, 156.24, 156.25, 156.25, 156.25, 156.25 |

Cycles 10 to 19 of the transistor run lie between 156.08 and 158.93 ps, and the model holds 156.25 ps. Both rings
take most of the step at the first pulse pair (159.2 ps on transistors, 152.9 ps in the model). The largest
difference is 6.3 ps in cycle 1, so loop.model_error_pct is 4.02% against the limit of 20%. After cycle 1 the transistor
samples wander by a few picoseconds while the model settles. The tracking loop moves the code on transistors, but
the model holds its codes.

## Cost

The step adds 20 reference cycles to the transistor run, about 200 ns. In the run above the transistor run took
2278 s of ngspice for 55824 time points (the logic in Icarus, 105 time reversals counted), the tuning deck with its
response runs 248 s for 7474 points, the model's step run under a second, and the bench 2534 s. The signoff run took
2499 s of user CPU. Before the trim search and KLU the run at tt took 3100 s and the bench 2918 s, and at ss 2115 s and
2181 s. These are over the 30-minute limit of a run and the loop's 25-minute share. So the sign-off command stays
`transistor` without the step, and model_agreement is not printed by a CI bench. The step could move out of the
transistor run into the tuning deck's process: the ring, its bias and DAC, the replicas, the pulse path and the
buffers at the transistor run's final code, injected from the start, pulled in over 8 reference cycles and stepped,
with the codes held as in the model's side. At the response run's 1.4 s of CPU a nanosecond that is about 7 minutes
for 280 ns, and no logic runs in it.

## Step in the sign-off run

The transistor run now starts in lock (the note "Transistor run started in lock"), tracks ten cycles, takes the T/8
step and follows ph0 for ten cycles more, so the comparison runs in CI at every corner. The model's pull comes from
the same tuning process's response runs, at the code the run starts from. At tt
(`signoff sim signoff/isovane.toml loop --corner tt`, schematic, before the logic's DR35 changes were merged):

| Run | ph0 delay after the step, reference cycles 0 to 9 (ps) |
|---|---|
| transistors | 1.64, 164.67, 163.31, 159.31, 156.67, 157.85, 158.70, 157.33, 157.15, 155.60 |
| model | 0.00, 149.66, 154.53, 155.80, 156.13, 156.22, 156.24, 156.25, 156.25, 156.25 |

The transistor ring ran 0.053% detuned between the pulses before the step. The largest difference is 15.0 ps in cycle
1, so loop.model_error_pct is 9.61%. The earlier 4.02% was taken from power-up, with the ring at code 443 after the
trim search and 0.135% detuned. At ss the model's pull fit fails its own check on the response samples (the note "Phase response fit at
the slow corner"), so the bench does not run the model's step there and prints no loop.model_error_pct.
