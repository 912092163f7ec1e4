800 MHz ring stand-in, s1p high for 40% of the cycle, first rise crossing 0.25 ns after the start
vs1p s1p 0 pulse(0 1.1 240p 20p 20p 480p 1.25n)
vs1n s1n 0 0.55
