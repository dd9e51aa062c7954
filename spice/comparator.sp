* Livtri comparator: preamp, StrongARM latch, SR latch, trim DAC

.subckt comparator inp inn clk t4 t3 t2 t1 t0 out nbias pd vref vdda vssa
Xpre inp inn pp pn nbias pd vdda vssa preamp
Xtrim t4 t3 t2 t1 t0 pp pn pd vref vdda vssa trim_dac
Xclk clk pd lclk vdda vssa comp_clkbuf
Xsa pp pn lclk sb rb vdda vssa strongarm
Xsr sb rb pd out vdda vssa sr_latch

* wire loads
Xwpp pp vssa cparasitic c=5f
Xwpn pn vssa cparasitic c=5f
Xwclk lclk vssa cparasitic c=4f
Xwsb sb vssa cparasitic c=2f
Xwrb rb vssa cparasitic c=2f
Xwout out vssa cparasitic c=3f
.ends comparator
