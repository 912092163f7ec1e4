# Watchdog and last count in the logic bench

Three faults were met while the watchdog, the pol reads and the last fine count were brought up in the logic bench
(model, tt). The figures after each fix are from `signoff sim signoff/isovane.toml logic --out build/full4`.

## One firing counted twice

The first wrong-crossing cases ended with the recalibrations register at 2 after one firing. The watchdog cleared its
armed flag on the edge after it fired, so in the calibration start cycle the fine code was still out of range and the
watchdog fired again. The firing now clears the flag on its own edge, and test_watchdog checks that the register
counts one for each injection turned off.

## Trim searched at the detuned start

With the trim search on, the wrong-crossing cases locked on the right crossing but settled at 0.43% (fine 1% high)
and -0.41% (1% low) of detuning. The calibration after the firing loads the override codes again, so the trim was
searched at a code 1% from zero detuning and absorbed the static phase offset, which is the fault DR31 describes. The
logic behaves as specified. The cases now write the control register with the trim search off and settle at -0.002%.

## Search left 1.6 LSB off

With the bit 1 decision counted over 8192 cycles, cold6 calibrated at fine 445 against 443.4, a count error of 0.038%
against 0.024% (0.012% plus half an LSB). The bit 2 decision had been taken over 2048 cycles with the target within
0.05% of its trial code, and the later bits cannot undo it. The code found by the search is now counted once more
over 8192 cycles and moved by the error, so cold6 ended at 444 (0.015%), cold7 at 514 (0.002%) and reset_cold8 at 524
(0.0001%). test_calibration misleads the search by 0.1% during bits 2 and 1 and checks that the last count brings the
code within one LSB.
