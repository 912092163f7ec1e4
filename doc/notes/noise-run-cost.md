# CPU time of the noise budget's transients

The oscillator with its twelve buffers costs about 13 ms of one core a time step, and the locked run, with the
reference buffer, replica receivers and pulse generators added, about 20 ms. The first version of the 800 MHz code
search ran seven transients of 40 cycles at 100 steps a cycle and took 324 s at ss, more than the noise budget's
whole allowance of 4 minutes a corner.

The search now runs each transient for three settling cycles and four timed ones at 50 steps a cycle, and stops each
run soon after its eighth edge, judged from the slowest frequency that the bands left to try can have. It takes 53 s
at ss and finds the same band and a fine code within 3 LSB of the earlier one. The impulse-sensitivity run uses 50
steps a cycle with Gaussian kicks, which keeps the null kicks at 3% of the rms sensitivity, and the locked run 40.

The whole budget takes 239 s at ss. At tt (312 s) and ff (388 s) it is still over its allowance: there the solver's
error control, not the step limit, sets the step in the impulse-sensitivity and locked runs (7416 against 5700
points at tt), and those two runs take 230 s at tt and 290 s at ff. Open. A looser truncation tolerance for those two
runs, checked against the null kicks and the locked run's misfit, is the next thing to try.
