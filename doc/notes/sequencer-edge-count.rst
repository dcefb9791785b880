Sequencer bench counted extra edges
===================================

The first cut of ``benches/sequencer_cosim.sp`` reported four stuck outputs
for a sequencer whose outputs each printed exactly 2 edges. The edge count is
built as ``mean(steps)*(points - 1)`` in the ngspice control language, and the
rounding of that product made ``edges ne 2`` true even though ``print`` showed
``2.000000e+00``. The comparison now allows a margin of half an edge
(``abs(edges - 2) gt 0.5``). The fault showed in a hand run of the signoff deck
at ss_cold against a sequencer build that drives ready unknown, where
``stuck`` was 0 and ``extra_edges`` was 4 until the fix.
