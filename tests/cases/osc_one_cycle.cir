ring stand-in that stops after its first cycle, s1p high from 0.25 to 0.75 ns and low after
vs1p s1p 0 pwl(0 0 240p 0 260p 1.1 740p 1.1 760p 0)
vs1n s1n 0 0.55
