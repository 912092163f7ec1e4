# Lock range under the specification's 1.5% at tt

The inject bench at tt (schematic, ring free-running at 798.7 MHz, N = 8, both pulses) held lock up to +1.56% and
-1.25% detuning and lost it at +1.88% and -1.56%, so the lock range is 1.25%, below the specification's 1.5% and the
architecture's 2.5%. With pulse 1 alone it held +1.0% and -0.5%.

The phase steps per pulse that the same runs give show the cause. With both pulses the largest step that delays the
ring is about 170 ps a reference cycle and the largest that advances it about 106 ps at tt, 169 and 105 ps at ss
(means over 1/32-period bins of the phase, so the peaks are somewhat higher). A ring slower than N times the reference needs an advance of N times
its detuning each reference cycle, 1.5% of 8 ring periods or 150 ps at 1.5%, which the pulses cannot give. The pulse
releases the stage near its crossing, so it delays a late ring more readily than it advances an early one.

Not fixed here: the pulse width, the switch across the stage and the pulse timing belong to pulse_gen and the ring's
stages. The bench prints its measured response, sorted by phase within the half period, as
response_dual_phase_K and response_dual_step_ps_K and the same for pulse 1 alone (inject-phase-response.md).
