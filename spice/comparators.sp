* Livtri comparator core: upper, middle and lower comparators

.include $ROOT/spice/comparator.sp

.subckt comparators tmp tmn thp thn tlp tln clk
+ trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
+ trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0
+ trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0
+ c_hi c_mid c_lo nbias pd vref vdda vssa

* top plates are crossed, so a high decision means the input is above the threshold
Xhi thn thp clk trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 c_hi nbias pd vref vdda vssa comparator
Xmid tmn tmp clk trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 c_mid nbias pd vref vdda vssa comparator
Xlo tln tlp clk trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 c_lo nbias pd vref vdda vssa comparator

* wire loads
Xwclk clk vssa cparasitic c=30f
Xwnbias nbias vssa cparasitic c=20f
Xwvref vref vssa cparasitic c=20f
Xwthp thp vssa cparasitic c=10f
Xwthn thn vssa cparasitic c=10f
Xwtmp tmp vssa cparasitic c=10f
Xwtmn tmn vssa cparasitic c=10f
Xwtlp tlp vssa cparasitic c=10f
Xwtln tln vssa cparasitic c=10f
.ends comparators
