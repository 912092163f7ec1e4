bbpd bench
.include ../circuits/bbpd.spice
.include ../circuits/phase_buffer.spice

.param ring_edge=150p ring_high=1.3 data_edge=30p clk_delay=0 search_offset=0

* one detector and its sources
* clk comes through a receiver cell from a ring-like pulse pair, 2 ns high every 10 ns;
* clk_delay moves the data so that offset counts from clk's 50% crossing near 15 ns,
* where the divided edge first rises, so the 5 ns decision is always 0
.subckt detector_case vdd supply vss early params: offset=0
vclkp clkp_source vss pulse(0 {ring_high} {5n-ring_edge/2} {ring_edge} {ring_edge} 2n 10n)
vclkn clkn_source vss pulse({ring_high} 0 {5n-ring_edge/2} {ring_edge} {ring_edge} 2n 10n)
rclkp clkp_source clkp 1k
rclkn clkn_source clkn 1k
xreceiver vdd vss clkp clkn vss clk phase_buffer
vinp inp_source vss pulse(0 {vdd} {15n+clk_delay+offset-data_edge/2} {data_edge} {data_edge} {5n-data_edge} 10n)
vinn inn_source vss pulse({vdd} 0 {15n+clk_delay+offset-data_edge/2} {data_edge} {data_edge} {5n-data_edge} 10n)
rinp inp_source inp 50
rinn inn_source inn 50
xbbpd supply vss clk inp inn early bbpd
* logic input and wire
cearly early vss 5f
.ends

vsupply vdd 0 {vdd}
vsupply_lead vdd_lead 0 {vdd}
vground vss 0 0

* breakpoints every 3 ps from 15 to 15.5 ns keep the steps fine where clk and data meet,
* so long steps elsewhere keep the bisection quick
vgrid grid 0 pulse(0 1 15n 3p 3p 3p 12p 40)
rgrid grid 0 1k

xlead vdd vdd_lead vss decision_lead detector_case offset=-100p
xm10 vdd vdd vss decision_m10 detector_case offset=-10p
xm3 vdd vdd vss decision_m3 detector_case offset=-3p
xm1 vdd vdd vss decision_m1 detector_case offset=-1p
xp1 vdd vdd vss decision_p1 detector_case offset=1p
xp3 vdd vdd vss decision_p3 detector_case offset=3p
xp10 vdd vdd vss decision_p10 detector_case offset=10p
xsearch vdd vdd vss decision_search detector_case offset={search_offset}

.control
set num_threads=1

* receiver delay, then the run with the data placed about clk
tran 100p 15.4n
let supply = v(vdd)[0]
let half = supply/2
meas tran t_clk_first when v(xlead.clk)=$&half rise=2
let delay = t_clk_first - 15n
alterparam clk_delay = $&delay
reset
tran 100p 21n
let supply = v(vdd)[0]
let half = supply/2

* decisions before the divided edge arrives, and held after clk falls at 17 ns
meas tran before_m10 find v(decision_m10) at=14n
meas tran before_p10 find v(decision_p10) at=14n
meas tran level_m10 find v(decision_m10) at=20.5n
meas tran level_m3 find v(decision_m3) at=20.5n
meas tran level_m1 find v(decision_m1) at=20.5n
meas tran level_p1 find v(decision_p1) at=20.5n
meas tran level_p3 find v(decision_p3) at=20.5n
meas tran level_p10 find v(decision_p10) at=20.5n
let early_before = (before_m10 gt half) + (before_p10 gt half)
let early_m10 = level_m10 gt half
let early_m3 = level_m3 gt half
let early_m1 = level_m1 gt half
let early_p1 = level_p1 gt half
let early_p3 = level_p3 gt half
let early_p10 = level_p10 gt half

* clock to early, a case far from the threshold rising at the 15 ns decision
meas tran t_clk when v(xlead.clk)=$&half rise=2
meas tran t_early when v(decision_lead)=$&half rise=1 td=$&t_clk
let clk_to_q_ps = (t_early - t_clk)*1e12

* power of one detector over one reference cycle
meas tran supply_charge integ i(vsupply_lead) from=10.5n to=20.5n
let bbpd_power_uw = -supply*supply_charge/10n*1e6

print early_before early_m10 early_m3 early_m1 early_p1 early_p3 early_p10 clk_to_q_ps bbpd_power_uw

* input-referred offset by bisection on the search case
set low_offset = -40e-12
set high_offset = 40e-12
set steps = 0
while $steps < 8
  let middle = ($low_offset + $high_offset)/2
  set middle = $&middle
  alterparam search_offset = $middle
  reset
  tran 100p 16.5n
  meas tran level_search find v(decision_search) at=16.4n
  let fast = level_search gt v(vdd)[0]/2
  if fast
    set low_offset = $middle
  else
    set high_offset = $middle
  end
  let steps = $steps + 1
  set steps = $&steps
end
let offset_ps = ($low_offset + $high_offset)/2*1e12
print offset_ps
.endc
.end
