# Settling run counted the other crossing at ss

The settling run at ss (behavioural ring, phase buffers, divider and det_delay fitted to the transistor run of
`signoff sim signoff/isovane.toml loop --corner ss`, the other blocks schematic; the run and its figures are in the note
"CPU time of the settling run") left div_invert at 0 for the whole run. From the 1% preset (code 426) the integrator
walked the code down through the zero-detuning code 390 to 327, 1.741% below it, and held it there. The logic declared
lock 52 reference cycles after pulse 1 and kept it for the 100 held cycles with no loss, but the waveform check found
the ring not locked, with 88 ps of phase wander, and the detector clock sat 19.7 ps after the divided edge over the
last 16 cycles. This is the first review's DR1 failing case: the divider counted the crossing half a ring period from
the one the detector clock is set for, so the loop ran to the edge of its lock range, where the ring slips and the
decisions split.

The transistor run at ss, which starts at the zero-detuning code, set div_invert to 1 with the same aligner. The
settling run's ring was 1% fast and a quarter period from a lock point when injection began, and the logic reads pol
after four pull-in cycles, so the sample may have been taken from a ring still slipping. It may also come from the
behavioural blocks, whose replica B and tap timing are fitted only in frequency and delay, not in their edge against
pol's sample clock. The two causes were not separated.

Open. The next step is to save trig_b, tap5 and pol in the settling run and read the tap's state at the sample against
the ring's phase over the pull-in cycles. If the ring is still slipping at the read, the polarity check needs the ring
pulled in first, which the logic's four pull-in cycles do not ensure from the specification's start.

While lock is declared on a ring that slips, the bench prints no lock_cycles, because it checks lock on the waveforms.

## Settling run on the model's ring

The settling run now holds the model's phase-domain ring in place of the oscillator and divider, with the replica
stages, pulse generators, det_delay, the aligner and the detector on transistors, and the logic with its three
agreeing pol reads and its watchdog (doc/notes/settling-run-cost.md). From the 1% step with the ring a quarter period
from a lock point, the ss run (`signoff sim signoff/isovane.toml loop --corner ss`, its settling part run again from
the same folder) restarted the divider once after the step and locked on the right crossing, 44 reference cycles
after the step: over the 100 held cycles the divided edge stayed within 6.1 ps of the detector clock, with div_invert
at 0 where the trim search before the step had set it to 1, so the ring locked at its other lock point. The watchdog
did not fire. The recovery through the
watchdog was therefore not exercised on transistor blocks; the logic bench's wrong-crossing cases still cover it.
