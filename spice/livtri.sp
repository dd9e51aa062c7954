* Livtri top level: sampler, cdac, three comparators, bias and the sequencer

.subckt livtri vinp vinn vref vdda vssa vddd vssd clk rst_n pd trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready

* reset holds the analog blocks in power-down too, so every node has a defined level
xpd pd rst_n pdx vdda vssa pd_gate
Xwpdx pdx vssa cparasitic c=60f

* sampler, bottom plates and end-of-sampling phases
xsampler vinp vinn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp wake smp_top drv_en pdx vdda vssa sampler

* capacitor DAC with its three top-plate pairs
xcdac bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ rhp8 rhp7 rhp6 rhp5 rhp4 rhp3 rhp2 rhp1 rhp0 rhn8 rhn7 rhn6 rhn5 rhn4 rhn3 rhn2 rhn1 rhn0
+ rlp8 rlp7 rlp6 rlp5 rlp4 rlp3 rlp2 rlp1 rlp0 rln8 rln7 rln6 rln5 rln4 rln3 rln2 rln1 rln0
+ drv_en smp_top pdx tmp tmn thp thn tlp tln vcmt vref vdda vssa cdac

* comparators
xcomparators tmp tmn thp thn tlp tln clk
+ trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0
+ c_hi c_mid c_lo nbias pdx vref vdda vssa comparators

* bias and vcmt
xbias nbias vcmt pdx wake vref vdda vssa bias

* sequencer, Icarus through d_cosim
ain [clk rst_n pd c_hi c_mid c_lo] [d_clk d_rst_n d_pd d_c_hi d_c_mid d_c_lo] livtri_in
* one threshold: an unknown band would give Icarus two rising edges on every clock edge
.model livtri_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

alogic [d_clk d_rst_n d_pd d_c_hi d_c_mid d_c_lo]
+ [d_smp d_wake d_ready d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_rhp8 d_rhp7 d_rhp6 d_rhp5 d_rhp4 d_rhp3 d_rhp2 d_rhp1 d_rhp0 d_rhn8 d_rhn7 d_rhn6 d_rhn5 d_rhn4 d_rhn3 d_rhn2 d_rhn1 d_rhn0
+  d_rlp8 d_rlp7 d_rlp6 d_rlp5 d_rlp4 d_rlp3 d_rlp2 d_rlp1 d_rlp0 d_rln8 d_rln7 d_rln6 d_rln5 d_rln4 d_rln3 d_rln2 d_rln1 d_rln0] livtri_logic
.model livtri_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"]

* bridges with the kit buffer's 150 ps edge
aout [d_smp d_wake d_ready d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_rhp8 d_rhp7 d_rhp6 d_rhp5 d_rhp4 d_rhp3 d_rhp2 d_rhp1 d_rhp0 d_rhn8 d_rhn7 d_rhn6 d_rhn5 d_rhn4 d_rhn3 d_rhn2 d_rhn1 d_rhn0
+  d_rlp8 d_rlp7 d_rlp6 d_rlp5 d_rlp4 d_rlp3 d_rlp2 d_rlp1 d_rlp0 d_rln8 d_rln7 d_rln6 d_rln5 d_rln4 d_rln3 d_rln2 d_rln1 d_rln0]
+ [smp wake ready valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  rhp8 rhp7 rhp6 rhp5 rhp4 rhp3 rhp2 rhp1 rhp0 rhn8 rhn7 rhn6 rhn5 rhn4 rhn3 rhn2 rhn1 rhn0
+  rlp8 rlp7 rlp6 rlp5 rlp4 rlp3 rlp2 rlp1 rlp0 rln8 rln7 rln6 rln5 rln4 rln3 rln2 rln1 rln0] livtri_out
.model livtri_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p input_load=1f

.ends livtri
