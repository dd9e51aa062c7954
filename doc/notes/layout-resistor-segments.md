# Trim reference lost 22 um of R1 in LVS

The first draw of the new trim DAC failed LVS on R1 only: the schematic has l = 947 um and the
layout gave 925 um in all three comparators, while R2 and the preamp loads matched.

Cause: the chain split R1 into 25 segments of 37.88 um, and Magic's extraction reported each
segment as 37 um. R2 had been split into segments of 38.11 um, which lost 0.3% and still passed
the 1% tolerance. The old reference (twenty 52 um segments) and the preamp loads (23 um) were
whole microns, so the loss never showed before.

Fix: `chain` now gives every segment a whole number of microns and spreads the remainder over
the first segments. R1 is 2 segments of 36 um and 25 of 35 um, R2 20 of 35 um and 59 of 34 um,
and both match exactly.
