# Comparator: SR latch hysteresis

The first SR latch was a NAND pair driven straight from the StrongARM outputs. At tt the comparator got -0.4 mV right and then missed +0.4 mV, holding its old result. The NAND inputs load sb and rb with a gate capacitance that depends on the stored state (one input stack conducts, the other has a floating middle node), so the latch favoured its previous decision by more than 3 mV at its own input.

We now buffer sb and rb with an inverter each and use a NOR pair. During reset both inverters sit in the same state, so the StrongARM sees equal loads at the start of every decision, and both ±0.4 mV cases resolve at all three corners.
