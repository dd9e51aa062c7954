# Comparator: preamp noise at fast_hot

With only the StrongARM input and the wire loads on the preamp outputs, the output pole sat at 190 MHz and the input-referred noise from .noise came to 183 uV at tt and 221 uV at fast_hot, over the 200 uV budget. Nearly all of it was white noise of the pair and loads integrated over the wide band.

We added a cap_cmim of 3.6 x 3.6 um from each preamp output to vssa. The pole moves to about 1.3 ns (1.5 ns at slow_cold), still well inside the 3 ns settling budget, and the noise drops to 142 uV at tt and 174 uV at fast_hot.
