# Noise budget

`model/noise_budget.py` estimates the rms jitter of the locked output from 10 kHz to 50 MHz. ngspice has no periodic
noise analysis and its devices are silent in transient, so the figure is an estimate built from simulated
sensitivities and device noise, never from the jitter of a transient. It runs the corner's transistors through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes its decks and logs into the folder given by `--out`, and exits
non-zero when a simulation fails, an output is missing or unreadable, or a check below fails.

```
python3 model/noise_budget.py --corner ss --out DIR [--ratio 8] [--band B --fine F] [--kicks 20] [--blocks schematic]
```

## Method

The 800 MHz codes come from a band search at mid-scale fine code and one more fine point, in one ngspice process,
unless `--band` and `--fine` are given. Each search run times two cycles after the first. The chosen band's run at
mid-scale is the first fine point and a run at quarter scale the second, and the fine code is interpolated between
them. `--kicks` sets the number of ISF kicks (20 to 50), and `--blocks` says whether the netlist holds schematic or
extracted blocks, for the labels. The oscillator in every deck is the bias, the fine DAC and the ring core, with the
six phase buffers into 20 fF, the six tap buffers and the analog top's wire estimates.

The impulse sensitivity function (ISF) of node s1p comes from one transient at 50 steps a cycle. After 7 cycles of
settling, 20 Gaussian kicks of 4 fC (width 2% of a cycle) are placed three cycles apart, with two kicks of no charge
among them. Each kick lands about 0.65 of a cycle later in phase than the one before, so the kicks cover the cycle
and no two lie closer than 2.6 cycles. The grid offsets of all settled crossings of the six ring nodes, rising and
falling, are fitted at once by a constant for each of the twelve crossings of the cycle, a step at every kick and a
slow drift (quadratic, with a change of curvature every 24 cycles), and each step gives its kick's phase shift. The
twelve crossings share the ring's phase once it has settled and average out the timing error of any one of them,
which leaves one or two settled s1p edges between kicks enough at ff. A crossing less than 1.5 cycles after a kick,
or less than 0.1 cycle before its centre, is left out, because the ring takes more than a cycle to settle after a
kick and a kick's leading half already moves an edge just before its centre (the note "Kicks at the measured
crossing"). The fit fails when a stretch between kicks holds no settled crossing. Behavioural current sources carry
the kicks, because breakpoints would themselves shift the phase. The run fails when the null kicks exceed 10% of the
rms ISF. The six ring nodes are taken as equal, each a sixth of a period from the next.

A 20 uA step into the ring's supply (vring) at the end of the same transient gives the frequency gain of the supply
current.

Device noise comes from `.noise` with the sparse solver at 12 points of one unperturbed cycle. At each point the six
ring nodes and vring are held at their voltages through zero-volt probes, and a unity transresistance reads each
probe's current, so the output is the short-circuit noise current into s1p. The holds are moved from point to point
by `alter`, so the circuit is built once, and each point's plots are destroyed once its spectrum is written, because
ngspice slows down as plots pile up. Each point's spectrum, two points a decade from 1 kHz to 100 MHz, is fitted
as a white part plus a flicker part falling as 1/f. The fine DAC's output is read the same way
into the held supply, five points a decade, which gives the current noise of the bias and fine DAC together. A 10 kOhm resistor read the same
way must give 4kT/R within 2%.

The free-running phase noise follows Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators",
IEEE JSSC 1998). With h the measured phase shift per coulomb, W and K the white and flicker parts of the node noise at
each phase, and six nodes:

| Source | One-sided phase noise S(f) |
|---|---|
| ring, thermal | 6 mean(h^2 W) / (2 pi f)^2 |
| ring, flicker | 6 mean(h sqrt(K))^2 / (f (2 pi f)^2) |
| bias and fine DAC current | Kv^2 S_I(f) / f^2, with Kv the supply gain in Hz/A |

Below the supply's pole the DAC fixes the ring's mean current, so the ring's own devices move the supply voltage
rather than its current, and that path is left out.

The injection's correction per reference edge, beta, comes from a short locked run with both pulses (reference buffer,
both replica receivers, the three pulse generators, the oscillator). After three reference cycles of pull-in the ring
takes three kicks of up to 0.1 rad, two reference cycles apart and a third of a ring period apart in phase, each
1.2 ns after a pulse has ended. The ring's last edge before each pulse is sampled. The samples are fitted by a constant,
a slow linear drift of the lock, what the pull-in left and each kick, the last two falling by 1 - beta a pulse, with
beta searched and the rest found by least squares. The run fails if the largest kick is under
1 ps, or if the drift or the misfit exceeds a tenth of it. Each reference edge removes beta of the ring's phase
error, so

| Path | Transfer to the output |
|---|---|
| ring | 4 sin^2(pi f / fref) / (1 + (1 - beta)^2 - 2 (1 - beta) cos(2 pi f / fref)) |
| reference and injection path | beta^2 / (1 + (1 - beta)^2 - 2 (1 - beta) cos(2 pi f / fref)) |

The ring's transfer rises as (f / fc)^2 below the corner fc = beta fref / (2 pi).

The injection path's noise comes from `.noise` at its edges in the locked run's last reference cycle before the
kicks. Each pulse's path is taken edge by edge: the reference buffer's four inner nets and its two outputs, the
pulse's replica outputs, its receiver's amplifier, inverter and output, the pulse generator's nets for the leading
edge (pulse_b, the output) and for the trailing edge (d1, d2, late_b, pulse_b, the output), and the two ring nodes
that its switch joins. For each net, the edge is its last crossing of its mid level before the pulse's leading or
trailing edge, and for the ring nodes before a quarter period after the pulse. At each edge the locked circuit, with
its reference held, has every net of both paths, the ring nodes and vring held at their voltages of that moment.
The held net's probe gives the current I that charges the net at its crossing, read from the operating point that
the noise analysis keeps (`keepopinfo`), and its short-circuit noise current, fitted as white W plus flicker K/f.
The net integrates its noise current from its rail to its crossing, a time
t = swing / (2 |slope|), and the charge reaches the crossing divided by I, so

| Part | Timing error of one edge |
|---|---|
| white | variance W t / (2 I^2), white from edge to edge |
| flicker | density K t^2 / (I^2 f) |

The edges of each chain (a pulse's leading or trailing edge with the path before it) add, and the worse of the four
chains is taken for the whole injection. Both pulses set the ring's phase together, so this bounds any weighting of
their two errors. The ring node of an injection edge also carries the ring's own devices, which the ring's part
already counts. The held current must charge the net in the direction it moves.

The reference is assumed at -150 dBc/Hz at 10 kHz, falling at 10 dB a decade to a -160 dBc/Hz floor, and multiplied
by N^2. The phase buffers' own jitter is not included.

Each density is integrated over 10 kHz to 50 MHz, each interval between grid points taken as a power law.

## Output

The script prints its caveat, then `name = value` lines, and writes `phase_noise.csv` (single-sideband phase noise in
dBc/Hz by source against offset) and `injection_edges.csv` (each edge of the injection path with its slope, window,
held current, noise and timing error) into the run folder.

| Name | Unit | Meaning |
|---|---|---|
| band, fine | | codes of the run |
| ring_mhz | MHz | free-running frequency in the ISF run |
| isf_rms_rad_per_fc, isf_dc_rad_per_fc | rad/fC | rms and mean of the ISF of s1p |
| isf_null_rad_per_fc | rad/fC | rms shift of the null kicks |
| supply_gain_mhz_per_ma | MHz/mA | frequency gain of the ring's supply current |
| injection_correction | | beta |
| injection_corner_mhz | MHz | fc |
| locked_kick_ps, locked_misfit_ps | ps | largest fitted kick and the rms misfit of the locked run's samples |
| injection_path_edge_ps | ps | white timing error of the injection path an edge, worst chain |
| free_running_dbc_1mhz, locked_dbc_1mhz | dBc/Hz | total phase noise at 1 MHz |
| jitter_SOURCE_ps | ps | rms jitter of each source alone |
| cpu_PART_s, cpu_s | s | CPU time of each ngspice run (tune, isf, noise, locked, edges) and of all |
| jitter_ps | ps | rms jitter of all sources |

`model/noise/plot.py TABLE IMAGE` draws a table with gnuplot, and `make plot-noise` draws doc/phase_noise.png from an
ss run's table.

## Results

Schematic blocks, N = 8, an estimate. Each column is one run of `python3 model/noise_budget.py --corner C --out DIR`
with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` from `signoff sim` of a command bench that calls it, on the
circuits of the last commit. CPU time is that of the ngspice runs, one thread, and moved by up to two thirds with the
load of the machine during these runs (the note "CPU time of the noise budget's transients").

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine | 7, 434 | 2, 387 | 15, 490 |
| ring_mhz | 800.4 | 800.8 | 800.0 |
| isf_rms_rad_per_fc | 0.00171 | 0.00202 | 0.00151 |
| isf_dc_rad_per_fc | 0.00102 | 0.00116 | 0.00083 |
| isf_null_rad_per_fc | 0.00008 | 0.00009 | 0.00006 |
| supply_gain_mhz_per_ma | 345 | 392 | 312 |
| injection_correction | 0.85 | 0.92 | 0.68 |
| injection_corner_mhz | 13.6 | 14.7 | 10.8 |
| injection_path_edge_ps | 1.21 | 1.48 | 1.34 |
| free_running_dbc_1mhz | -91.7 | -91.9 | -90.8 |
| locked_dbc_1mhz | -113.9 | -114.4 | -111.2 |
| jitter_ring_thermal_ps | 0.53 | 0.65 | 0.58 |
| jitter_ring_flicker_ps | 0.08 | 0.01 | 0.15 |
| jitter_ring_supply_ps | 2.75 | 2.55 | 3.55 |
| jitter_injection_path_ps | 1.06 | 1.39 | 0.99 |
| jitter_reference_ps | 0.14 | 0.15 | 0.12 |
| jitter_ps | 3.00 | 2.98 | 3.74 |
| cpu_s | 320 | 285 | 514 |

The bias and fine DAC current sets the jitter at every corner, and the injection path comes next, from replica b
and its receiver (the note "Noise of the injection path"). On the same circuits and codes the budget with kicks four
cycles apart, fitted on s1p's rising edges alone, gave 3.02, 2.96 and 3.51 ps at tt, ss and ff, with corrections of
0.85, 0.94 and 0.75.

The correction rests on the ring's locked phase, which moves with the fine code, and it is the least certain figure
of the budget. The locked run's kicks are sized from the largest ISF, and the new fit moved that by a few percent, so
the correction moved by 0.4% at tt, 2.3% at ss and 9% at ff, and the jitter by -0.4%, 0.7% and 6.4%. At ff the lock
still wanders by 4 ps from pulse to pulse before the first kick, against kicks of 16 ps (the note "Settling of the
locked run").
