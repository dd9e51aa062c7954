* Livtri cdac: three main copies per side, remainder sub-arrays on the outer copies

.subckt cdac bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ rhp8 rhp7 rhp6 rhp5 rhp4 rhp3 rhp2 rhp1 rhp0 rhn8 rhn7 rhn6 rhn5 rhn4 rhn3 rhn2 rhn1 rhn0
+ rlp8 rlp7 rlp6 rlp5 rlp4 rlp3 rlp2 rlp1 rlp0 rln8 rln7 rln6 rln5 rln4 rln3 rln2 rln1 rln0
+ drv_en smp_top pd tmp tmn thp thn tlp tln vcmt vref vdda vssa

* main copies, middle / upper / lower
Xamp tmp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 cdac_array
Xahp thp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 cdac_array
Xalp tlp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 cdac_array
Xamn tmn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
Xahn thn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
Xaln tln bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array

* remainder sub-arrays
Xrhp thp qhp8 qhp7 qhp6 qhp5 qhp4 qhp3 qhp2 qhp1 qhp0 rem_array
Xrhn thn qhn8 qhn7 qhn6 qhn5 qhn4 qhn3 qhn2 qhn1 qhn0 rem_array
Xrlp tlp qlp8 qlp7 qlp6 qlp5 qlp4 qlp3 qlp2 qlp1 qlp0 rem_array
Xrln tln qln8 qln7 qln6 qln5 qln4 qln3 qln2 qln1 qln0 rem_array

* main drivers, one unit per 64 units of a copy (bits 10..7), one unit for each lower bit
Xdp10_0 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_1 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_2 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_3 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_4 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_5 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_6 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp10_7 dp10 drv_en bp10 vref vdda vssa cdac_driver
Xdp9_0 dp9 drv_en bp9 vref vdda vssa cdac_driver
Xdp9_1 dp9 drv_en bp9 vref vdda vssa cdac_driver
Xdp9_2 dp9 drv_en bp9 vref vdda vssa cdac_driver
Xdp9_3 dp9 drv_en bp9 vref vdda vssa cdac_driver
Xdp8_0 dp8 drv_en bp8 vref vdda vssa cdac_driver
Xdp8_1 dp8 drv_en bp8 vref vdda vssa cdac_driver
Xdp7 dp7 drv_en bp7 vref vdda vssa cdac_driver
Xdp6 dp6 drv_en bp6 vref vdda vssa cdac_driver
Xdp5 dp5 drv_en bp5 vref vdda vssa cdac_driver
Xdp4 dp4 drv_en bp4 vref vdda vssa cdac_driver
Xdp3 dp3 drv_en bp3 vref vdda vssa cdac_driver
Xdp2 dp2 drv_en bp2 vref vdda vssa cdac_driver
Xdp1 dp1 drv_en bp1 vref vdda vssa cdac_driver
Xdp0 dp0 drv_en bp0 vref vdda vssa cdac_driver
Xdn10_0 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_1 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_2 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_3 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_4 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_5 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_6 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn10_7 dn10 drv_en bn10 vref vdda vssa cdac_driver
Xdn9_0 dn9 drv_en bn9 vref vdda vssa cdac_driver
Xdn9_1 dn9 drv_en bn9 vref vdda vssa cdac_driver
Xdn9_2 dn9 drv_en bn9 vref vdda vssa cdac_driver
Xdn9_3 dn9 drv_en bn9 vref vdda vssa cdac_driver
Xdn8_0 dn8 drv_en bn8 vref vdda vssa cdac_driver
Xdn8_1 dn8 drv_en bn8 vref vdda vssa cdac_driver
Xdn7 dn7 drv_en bn7 vref vdda vssa cdac_driver
Xdn6 dn6 drv_en bn6 vref vdda vssa cdac_driver
Xdn5 dn5 drv_en bn5 vref vdda vssa cdac_driver
Xdn4 dn4 drv_en bn4 vref vdda vssa cdac_driver
Xdn3 dn3 drv_en bn3 vref vdda vssa cdac_driver
Xdn2 dn2 drv_en bn2 vref vdda vssa cdac_driver
Xdn1 dn1 drv_en bn1 vref vdda vssa cdac_driver
Xdn0 dn0 drv_en bn0 vref vdda vssa cdac_driver

* remainder drivers
* rhp and rln drive vref when set, rhn and rlp drive vssa when set (code on db, d tied high)
Xrhp8 rhp8 vssa qhp8 pd vref vdda vssa rem_driver
Xrhp7 rhp7 vssa qhp7 pd vref vdda vssa rem_driver
Xrhp6 rhp6 vssa qhp6 pd vref vdda vssa rem_driver
Xrhp5 rhp5 vssa qhp5 pd vref vdda vssa rem_driver
Xrhp4 rhp4 vssa qhp4 pd vref vdda vssa rem_driver
Xrhp3 rhp3 vssa qhp3 pd vref vdda vssa rem_driver
Xrhp2 rhp2 vssa qhp2 pd vref vdda vssa rem_driver
Xrhp1 rhp1 vssa qhp1 pd vref vdda vssa rem_driver
Xrhp0 rhp0 vssa qhp0 pd vref vdda vssa rem_driver
Xrhn8 vdda rhn8 qhn8 pd vref vdda vssa rem_driver
Xrhn7 vdda rhn7 qhn7 pd vref vdda vssa rem_driver
Xrhn6 vdda rhn6 qhn6 pd vref vdda vssa rem_driver
Xrhn5 vdda rhn5 qhn5 pd vref vdda vssa rem_driver
Xrhn4 vdda rhn4 qhn4 pd vref vdda vssa rem_driver
Xrhn3 vdda rhn3 qhn3 pd vref vdda vssa rem_driver
Xrhn2 vdda rhn2 qhn2 pd vref vdda vssa rem_driver
Xrhn1 vdda rhn1 qhn1 pd vref vdda vssa rem_driver
Xrhn0 vdda rhn0 qhn0 pd vref vdda vssa rem_driver
Xrlp8 vdda rlp8 qlp8 pd vref vdda vssa rem_driver
Xrlp7 vdda rlp7 qlp7 pd vref vdda vssa rem_driver
Xrlp6 vdda rlp6 qlp6 pd vref vdda vssa rem_driver
Xrlp5 vdda rlp5 qlp5 pd vref vdda vssa rem_driver
Xrlp4 vdda rlp4 qlp4 pd vref vdda vssa rem_driver
Xrlp3 vdda rlp3 qlp3 pd vref vdda vssa rem_driver
Xrlp2 vdda rlp2 qlp2 pd vref vdda vssa rem_driver
Xrlp1 vdda rlp1 qlp1 pd vref vdda vssa rem_driver
Xrlp0 vdda rlp0 qlp0 pd vref vdda vssa rem_driver
Xrln8 rln8 vssa qln8 pd vref vdda vssa rem_driver
Xrln7 rln7 vssa qln7 pd vref vdda vssa rem_driver
Xrln6 rln6 vssa qln6 pd vref vdda vssa rem_driver
Xrln5 rln5 vssa qln5 pd vref vdda vssa rem_driver
Xrln4 rln4 vssa qln4 pd vref vdda vssa rem_driver
Xrln3 rln3 vssa qln3 pd vref vdda vssa rem_driver
Xrln2 rln2 vssa qln2 pd vref vdda vssa rem_driver
Xrln1 rln1 vssa qln1 pd vref vdda vssa rem_driver
Xrln0 rln0 vssa qln0 pd vref vdda vssa rem_driver

* top-plate switches
Xsm tmp tmn smp_top vcmt vdda vssa top_switch
Xsh thp thn smp_top vcmt vdda vssa top_switch
Xsl tlp tln smp_top vcmt vdda vssa top_switch

* wire loads: top plates include the comparator-input wiring
Xwtmp tmp vssa cparasitic c=40f
Xwtmn tmn vssa cparasitic c=40f
Xwthp thp vssa cparasitic c=40f
Xwthn thn vssa cparasitic c=40f
Xwtlp tlp vssa cparasitic c=40f
Xwtln tln vssa cparasitic c=40f
Xwbp10 bp10 vssa cparasitic c=40f
Xwbp9 bp9 vssa cparasitic c=40f
Xwbp8 bp8 vssa cparasitic c=40f
Xwbp7 bp7 vssa cparasitic c=40f
Xwbp6 bp6 vssa cparasitic c=25f
Xwbp5 bp5 vssa cparasitic c=25f
Xwbp4 bp4 vssa cparasitic c=25f
Xwbp3 bp3 vssa cparasitic c=25f
Xwbp2 bp2 vssa cparasitic c=25f
Xwbp1 bp1 vssa cparasitic c=25f
Xwbp0 bp0 vssa cparasitic c=25f
Xwbn10 bn10 vssa cparasitic c=40f
Xwbn9 bn9 vssa cparasitic c=40f
Xwbn8 bn8 vssa cparasitic c=40f
Xwbn7 bn7 vssa cparasitic c=40f
Xwbn6 bn6 vssa cparasitic c=25f
Xwbn5 bn5 vssa cparasitic c=25f
Xwbn4 bn4 vssa cparasitic c=25f
Xwbn3 bn3 vssa cparasitic c=25f
Xwbn2 bn2 vssa cparasitic c=25f
Xwbn1 bn1 vssa cparasitic c=25f
Xwbn0 bn0 vssa cparasitic c=25f
Xwen drv_en vssa cparasitic c=60f
Xwsmp smp_top vssa cparasitic c=20f

.ends cdac
