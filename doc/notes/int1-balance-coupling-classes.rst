int1 balance check blind to couplings to switching lines
========================================================

The balance check of int1's extraction held every P/N pair of nets, and
every coupling against its mirror image, to one bound of 2 fF. In the
review of the redesign (Design review of the architecture, "Review of the
redesign for flicker, symmetry and the stretch goals", R29), 1.75 fF added
from cfbtopp to p1 in the P half alone read +6.22 mV of systematic offset
at tt, and 2.0 fF read +7.10 mV, against the 1 mV of offset_systematic.
The check passed the first, since 1.75 fF lies inside 2 fF. Those runs
were not repeated here, and no simulation was run for this change.

A top plate is at vtop when p1 ends and at the summing node when p2 ends,
so a coupling to a switching line hands int1's summing node the coupling
times the line's swing every cycle. At DC int1's charge equation must
balance, so the output offset is that charge over Cfb. With Cfb at 504 fF
typical (four cells of 7.75 um), 1.75 fF at 1.8 V gives 6.25 mV, within
0.5 % of the run above. A coupling to a DC net carries only its size times
vtop1 less the summing node, which is within 0.05 mV at every corner, so
2 fF there is worth less than 1 uV. The row at 1.98 V and cap low (Cfb
431 fF) allows 0.22 fF of switched coupling, so one bound for both kinds
was nine times too loose for the first. The 0.25 fF first proposed for it
gives 1.15 mV at that corner, and 0.2 fF (0.92 mV) is used instead.

The check now gives every coupling a class from the roles of its two nets,
as section 4 of "Layout of int1" gives, and holds each class to its own
bound. The summing node and the top plates against any switching line, and
the other nets of a half against the edges that open the top plates, take
0.2 fF, and both classes are also held to 0.2 fF summed because their
offsets add. Everything else keeps 2 fF. The bottom plates against the
delayed phases fall in that last class, because the delayed edges move the
bottom plates only once the top plates are open or early in a phase. The
note "int1 layout twins that reach both halves" agrees: a layout with
5.3 fF from cinbotn to p2d against 0.6 fF from cinbotp read the same
-0.020 mV at ff_hot as the final one.

The worst difference in each class on the present layout is given in the
table below (``make balance`` on commit ffdb86a), and every class holds
its bound.

======================  =========  ===================================
Class                   Worst      Nets
======================  =========  ===================================
top plate to switching  0.000 fF   every coupling equal in both halves
opening edge            -0.045 fF  cinbotp and cinbotn to slewm
quiet                   0.990 fF   sump and sumn to vss
totals                  1.16 fF    sump and sumn
======================  =========  ===================================

The switching classes sum to 0.079 fF, and the planted 0.5 fF from cfbtopp
to p1 on a copy of that extraction fails the check (``python3 -m pytest
tests/test_balance.py``).

Three points are not shown by any run. The opening-edge bound assumes that
no driver answers within the edge, which is the worst case for division but
was not simulated. The ringamps' inner nets reach the top plates through
the ringamp's gain, so 0.2 fF may not be enough for them. rst and rstb move
only at release, and the loop forgets that charge, but they are held as
switching lines. The bounds are int1's own: at DC the first charge equation
fixes V2 whatever charge int2 takes, so int2's couplings move V1 and not
the offset, and int2's drawing needs bounds worked out for it.
