* ============================================================================
* filter.spice  ringamp switched-capacitor Butterworth low-pass filter
* ============================================================================

.subckt filter vinp vinn voutp voutn clk en ready sample vdd vss

xseq      clk en run rst rstb ready vdd vss  sequencer
xclk      clk run p1 p1b p1d p1db p2 p2b p2d p2db sample vdd vss  clkgen
xref      vcm vtop1 vtop2 vdd vss  refgen

xint1     vinp vinn voutp voutn v1p v1n vcm vtop1
+         p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss  int1
xint2     v1p v1n voutp voutn vcm vtop2
+         p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss  int2

* estimated wire loads
cwp1      p1 vss  100f
cwp1b     p1b vss  100f
cwp1d     p1d vss  100f
cwp1db    p1db vss  100f
cwp2      p2 vss  100f
cwp2b     p2b vss  100f
cwp2d     p2d vss  100f
cwp2db    p2db vss  100f
cwv1p     v1p vss  30f
cwv1n     v1n vss  30f
cwvcm     vcm vss  50f
cwvtop1   vtop1 vss  50f
cwvtop2   vtop2 vss  50f
.ends filter
