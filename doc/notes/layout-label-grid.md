# Gate stubs of the preamp pair lost their Via2

The first extraction of the preamp found four of the eight input transistors with floating gates
and most of the load resistor segments open.

Cause: the script took a label's position as the middle of the 5 nm box that `findlabel`
returns, 2.5 nm off the grid. Stub edges then rounded one way on one side and the other way on
the other, so some stubs came out 0.195 um wide and their 0.2 um Via2 lost its cut.

Fix: pins are read at the label's corner, which is on the grid, and every device origin is
placed on a 10 nm grid.
