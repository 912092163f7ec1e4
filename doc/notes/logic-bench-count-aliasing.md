# Count windows read the ring as slow at every band

The first run of the logic bench around the phase-domain model ended in cal_fail at N = 8 although the ring reaches
800 MHz near band 18. The band search cleared every bit, and the fine search then climbed to 511 at band 0. The model
deck limited the time step to 5 ns, so ngspice took about two points a reference cycle. div_out, a waveform at the
ring frequency over N (100 to 240 MHz during a search), was sampled below twice its frequency, and the adc_bridge
passed too few edges to the Gray counter.

Fix: the bench runs the model with a largest time step of 1 ns, which puts at least four points in a div_out period
up to 250 MHz. The search then chose band 18 as the ring law predicts. The model's CPU time a simulated microsecond
did not change, because the solver's iterations, not its time points, set it.

The same symptom came back once the model deck tied div_out low by default, to save time points in runs that do not
count: every window counted nothing, every recalibration ended in cal_fail, and in tracking each 64-cycle window
reported a count mismatch, so lock was lost every 40 to 80 cycles. The bench now asks the deck for the bridged div_out
(its count setting).
