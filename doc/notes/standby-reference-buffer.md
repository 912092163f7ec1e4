# Reference buffer switching asleep

Asleep with the reference running, the analog top drew 139.4 uA at tt in the standby bench (schematic blocks, 10-bit
fine DAC), of which the reference buffer drew about 33 uA. The buffer has no sleep input, so ref_p and ref_n keep
switching at 100 MHz and charge the inputs of both replica stages and of det_delay's receiver, and their own drivers,
although everything they feed is gated.

Fix: the input inverter becomes a NOR of ref_in and sleep, so asleep in_b is held low, mid high, ref_p high and ref_n
low, and nothing past the input stage switches. The weak cross-coupled pair agrees with that state, so it draws no
current. The logic clock branch now takes ref_in directly, because the always-on logic needs its clock asleep. Its two
inverters keep their sizes, and ref_clk leads its former timing by about 107 ps, which the logic's 10 ns path to the
aligner does not notice.

A deck of the buffer alone at tt, with 30 fF on ref_p and on ref_n and 20 fF on ref_clk, compared the two forms:

| Figure | Present buffer | Gated buffer |
|---|---|---|
| supply current awake (uA) | 36.7 | 36.3 |
| supply current asleep (uA) | 36.7 | 6.9 |
| shift of ref_p and ref_n edges (ps) | | 1.6 to 2.7 later |
| change of the ref_p to ref_n skew (ps) | | -1.1 rising, +0.6 falling |
| ref_in to ref_clk, rising and falling (ps) | 214, 220 | 107, 114 |

The standby bench's top asleep at tt, run on a copy of the blocks with the gated buffer and the analog top's sleep
wired to it (schematic, det_delay already gated, fine DAC with its noise filter), read:

| Analog top asleep at tt | Present buffer (uA) | Gated buffer (uA) |
|---|---|---|
| reference running | 35.5 | 8.04 |
| reference held low | 1.10 | 1.11 |

No phase was left unparked and no output unclamped in either run, and ref_clk kept running.

What remains asleep is the logic clock branch, which charges the logic's 20 fF clock load and its own nodes at
100 MHz, about 4.5 uA of the 6.9. The specification's stretch row of 5 uA can therefore be met asleep with the
reference running only if the logic's clock is also stopped asleep, which the architecture does not provide.

The gated buffer is now in circuits/, with the sleep port after ref_in; the analog top wires it to sleep and every
bench that places the buffer alone holds it low. Its logic clock branch was halved at the same time (first inverter
0.84/0.42 um, driver 2/1 um), which keeps the edge into the 20 fF clock load near 50 ps. On a copy of the tree, the
standby bench's top asleep at tt (`signoff sim signoff/isovane.toml standby --corner tt`, schematic) read 8.03 uA
with the former clock branch and 6.69 uA with the halved one (1.10 uA with the reference held low), and the pulse
bench at tt gave ref_in to ref_p and ref_n 205.9 ps with 1.75 ps of skew and ref_in to ref_clk 151.4 ps.

About 4 uA of what remains is the 20 fF clock load itself at 100 MHz, so the stretch row of 5 uA stays unmet
while the logic's clock runs asleep.
