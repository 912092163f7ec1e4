ring stand-in that never starts, s1p held below s1n
vs1p s1p 0 0
vs1n s1n 0 0.55
