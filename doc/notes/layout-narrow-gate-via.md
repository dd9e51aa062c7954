# Narrow transistors failed DRC on Metal1, Metal2 and Via1

The first DRC run of the drawn core gave 906 errors (M1.b, M2.b, V1.b and M1.d), all on the
0.3 to 0.5 um wide transistors of the trim DAC, clock buffer and SR latch.

Cause: for a narrow device, Magic's IHP generator puts the Via1 of the gate contact only
0.18 um from the Via1 of the source and drain contacts, and its Metal1 0.16 um from theirs.
KLayout's deck wants 0.22 um and 0.18 um. The source and drain Metal1 of a 0.3 um device
also stays under the 0.09 um² minimum area.

Fix: the devices are generated without a gate via (`viagate 0`). The layout script lifts each
gate on Metal1 by 0.65 um and puts the Via1 there, and it adds 0.35 um of Metal1 below each
source and drain contact. DRC is then clean and LVS unchanged.
