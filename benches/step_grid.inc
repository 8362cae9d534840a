* ------------------------------------------------------------------------------
* step_grid.inc
* Time points confined to the clock events of a switched-capacitor bench
* ------------------------------------------------------------------------------

* The including deck sets tgrid0 (start of a rising CLK edge), tfall (start of the
* falling edge after it) and tper (the clock period). A source loaded only by its own
* resistor has a corner at each time below, and each corner is a breakpoint, so the
* simulator crosses the clock events in short steps and takes long ones in between
* (design notes, Section 2.15). Times are from the start of each CLK edge.

* ---------------------------------------------------------------- grid
* -8 to 0 ns      a long step may not land on the edge's breakpoint from far away
* 0 to 2 ns       0.5 ns, across the clock pin's ramp
* 2 to 8 ns       1 to 2 ns, P1 falling and the strobe, 0.5 to 2.7 ns after the edge
* 8 to 40 ns      2 ns, the delayed phases and the next phase, which rises 22 to 34 ns
*                 after the edge over the four corners, and the switches they drive
* Between the windows the step grows by the truncation error up to the deck's limit.
vgrid grid   0     pwl(0 0 {tgrid0-8n} 0 {tgrid0-4n} 0 {tgrid0-2n} 0 {tgrid0-1n} 0
+     {tgrid0} 0 {tgrid0+0.5n} 0 {tgrid0+1n} 0 {tgrid0+1.5n} 0 {tgrid0+2n} 0
+     {tgrid0+3n} 0 {tgrid0+4n} 0 {tgrid0+6n} 0 {tgrid0+8n} 0 {tgrid0+10n} 0
+     {tgrid0+12n} 0 {tgrid0+14n} 0 {tgrid0+16n} 0 {tgrid0+18n} 0 {tgrid0+20n} 0
+     {tgrid0+22n} 0 {tgrid0+24n} 0 {tgrid0+26n} 0 {tgrid0+28n} 0 {tgrid0+30n} 0
+     {tgrid0+32n} 0 {tgrid0+34n} 0 {tgrid0+36n} 0 {tgrid0+38n} 0 {tgrid0+40n} 0
+     {tgrid0+tfall-8n} 0 {tgrid0+tfall-4n} 0 {tgrid0+tfall-2n} 0 {tgrid0+tfall-1n} 0
+     {tgrid0+tfall} 0 {tgrid0+tfall+0.5n} 0 {tgrid0+tfall+1n} 0 {tgrid0+tfall+1.5n} 0
+     {tgrid0+tfall+2n} 0 {tgrid0+tfall+3n} 0 {tgrid0+tfall+4n} 0 {tgrid0+tfall+6n} 0
+     {tgrid0+tfall+8n} 0 {tgrid0+tfall+10n} 0 {tgrid0+tfall+12n} 0 {tgrid0+tfall+14n} 0
+     {tgrid0+tfall+16n} 0 {tgrid0+tfall+18n} 0 {tgrid0+tfall+20n} 0
+     {tgrid0+tfall+22n} 0 {tgrid0+tfall+24n} 0 {tgrid0+tfall+26n} 0
+     {tgrid0+tfall+28n} 0 {tgrid0+tfall+30n} 0 {tgrid0+tfall+32n} 0
+     {tgrid0+tfall+34n} 0 {tgrid0+tfall+36n} 0 {tgrid0+tfall+38n} 0
+     {tgrid0+tfall+40n} 0 {tgrid0+tper-8n} 0 r={tgrid0-8n})
rgrid grid   0     1k
