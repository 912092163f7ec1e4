# Detector clock on the wrong reference edge

Replica A inverts: ref_p rising drives repa_p low, so the receiver behind it, and with it pulse 1, fires on the
reference's falling edge. The first det_delay resolved ref_p against ref_n and so fired on the rising edge, half a
reference period away from the pulse it copies. The skew bench's prerun found no pulse where the copy expected one.

Fix: det_delay's receiver resolves ref_n against ref_p, and the pulse bench's stand-in receiver does the same, so
every copy in the detector path follows the same edge as pulse 1.
