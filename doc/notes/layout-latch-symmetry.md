# Unequal wiring on the two sides of the latch

The first redraw with local spines brought sb and rb to 12.5 and 12.3 fF, but pp and pn came
out at 31 and 35 fF in two of the three comparators and 31 and 31 fF in the third, and pn ran
beside lclk for 11 um (2.4 fF, against nothing on pp). A clock edge on lclk then kicks pn alone,
which the trim has to take up as offset and which moves with the corner.

Cause: the channel tracks were packed by the left-edge rule, so which net lay next to which
depended on the spans of every other net in the channel, and it differed between comparators
whose ports cross the block at different places. The pn switches and capacitor also sat on one
side of the pair and the pp ones further away, and the SR input inverter for sb was placed at
the clock buffer, 13 um from the StrongARM.

Fix: in every channel half, sb, xp, pp, pn, xn and rb take adjacent tracks in that mirror order
between a vssa and a vdda shield, after the other nets are packed. The pn switches and capacitor
sit left of the pair and the pp ones right of it, the load chains are folded so that both
outputs end under the middle of the pair, and both SR input inverters sit right beside the
StrongARM. sb and rb are now 15.6 and 15.7 fF in all three comparators.

Still unequal: sb couples 3.6 fF to lclk against 0.5 fF on rb, and rb 3.3 fF to the SR node s,
against nothing on sb to r. Both come from nets that cross the StrongARM from one side (lclk
from the clock buffer on the left, s from the sb inverter to the SR core on the right).

Both were removed later by mirroring the latch rows about one axis (the note "Systematic offset of the drawn core").
