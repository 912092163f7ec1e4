# Phase buffer power and input capacitance read low

The buffer bench integrated the supply charge and the input charge from the fifth to the ninth input period (6.25 to
11.25 ns), but its transient stopped at 10 ns. The last 1.25 ns held no charge while the averages still divided by the
whole window, so both figures read three quarters of their value. For the first-cut buffer at tt the bench printed
193 uW, where a window inside the run gives 257 uW, so twelve buffers read 2.3 mW against the architecture's 2.4 mW
while they drew 3.1 mW. The input capacitance of the buffer with the doubled input pair read 2.5 fF on inp and 3.7 fF
on inn, where it is 3.4 fF and 5.0 fF.

Fix: the transient runs to 12 ns, and the bench stops with an error when its window ends after the last time point.
