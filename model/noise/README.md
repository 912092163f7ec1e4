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

The 800 MHz codes come from a band search at mid-scale fine code and two fine points, in one ngspice process, unless
`--band` and `--fine` are given. `--kicks` sets the number of ISF kicks (20 to 50), and `--blocks` says whether the
netlist holds schematic or extracted blocks, for the labels. The oscillator in every deck is the bias, the fine DAC and the ring core, with the
six phase buffers into 20 fF, the six tap buffers and the analog top's wire estimates.

The impulse sensitivity function (ISF) of node s1p comes from one transient. After 10 cycles of settling, 20
Gaussian kicks of 4 fC (width 2% of a cycle) are placed four cycles apart at phases spread over the cycle, with two
kicks of no charge among them. The grid offsets of the settled edges on either side of a kick are fitted by one line
with a step at the kick, so a slow drift of the period drops out, and the step gives the phase shift. Behavioural
current sources carry the kicks, because breakpoints would themselves shift the phase. The run fails when the null
kicks exceed 10% of the rms ISF. The six ring nodes are taken as equal, each a sixth of a period from the next.

A 20 uA step into the ring's supply (vring) at the end of the same transient gives the frequency gain of the supply
current.

Device noise comes from `.noise` with the sparse solver at 12 points of one unperturbed cycle. At each point the six
ring nodes and vring are held at their voltages through zero-volt probes, and a unity transresistance reads each
probe's current, so the output is the short-circuit noise current into s1p. Each point's spectrum is fitted as a
white part plus a flicker part falling as 1/f between 1 kHz and 100 MHz. The fine DAC's output is read the same way
into the held supply, which gives the current noise of the bias and fine DAC together. A 10 kOhm resistor read the same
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
both replica receivers, the three pulse generators, the oscillator). After four reference cycles of pull-in the ring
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

The reference is assumed at -150 dBc/Hz at 10 kHz, falling at 10 dB a decade to a -160 dBc/Hz floor, and multiplied
by N^2. The injection path is not simulated. It is assumed to add 0.2 ps rms of white timing error to each reference
edge, about three times what kT/C on its fifteen or so switching nodes gives. The phase buffers' own jitter is not
included.

Each density is integrated over 10 kHz to 50 MHz, each interval between grid points taken as a power law.

## Output

The script prints its caveat, then `name = value` lines, and writes `phase_noise.csv` (single-sideband phase noise in
dBc/Hz by source against offset) into the run folder.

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
| free_running_dbc_1mhz, locked_dbc_1mhz | dBc/Hz | total phase noise at 1 MHz |
| jitter_SOURCE_ps | ps | rms jitter of each source alone |
| cpu_s | s | CPU time of the ngspice runs |
| jitter_ps | ps | rms jitter of all sources |

`model/noise/plot.py TABLE IMAGE` draws a table with gnuplot. doc/phase_noise.png is drawn from the ss run below.

## Results

Schematic blocks, N = 8, an estimate. Each column is one run of a command bench that calls
`python3 model/noise_budget.py --corner C --out "$SIGNOFF_DIR"` under `signoff sim ... --corner C`, on the circuits of
the last commit. CPU time is that of the ngspice runs, one thread.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine | 8, 241 | 6, 222 | 13, 239 |
| ring_mhz | 802.3 | 803.5 | 802.0 |
| isf_rms_rad_per_fc | 0.00173 | 0.00154 | 0.00163 |
| isf_null_rad_per_fc | 0.00001 | 0.00005 | 0.00005 |
| supply_gain_mhz_per_ma | 348 | 291 | 376 |
| injection_correction | 0.93 | 0.77 | 0.48 |
| injection_corner_mhz | 14.9 | 12.2 | 7.7 |
| free_running_dbc_1mhz | -74.3 | -76.3 | -73.2 |
| locked_dbc_1mhz | -97.7 | -98.0 | -91.0 |
| jitter_ring_thermal_ps | 0.55 | 0.55 | 0.81 |
| jitter_ring_flicker_ps | 0.10 | 0.001 | 0.20 |
| jitter_ring_supply_ps | 13.53 | 12.28 | 22.73 |
| jitter_injection_path_ps | 0.19 | 0.16 | 0.11 |
| jitter_reference_ps | 0.15 | 0.13 | 0.09 |
| jitter_ps | 13.5 | 12.3 | 22.7 |
| cpu_s | 312 | 239 | 388 |

The bias and fine DAC current sets the jitter at every corner and puts the slow corner over the specification's
8 ps, for the reasons in the note "Jitter set by the noise of the ring's supply current". At ff the correction rests on kicks of only
3.5 ps, and an earlier form of the locked run, with its kicks before the pulse, gave 0.69 there (0.73 to 0.77 at ss),
so the ff figure is the least certain. The budget takes more than its 4 minutes of CPU at tt and ff, where the
solver's error control shortens the steps of the two long transients, as the note "CPU time of the noise budget's
transients" records.
