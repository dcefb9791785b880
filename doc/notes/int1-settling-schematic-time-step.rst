int1 settling bench stops on the schematic
==========================================

After the ringamp gained its gated slewing pair and int1 its slew logic,
``signoff sim signoff/int1.toml int1_settling --corner tt --schematic``
stops at 2049.75 ns, the clock edge that starts the integrating phase after
the input step, with "Timestep too small" (1.25e-22 s) on node
bclock#branch. The schematic netlists (int1, ringamp, tgate) and the bench
are the same as on main, so the layout is not the cause. The same command
without ``--schematic`` runs through on the extracted int1 and settles in
24.2 ns.

Adding ``.options klu`` to the deck, as the filter benches have, and then
``method=gear`` gave the same stop at the same instant (on node clk), so
both were taken out again. The cause has not been found. The extracted run
differs only by the wiring capacitance on every net, so a node left with
almost no capacitance in the schematic (sn, sp, slewm or the slew logic's
outputs) is the first suspect. The block benches that would show it were
not run here.

After the x1 clamp was widened and int1's input NMOS became 16/2, the same
command ran through and read 18.8 ns. The stop has not come back, and its
cause is still not known.
