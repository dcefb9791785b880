Model bench walks started off their levels
==========================================

Two faults in the model bench's first walks moved their levels. Each
ringamp took its supply through 1 Ohm while the static sweep took it
directly, so the supply drop moved the trip point and every residual read
a constant -17.5 uV at ss_cold in both directions. The ringamps now take
the supply as the static sweep does, and the residuals read -0.7 uV to
+3.4 uV.

The hold walk's dump capacitor hangs on a switch that was open at time
zero, so its top plate started wherever the operating point left it. At
ss_cold it happened to sit near the summing node, but at ff_hot the first
dump moved int2's output to +0.15 V instead of -0.30 V, and the walk ran
from +0.15 V to +0.75 V. The dump switch is now closed through reset, so
the top plate starts at the summing node.
