# Sampler: boot-cap charge PMOS leaking into the input

The first bootstrap recharged the boot capacitor through one PMOS from vdda to its top plate, with the gate on the boosted gate net. At fast_hot track_error_mv was 0.25 mV and the error still fell with a 30 ns tail at the end of sampling. The cause was that with vin = 0 the top plate only reaches about 0.88 vdda (1.15 V against vdda = 1.32 V), so that PMOS had its source at vdda and only 0.17 V of gate-source voltage to keep it off. It leaked 250 nA into the top plate, which the boot capacitor passed on to the input through Min and the 1 kOhm source. We put a second PMOS (Mchgoff) in series from vdda, with its gate on sw_on, so it is fully off while sampling. The error at fast_hot is now 0.02 mV.
