# Jitter set by the noise of the ring's supply current

The noise budget at ss gave 12.3 ps rms from 10 kHz to 50 MHz with the fine DAC of the last commit, against the
specification's 8 ps (schematic blocks, estimate). Almost all of it was the noise of the current that the fine DAC
feeds the ring: 12.3 ps, against 0.55 ps from the ring's own devices, 0.16 ps from the assumed injection path and
0.13 ps from the assumed reference.

The fine DAC copies 50 uA from the bias into the ring's supply through a 1:32 mirror, and the code cells through a
1:12 one, so the noise of the beta multiplier and of the mirrors' input devices reaches the ring multiplied by the
mirror ratio. At ss the DAC's output noise read 0.53 nA/rtHz at 10 MHz and 9 nA/rtHz at 1 kHz. The injection removes
most of the ring's phase error at each reference edge, with a corner near 12 to 14 MHz, so the current noise below
that corner reaches the output almost whole, and the white part above 100 kHz carried most of the jitter.

## Filter on the base mirror

The filter below was first built and run on a copy of the nine-bit fine DAC, and is now in the ten-bit DAC (the note
"Noise filter in the ten-bit fine DAC"). In the copy, the base mirror's output gates (pfilter) are fed from its
diode through a low-pass filter, while the code cells' mirror stays as it was, so a code step still settles within a
reference cycle.

| Part | Device | Value |
|---|---|---|
| resistor | sky130_fd_pr__res_xhigh_po_0p35, l = 70 um | about 400 kOhm |
| capacitor | sky130_fd_pr__cap_mim_m3_1, 50 x 50 um, to vdd | about 5 pF |
| pole | | about 80 kHz |

The capacitor is set by the filter's own noise. The resistor's thermal noise on the gates integrates to kT/C, and
almost all of it lies below the injection's corner, where the ring passes supply current noise whole, so it reaches
the output through the 32 output devices' transconductance. 5 pF keeps this part well inside the specification and is
still charged within the wake. The resistor sets the pole, and above the pole its own noise density falls as R
rises, so it is made as long as the wake's residual offset and the leakage of the parking device allow.

The capacitor goes to vdd, so the output devices' gate-source voltage holds through supply steps. In sleep the filter
node parks at vdd, the mirror's off level, like pbase.

## Wake bypass

A one-shot inside the block, timed by 200 kOhm of sky130_fd_pr__res_xhigh_po_0p35 into a 0.45 pF cap_mim_m3_1 from
the DAC's own sleep inverter, gives a wake pulse of about 90 ns at tt after sleep falls. During the pulse a switch
shorts the filter's resistor, and a copy of the base branch, twice its size, is switched onto the filter node, so the
capacitor slews from vdd with 150 uA rather than 50 uA and settles through three times the diode's transconductance.
The copy runs at the base's current density, with its sink's drain at the filter node's voltage, so it leaves the
node at the base's level. Its sink is switched at the gate, for the reason given in the note "Fine DAC wake release
kicked the bias".

## Results

Schematic blocks with the filtered copy of the fine DAC, N = 8, estimates for the jitter. Each figure is from one
`signoff sim` run of a command bench, one corner a run, one thread. The noise budget's codes are its own band search on the ring of the
working tree (band 2 at ss), whose supply gain of 400 MHz/mA is above the 291 MHz/mA of the run that gave 12.3 ps, so
the two jitter figures are not from the same ring.

| Figure | Command | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | `python3 model/noise_budget.py --corner C --out "$SIGNOFF_DIR"` | 2.75 | 2.57 | not run |
| jitter_ring_supply_ps | same run | 2.68 | 2.48 | |
| jitter_ring_thermal_ps | same run | 0.54 | 0.64 | |
| supply_gain_mhz_per_ma, injection_correction | same run | 350, 0.85 | 400, 0.87 | |
| DAC output noise at 1 kHz, 100 kHz, 10 MHz (nA/rtHz) | same run | | 4.9, 0.34, 0.065 | |
| dac_step.kick_ps | `tclsh benches/dac_step.tcl` | 2.15 | 3.78 | not run |
| standby.wake_ns | `tclsh benches/standby.tcl` | 75.8 | 94.6 | 56.6 |

The ss noise run was made on the first form of the wake circuit, whose helper sink was switched at its drain. Outside
the wake both forms carry no current in the helper, so their noise at the operating point differs only by the
helper's gate sitting at vbn rather than at vss. The tt run is of the final form. The ff noise run was not made.

At ss the wake of 94.6 ns leaves 5 ns to the specification's 100 ns. Earlier standby runs of the unfiltered DAC gave
59 to 74 ns, so the filter's slew costs about 30 ns at ss. The kick of the DAC step at ss is over the project's 3 ps
row, which is compared with the unfiltered DAC on the same ring in the table below.

| dac_step.kick_ps, same ring | tt | ss |
|---|---|---|
| fine DAC of the last commit | 2.47 | 3.90 |
| fine DAC with the filter | 2.15 | 3.78 |

The filter leaves the DAC's DC current unchanged at tt, within 0.35 uA of 1.72 mA at fine codes 0, 256 and 511
(operating point of the bias and the DAC into 1.3 V). At ss and 125 C it is 9 uA (0.57%) lower at each code, because
about 3.5 nA of leakage from vdd into the filter node, through the parking device and the off helper switch, raises the
node 1.4 mV above pbase across the 400 kOhm. The tuning at the hot corner moves by some ten fine steps, and the offset
grows with temperature. Longer parking and helper switch devices would cut it and have not been tried.

With the filter the estimate meets the jitter row at ss, and the stretch row of 6 ps as well. The slow corner's wake
margin, the wake's slow residual offset, the hot leakage offset and the budget at ff remain open.

## The filter's devices

The copy replaced the output mirror's gate node with pfilter and added these lines to the fine DAC:

```
xpbo vring pfilter vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32

* noise filter on the output gates, pole near 80 kHz
* The mirror multiplies the noise of the bias and of xpbd by 32, and the ring
* turns that current into phase up to the injection's corner near 12 MHz.
* The capacitor trades the filter's own kT/C against the charge the wake must
* supply. Above the pole the resistor's noise density falls as R rises.
xrfilter pbase pfilter vss sky130_fd_pr__res_xhigh_po_0p35 l=70 mult=1 m=1
xcfilter vdd pfilter sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1 m=1

* wake bypass
* For about 90 ns after sleep falls the filter is shorted and a copy of the
* base branch, twice its size, is switched onto pfilter. Through 50 uA alone the
* 5 pF would take some 130 ns to slew from its parked level at vdd. The copy runs at
* the base's current density, so it charges the capacitor to the base's level and
* leaves it there when it lets go.
xbyn pbase wake pfilter vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xbyp pbase wake_n pfilter vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xhd hmid pfilter vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
* carries no current once the copy is balanced, so pfilter sees xhd's drain
xhw hmid wake pfilter vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xhs hmid hgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=200 m=200
* The copy's sink is switched at its gate, not its drain. Switched at the drain,
* its falling drain pulled vbn down 20 mV through the gate overlap at release.
xhgn vbn wake hgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xhgd hgate wake_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* wake one-shot from sleep
* 200 kOhm into 0.45 pF; late is sleep delayed by about 90 ns at tt
xrd sleep_n delay vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xcd delay vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 m=1
xlip late delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xlin late delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xwp1 wake_n sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xwp2 wake_n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xwn1 wake_n sleep_n wmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xwn2 wmid late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xwip wake wake_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 mult=1 m=1
xwin wake wake_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* the filter parks at the mirror's off level, so every wake starts alike
xofft pfilter sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
cpfilter pfilter vss 5f
chmid hmid vss 2f
chgate hgate vss 2f
cdelay delay vss 1f
clate late vss 1f
cwake wake vss 2f
cwake_n wake_n vss 2f
cwmid wmid vss 0.5f
```
