800 MHz ring stand-in that starts with s1p above s1n, first fall crossing 0.25 ns after the start
vs1p s1p 0 pulse(1.1 0 240p 20p 20p 730p 1.25n)
vs1n s1n 0 0.55
