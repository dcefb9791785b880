Resistor from x1 to R_B blocks slewing
======================================

Before the diode clamp, the first-stage gain was lowered with a res_high_po
from x1 to the second stage, relying on its Miller conductance. When that
resistor was smaller than R_B (42 kOhm against about 230 kOhm), the output
did not move after a 150 mV step in int1 or int2. The first stage then pulls
the far end of R_B through the resistor, so the output gate that should turn
on stays below threshold. With a larger resistor tied to the middle of R_B
the swing was no longer blocked, but the hold or reset network rang at
70 mV to 130 mV in every case tried.
The resistor was dropped for the diode clamp on x1, which limits the x1
swing without tying it to the output gates. Both results came from scratch
decks, not kept in the repository.
