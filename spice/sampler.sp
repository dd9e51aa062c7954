* sampler: two bootstrapped input switch banks and their phase control

.subckt sampler vinp vinn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp wake smp_top drv_en pd vdda vssa

Xphases smp wake pd smp_top drv_en sw_on sw_off vdda vssa sampler_phases

Xbootp vinp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 sw_on sw_off vdda vssa bootstrap
Xbootn vinn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 sw_on sw_off vdda vssa bootstrap

* phase nets run the length of the cdac, about 300 um
Xw_top smp_top vssa cparasitic c=50f
Xw_drv drv_en vssa cparasitic c=50f
Xw_on sw_on vssa cparasitic c=10f
Xw_off sw_off vssa cparasitic c=10f

* inputs from the pads to both switch banks
Xw_vinp vinp vssa cparasitic c=20f
Xw_vinn vinn vssa cparasitic c=20f

* bottom-plate nets from the switches into the array
Xw_bp10 bp10 vssa cparasitic c=40f
Xw_bp9 bp9 vssa cparasitic c=30f
Xw_bp8 bp8 vssa cparasitic c=20f
Xw_bp7 bp7 vssa cparasitic c=15f
Xw_bp6 bp6 vssa cparasitic c=10f
Xw_bp5 bp5 vssa cparasitic c=10f
Xw_bp4 bp4 vssa cparasitic c=10f
Xw_bp3 bp3 vssa cparasitic c=10f
Xw_bp2 bp2 vssa cparasitic c=10f
Xw_bp1 bp1 vssa cparasitic c=10f
Xw_bp0 bp0 vssa cparasitic c=10f
Xw_bn10 bn10 vssa cparasitic c=40f
Xw_bn9 bn9 vssa cparasitic c=30f
Xw_bn8 bn8 vssa cparasitic c=20f
Xw_bn7 bn7 vssa cparasitic c=15f
Xw_bn6 bn6 vssa cparasitic c=10f
Xw_bn5 bn5 vssa cparasitic c=10f
Xw_bn4 bn4 vssa cparasitic c=10f
Xw_bn3 bn3 vssa cparasitic c=10f
Xw_bn2 bn2 vssa cparasitic c=10f
Xw_bn1 bn1 vssa cparasitic c=10f
Xw_bn0 bn0 vssa cparasitic c=10f
.ends
