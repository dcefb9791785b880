Sequencer slack timed without wire parasitics
=============================================

The first run of ``flow/sequencer_flow.sh`` timed the routed sequencer with
no wire parasitics at all. Its timing session ran ``extract_parasitics`` on
``6_final.odb`` and then reported slack, but OpenROAD 26Q2 left the extracted
values out of the timer, and ``report_parasitic_annotation`` found 50 drivers
unannotated. The slack it printed (9.447 ns setup at the slow corner and
0.120 ns hold at the fast corner) therefore left out the routed wiring.

The timing session now writes the extracted parasitics as SPEF and reads
them back before any slack is reported, as the stock flow's own final report
does. Only three drivers are then left unannotated, and none of them drives
a load (a clock-tree dummy load, the unused sum output of a half adder and
the unused low output of the tie cell). The figures moved to 9.332 ns setup
at the slow corner and 0.126 ns hold at the fast corner. Every session log
now lists the unannotated drivers so that the same fault shows at once.
