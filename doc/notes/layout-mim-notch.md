# TopMetal1 notch at the MIM capacitors

The preamp alone gave one TM1.b error (1.64 um TopMetal1 space or notch) at each load capacitor.

Cause: the TopMetal1 strap that brings the top plate down to its via stack stuck out 0.6 um past
the side of the plate's own TopMetal1, which left a notch below the plate.

Fix: the strap is aligned with the side of the plate.
