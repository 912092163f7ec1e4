# Logic ran at twice the reference rate

With an adc_bridge whose low and high thresholds differed, each rising edge of ref_clk reached Icarus as 0 to x and
then x to 1, two rising edges, so every counter and the integrator ran twice a reference cycle.

Fix: every bridge into the logic has in_low equal to in_high (half the supply), so an edge is one event.
