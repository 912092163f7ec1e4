# Ring frequency drifts 44% over temperature

The osc bench's drift runs hold the band and fine code chosen for 600, 700 and 800 MHz at the corner's temperature and
move the die to -40 and 125 C. At tt the ring at band 9, fine 265 went from 625 to 977 MHz: the beta multiplier's
current rises with temperature (the ring's supply current from 1.53 to 2.34 mA), and the ring follows its current. The
fine range spans 28%, so the fine_drift row reads -18.1% at tt, -19.1% at ss and -11.2% at ff, and the tracking loop
could not hold lock through the specification's temperature ramp.

Open. The bias must give the ring a current whose temperature slope cancels the ring's own, within 0.05% of f per
degree, as the architecture budgets. The row stays on the pending list with these figures.
