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

* driver enable: drv_en gated by pd, shared by every driver
Xen drv_en pd en en_b pd_buf vdda vssa driver_enable

* main drivers, one per bit and side, output scaled to 64 units of a copy on bits 10..7
Xdp10 dp10 en en_b pd_buf bp10 vref vdda vssa cdac_driver_8x
Xdp9 dp9 en en_b pd_buf bp9 vref vdda vssa cdac_driver_4x
Xdp8 dp8 en en_b pd_buf bp8 vref vdda vssa cdac_driver_2x
Xdp7 dp7 en en_b pd_buf bp7 vref vdda vssa cdac_driver
Xdp6 dp6 en en_b pd_buf bp6 vref vdda vssa cdac_driver
Xdp5 dp5 en en_b pd_buf bp5 vref vdda vssa cdac_driver
Xdp4 dp4 en en_b pd_buf bp4 vref vdda vssa cdac_driver
Xdp3 dp3 en en_b pd_buf bp3 vref vdda vssa cdac_driver
Xdp2 dp2 en en_b pd_buf bp2 vref vdda vssa cdac_driver
Xdp1 dp1 en en_b pd_buf bp1 vref vdda vssa cdac_driver
Xdp0 dp0 en en_b pd_buf bp0 vref vdda vssa cdac_driver
Xdn10 dn10 en en_b pd_buf bn10 vref vdda vssa cdac_driver_8x
Xdn9 dn9 en en_b pd_buf bn9 vref vdda vssa cdac_driver_4x
Xdn8 dn8 en en_b pd_buf bn8 vref vdda vssa cdac_driver_2x
Xdn7 dn7 en en_b pd_buf bn7 vref vdda vssa cdac_driver
Xdn6 dn6 en en_b pd_buf bn6 vref vdda vssa cdac_driver
Xdn5 dn5 en en_b pd_buf bn5 vref vdda vssa cdac_driver
Xdn4 dn4 en en_b pd_buf bn4 vref vdda vssa cdac_driver
Xdn3 dn3 en en_b pd_buf bn3 vref vdda vssa cdac_driver
Xdn2 dn2 en en_b pd_buf bn2 vref vdda vssa cdac_driver
Xdn1 dn1 en en_b pd_buf bn1 vref vdda vssa cdac_driver
Xdn0 dn0 en en_b pd_buf bn0 vref vdda vssa cdac_driver

* remainder drivers, the code passes once en is high
* rhp and rln rise to vref when set (idle vssa), rhn and rlp fall to vssa when set (idle vref)
Xrhp8 rhp8 en en_b qhp8 vref vdda vssa rem_driver_rise
Xrhp7 rhp7 en en_b qhp7 vref vdda vssa rem_driver_rise
Xrhp6 rhp6 en en_b qhp6 vref vdda vssa rem_driver_rise
Xrhp5 rhp5 en en_b qhp5 vref vdda vssa rem_driver_rise
Xrhp4 rhp4 en en_b qhp4 vref vdda vssa rem_driver_rise
Xrhp3 rhp3 en en_b qhp3 vref vdda vssa rem_driver_rise
Xrhp2 rhp2 en en_b qhp2 vref vdda vssa rem_driver_rise
Xrhp1 rhp1 en en_b qhp1 vref vdda vssa rem_driver_rise
Xrhp0 rhp0 en en_b qhp0 vref vdda vssa rem_driver_rise
Xrhn8 rhn8 en en_b pd_buf qhn8 vref vdda vssa rem_driver_fall
Xrhn7 rhn7 en en_b pd_buf qhn7 vref vdda vssa rem_driver_fall
Xrhn6 rhn6 en en_b pd_buf qhn6 vref vdda vssa rem_driver_fall
Xrhn5 rhn5 en en_b pd_buf qhn5 vref vdda vssa rem_driver_fall
Xrhn4 rhn4 en en_b pd_buf qhn4 vref vdda vssa rem_driver_fall
Xrhn3 rhn3 en en_b pd_buf qhn3 vref vdda vssa rem_driver_fall
Xrhn2 rhn2 en en_b pd_buf qhn2 vref vdda vssa rem_driver_fall
Xrhn1 rhn1 en en_b pd_buf qhn1 vref vdda vssa rem_driver_fall
Xrhn0 rhn0 en en_b pd_buf qhn0 vref vdda vssa rem_driver_fall
Xrlp8 rlp8 en en_b pd_buf qlp8 vref vdda vssa rem_driver_fall
Xrlp7 rlp7 en en_b pd_buf qlp7 vref vdda vssa rem_driver_fall
Xrlp6 rlp6 en en_b pd_buf qlp6 vref vdda vssa rem_driver_fall
Xrlp5 rlp5 en en_b pd_buf qlp5 vref vdda vssa rem_driver_fall
Xrlp4 rlp4 en en_b pd_buf qlp4 vref vdda vssa rem_driver_fall
Xrlp3 rlp3 en en_b pd_buf qlp3 vref vdda vssa rem_driver_fall
Xrlp2 rlp2 en en_b pd_buf qlp2 vref vdda vssa rem_driver_fall
Xrlp1 rlp1 en en_b pd_buf qlp1 vref vdda vssa rem_driver_fall
Xrlp0 rlp0 en en_b pd_buf qlp0 vref vdda vssa rem_driver_fall
Xrln8 rln8 en en_b qln8 vref vdda vssa rem_driver_rise
Xrln7 rln7 en en_b qln7 vref vdda vssa rem_driver_rise
Xrln6 rln6 en en_b qln6 vref vdda vssa rem_driver_rise
Xrln5 rln5 en en_b qln5 vref vdda vssa rem_driver_rise
Xrln4 rln4 en en_b qln4 vref vdda vssa rem_driver_rise
Xrln3 rln3 en en_b qln3 vref vdda vssa rem_driver_rise
Xrln2 rln2 en en_b qln2 vref vdda vssa rem_driver_rise
Xrln1 rln1 en en_b qln1 vref vdda vssa rem_driver_rise
Xrln0 rln0 en en_b qln0 vref vdda vssa rem_driver_rise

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
Xwen drv_en vssa cparasitic c=20f
Xwpd pd vssa cparasitic c=20f
Xwenp en vssa cparasitic c=60f
Xwenb en_b vssa cparasitic c=60f
Xwpdb pd_buf vssa cparasitic c=60f
Xwsmp smp_top vssa cparasitic c=20f

.ends cdac
