# Relock of the model bench at the three corners

The model bench's standby run locks from presets at N = 8, sleeps 1 ms while the die moves by 10 C, wakes, and sleeps
again while it moves back. With the pull fitted from single edges (design note "Phase response fit at the slow
corner") the sign-off runs (`signoff sim benches/blocks.toml model --corner C`, schematic blocks, model) gave, in
reference cycles from sleep_req falling to lock:

| Corner | First wake | Second wake | Wake fit: dead time, start, time constant |
|---|---|---|---|
| ss (cooled by 10 C, then back) | 58 | 62 | 45 ns, -69%, 9.2 ns |
| tt | 62 | 52.9 | 35 ns, -53%, 7.4 ns |
| ff | 48 | 56.9 | 28 ns, -39%, 6.0 ns |

The specification asks for 50. The earlier fit gave 44.9 and 48 at tt, with a five-term pull that over-corrected.

The logic's own bench already misses 50 by two cycles with a fixed ring (design note "Relock after a wake against the
wake budget"): the architecture's wake sequence and gear schedule take 52 cycles for a 0.5% shift. The model adds the
transistor wake of each corner, in which the ring stands still for 28 to 45 ns after sleep falls and then starts 39 to
69% slow. These runs were made before the logic's clock was bridged apart from the decision (design note "Detector
decision racing the logic's clock"); dev reruns with that change, on the same fits, are listed below.

| Corner | First wake | Second wake |
|---|---|---|
| ss | 50 | 55 |
| tt | 44 | 48.9 |
| ff | 46 | 47 |

With the clock set apart, tt and ff relock within 50 and ss misses by 5 cycles, its wake being the slowest: the ring
stands still for 45 ns and starts 69% slow.

Not met at ss. A shorter wake sequence in the architecture (the logic's note) or a faster wake of the bias and ring
at ss would close it, and neither is the model's to change. The dev figures are to be confirmed by sign-off runs.

## Sign-off run at ff with the clock set apart

The ff sign-off run (`signoff sim benches/blocks.toml model --corner ff --out build/model_ff`, schematic blocks,
model, with det_delay's weighted trim of 1, 2, 4, 7 and 14 units) confirms the dev figures. Its fit gave a lock range
of 2.90% at N = 8 and a wake that stands still for 27.6 ns and starts 39% slow.

| Run | Result | CPU (s) |
|---|---|---|
| ramp, N = 6 | lock held, largest detuning 0.0672% | 188 |
| ramp, N = 7 | lock held, largest detuning 0.0674% | 166 |
| ramp, N = 8 | lock held, largest detuning 0.0827% | 177 |
| standby | relock in 46 and 47 cycles | 96 |

The whole bench took 1169 s of CPU, the fit 534 s of it. Every ramp declared lock within 0.56 us and never lost it.

## This release, logic on Verilator

Sign-off runs on the merged tree with the logic's slip count, pol reads and watchdog (`signoff sim
benches/blocks.toml model --corner C --out build/model_final_C`, schematic blocks, model):

| Corner | First wake | Second wake | Wake fit: dead time, start, time constant |
|---|---|---|---|
| ss (cooled by 10 C, then back) | 50 | 62 | 45 ns, -69%, 9.3 ns |
| tt | 44 | 48 | 35 ns, -54%, 7.3 ns |
| ff | 46 | 48 | 28 ns, -38%, 6.1 ns |

Not met at ss. The second ss wake is close to a step of the gear schedule. A dev rerun of the same standby run from
the fit's printed parameters (four digits, build/dev) relocked in 50.0 and 50.9 cycles, on the logic before and after
the merge alike. In that trace injection starts 13 cycles after the wake, the restart comes at 17, the code moves in
steps of 4 LSB until the decisions turn at about 26, and lock is declared two 8-cycle windows after the last gear
change, at 50 and 51. The sign-off run's second wake was not traced. One more reversal before the last gear change
would cost another window and account for its 62. The wake curve is not the cause: at every corner the transistor ring is within 0.3% of its held
frequency by 94 ns, before injection starts. Closing the 50 cycles at ss needs a shorter wake sequence or gear
schedule in the logic (the logic's note "Relock after a wake against the wake budget").
