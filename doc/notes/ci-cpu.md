# CI's CPU against its cap

CI must finish within 200 minutes of CPU, so that it also ends inside its 120 minutes on a 2-core machine. With every
bench that holds a row of the specification in the sign-off run, the benches' logged CPU adds up to about 250 minutes
on this 8-core machine, each bench timed with eight to twelve other runs beside it.

| Bench | Minutes of CPU, three corners |
|---|---|
| loop, tuning and the transistor run with the step | 65 |
| phases, 16 samples at 800 MHz | 49 |
| model, with the noise budget at ss | 47 |
| phases_low, 4 samples at 700 and 600 MHz | 24 |
| standby, asleep and wakes | 20 |
| inject | 13 |
| phases_systematic | 12 |
| osc | 8 |
| dac_step, logic, ring and the unit tests | 11 |

## Attempts

1. Each bench was cut to the blocks its rows name, a start near steady state and the fewest cycles that decide the
   figure: the loop's transistor run starts in lock from a snapshot of the free ring (1531 to 2191 s before, with the
   step outside CI), the inject bench takes its phase response from one free-running transient (776 to 1054 s before),
   the phases benches start from keyed presets with no code search (225 to 562 s a sample before, plus a search), the
   model runs its logic on Verilator (1075 to 1482 s before), and the standby wakes run the blocks each figure names
   (935 to 1400 s before).
2. The two largest were timed again part by part. The loop's ff run spends about 849 s of its transistor run in the
   operating point, where gmin stepping fails twice before source stepping finds it; skipping gmin stepping found
   another operating point at tt and did not finish sooner at ff, so it was not kept. In the phases benches nearly all
   of a sample is the transient that decides its figures; stopping 1.6 ring periods after the last pulse saved about 1%
   of the points and was not applied.
3. The sign-off run holds at most four simulations at once, because a time point of ngspice costs about half as much
   again when eight runs share the machine.
4. The loop's transistor run starts its divider path (the aligner, the divider, the detector and det_delay) from an
   operating point of those blocks alone, solved with their inputs held at the tuning run's snapshot, so the whole
   top's operating point starts with every node held and needs no gmin or source stepping. On the first 4 ps of
   the decks the operating point took 1010 s of CPU before and 19 s after at ff (the path's own 6.5 s included),
   and 116 and 15 s at tt. The transistor run keeps about the same time points (17086 against 17105 at tt, 14363
   at ss as before, 17488 against 17502 at ff). With about ten runs on the machine the bench took 1464 s at tt
   before and 1276 s after, 985 s at ss and 1567 s at ff (751 and 2065 s in the earlier, lighter-loaded runs). The
   42 ns before tracking and the tuning run's 6151 to 8741 points were left as they are, because the restart and
   the two probe cycles set the trim, and the phase response runs feed the model's pull.

5. The phases benches start each lock state from its own preset, taken one ring period before a settled pulse, and
   run three pulses a state, with both states and the free-running cycles in one ngspice process a sample. Side by
   side on the same load the earlier form took 124 s for an 800 MHz sample at tt and the new one 59 to 90 s; about
   53 minutes over three corners at the sign-off run's load against 85 (doc/notes/phases-bench-cost.md). The standby
   bench runs on KLU with the fine DAC as its Norton equivalent in the count run and its top asleep in one run:
   359, 284 and 429 s at tt, ss and ff against 375, 324 and 486 s (doc/notes/standby-bench-cost.md).

The settling run then came into the loop bench (753 and 833 s at tt and ss with about nine runs on the machine), so
the loop bench is larger than before these attempts. The README's budget table gives each bench's figures and CI's
own total. What remains is the bench time itself: the
loop's transient and tuning run, the second lock state and 10 ps step of the phases benches, and the model's fits.
