# Injection could not be turned off

pulse_gen had no enable, while the sequencer must keep injection off until the presets are loaded and turn pulse 2 off
for single injection. Gating the trigger ahead of pulse_gen would have put an extra gate in pulse 1's path and not in
the detector replica's.

Fix: the enable is a third input of pulse_gen's NAND, in series between the input device and the delayed complement,
and the detector's replica pulse_gen has it tied to the supply, so all three pulse paths have the same gates. The
pulse's delay grew from 56 to 65 ps at tt.
