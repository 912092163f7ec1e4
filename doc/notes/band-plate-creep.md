# Off band capacitors creep after start-up

Started from its operating point, the ring read up to 0.4% low and crept up over hundreds of nanoseconds. The bottom
plate of a band capacitor whose switch is off floats; it starts at 0 V under a high node and is pumped as the node
swings, until it settles at its own level.

Fix in the osc bench: initial conditions on the floating plates, so every measured point starts settled. The loop runs
start from power-up and keep the creep, which the tracking loop follows. The plate nodes will be renamed once the ring
core is drawn.
