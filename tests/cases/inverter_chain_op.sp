Operating point of a chain of six sg13_lv inverters, input low
* Run with the kit's models and OSDI start-up file; ngspice's plain Newton iteration fails
* here and dynamic gmin stepping completes, the same at tt and fast_hot.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
vdda vdda 0 {vdd}
vi n0 0 0
xp0 n1 n0 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn0 n1 n0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp1 n2 n1 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn1 n2 n1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp2 n3 n2 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn2 n3 n2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp3 n4 n3 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn3 n4 n3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp4 n5 n4 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn4 n5 n4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp5 n6 n5 vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
xn5 n6 n5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.options method=gear reltol=1e-4
.op
.end
