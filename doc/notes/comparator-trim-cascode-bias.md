# Comparator: trim cascode bias after a code change

The trim bench now changes the trim code from one clock cycle to the next. The first decision after code 19 went to 20 put the threshold 0.07 mV low at tt, against a run that held code 20 from the start. A path that turns on lifts its mirror drain from 0 to Vx, and the gate-source capacitance of its cascode (up to 10 fF for bit 3) kicks the cascode bias y by about 30 mV. y was fed by one unit (0.16 uA) into a diode stack, about 200 kOhm against 70 fF of cascode gates, so it recovered with a time constant of 14 ns and was not back by the next falling edge.

The replica stack (MUB, MPB1, MPB2, MKB, MDB) now runs at four units, which brings the time constant to about 3.5 ns for 0.5 uA more from vdda. With the single-switch paths, the thresholds after a code change match those of held codes within the 8 uV grid of the search at tt and fast_hot. Static codes in the macro never see this, but it would also slow the trim DAC at power-up.
