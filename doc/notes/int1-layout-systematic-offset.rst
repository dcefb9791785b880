int1 layout systematic offset from unbalanced halves
====================================================

With the layout of commit 75fd6d0 the filter read an output offset of
-6.07 mV at ff_hot and -3.37 mV at tt with no mismatch and the inputs
shorted at 0.9 V (``signoff sim signoff/filter.toml offset_systematic
--corner ff_hot``, and the same at tt), against the 1 mV limit of the
offset_systematic row. The same bench on
int1's schematic reads 0.000 mV, so the whole offset came from the layout.
The offset row could not see it, because it takes the sigma about the mean
of the mismatch samples.

The extraction showed the cause. Every top-plate track ran left to a spine,
with the N spines further out than the P spines, and the bus and inner
tracks were packed by their left edge, so the two halves had different
neighbours. The P and N twins differed by up to 47 fF in total wiring, as
listed in the table below (``make balance`` on that commit).

========  ==========  ==========
Twins     P           N
========  ==========  ==========
sum       699.0 fF    688.8 fF
top       120.6 fF    143.0 fF
cfbtop    145.7 fF    164.2 fF
cfbbot    178.5 fF    138.2 fF
own       124.6 fF    78.6 fF
cross     133.6 fF    86.7 fF
========  ==========  ==========

Inside the ringamps xns and xps coupled 0.14 fF in the P half and 1.46 fF
in the N half, because the inner tracks were packed from the left in both
halves.

int1 is now drawn as one half, placed twice about the centre line (see
"Layout of int1"). Each half's tracks run to spines on its own side, the
bus and inner tracks are packed from the centre line out with a net and its
twin on one level, and the rows of the array's upper half swap the places
of the P and N track groups. The P and N twins then agree within 1.16 fF,
and the same bench read -0.020 mV at ff_hot and -0.006 mV at tt.
