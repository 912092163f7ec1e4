# Wrapper vectors wider than 32 bits

With the wrapper's input vector widened to 42 bits and its output to 36, every output of the co-simulated logic read 0
in ngspice, fine included, which holds 256 in reset. A probe module with 33 bits a port stalled ngspice, and one with 32
bits passed every bit. ngspice's Icarus shim keeps one 32-bit value pair (aval, bval) for each port, so a wider port is
cut short.

Fix: the wrapper splits each vector into a port of bits 0 to 31 and a second port for the rest (to_logic_upper,
from_logic_upper). d_cosim assigns its nodes to the ports in declaration order, so node k of each d_cosim list is
still bit k and no deck changes. cosim_smoke.sp reads det_trim and rdata bits carried by the second ports.
