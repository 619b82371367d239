.subckt nepra_fb vout fb pgtap pgtap_h ovtap ovtap_h dptap vss
* one unit size: ratios track
* vout to n41, 16 units
xr57 vout n56 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr56 n56 n55 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr55 n55 n54 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr54 n54 n53 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr53 n53 n52 vss sky130_fd_pr__res_high_po w=0.35 l=6
* dptap, 51/57: deep dip at 1.341 V
xr52 n52 dptap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr51 dptap n50 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr50 n50 n49 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr49 n49 n48 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr48 n48 n47 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr47 n47 n46 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr46 n46 n45 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr45 n45 n44 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr44 n44 n43 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr43 n43 n42 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr42 n42 n41 vss sky130_fd_pr__res_high_po w=0.35 l=6
* pgtap_h, 40.45/57: falling trip 1.691 V
* 19 mV by the taps: the comparator adds ~4 mV, and its 30 samples then stay in 18-28 mV
* quarter, fifth and tenth units (4, 5, 10 in parallel): 0.55 above pgtap_h, 0.45 below
xr411a n41 h1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr411b n41 h1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr411c n41 h1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr411d n41 h1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr412a h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr412b h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr412c h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr412d h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr412e h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413a h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413b h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413c h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413d h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413e h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413f h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413g h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413h h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413i h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr413j h2 pgtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr414a pgtap_h h3 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr414b pgtap_h h3 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr414c pgtap_h h3 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr414d pgtap_h h3 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr415a h3 pgtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr415b h3 pgtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr415c h3 pgtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr415d h3 pgtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr415e h3 pgtap vss sky130_fd_pr__res_high_po w=0.35 l=6
* pgtap, 40/57: rising trip 1.710 V
xr40 pgtap n39 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr39 n39 fb vss sky130_fd_pr__res_high_po w=0.35 l=6
* fb, 38/57: 1.200 V at 1.800 V
* ovtap_h, 37.25/57: over-voltage release 1.836 V
* half and quarter units in parallel
xr38a fb n38h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38b fb n38h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38c n38h ovtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38d n38h ovtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38e n38h ovtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38f n38h ovtap_h vss sky130_fd_pr__res_high_po w=0.35 l=6
* ovtap, 37/57: over-voltage trip 1.849 V
xr38k ovtap_h ovtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38l ovtap_h ovtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38m ovtap_h ovtap vss sky130_fd_pr__res_high_po w=0.35 l=6
xr38n ovtap_h ovtap vss sky130_fd_pr__res_high_po w=0.35 l=6
* ovtap to vss, 37 units
xr37 ovtap n36 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr36 n36 n35 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr35 n35 n34 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr34 n34 n33 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr33 n33 n32 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr32 n32 n31 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr31 n31 n30 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr30 n30 n29 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr29 n29 n28 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr28 n28 n27 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr27 n27 n26 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr26 n26 n25 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr25 n25 n24 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr24 n24 n23 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr23 n23 n22 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr22 n22 n21 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr21 n21 n20 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr20 n20 n19 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr19 n19 n18 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr18 n18 n17 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr17 n17 n16 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr16 n16 n15 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr15 n15 n14 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr14 n14 n13 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr13 n13 n12 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr12 n12 n11 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr11 n11 n10 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr10 n10 n9 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr9 n9 n8 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr8 n8 n7 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr7 n7 n6 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr6 n6 n5 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr5 n5 n4 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr4 n4 n3 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr3 n3 n2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr2 n2 n1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xr1 n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=6
* bleeder ~40 uA (~45 kOhm): at no load the start-up peak decays before the boost is
* released, which would otherwise store the excess on its gates; the pass's gm at
* 0.1 mA with it sets the light-load phase margin
xrbl vout vss vss sky130_fd_pr__res_high_po w=0.35 l=42
* cout 100 pF, 30 um units
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
.ends nepra_fb
