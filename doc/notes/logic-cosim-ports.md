# d_cosim ports of the sequencer

The first wrapper of sar_logic had one 72-bit output vector. In ngspice's Icarus interface a port wider than 32 bits hangs the run without an error: a 33-bit test module never finished where a 32-bit one took a second, and the whole-circuit runs stalled at the first clock edge after reset. The outputs now leave the wrapper in four vectors of at most 32 bits (status, main code, upper remainder, lower remainder), listed MSB first and in declaration order, which a two-port test confirmed.

The input bridge first had separate low and high thresholds. A clock edge then passed through the unknown state, and Icarus counted two rising edges on every clock edge, so the wake count and the steps ran twice as fast. The bridge now has one threshold at half the supply.
