* nepra_ana: the analog top; vpd (pass drain) is a pin apart from vout for the loop bench
* wire loads: estimates for the planned floorplan, ~0.1 fF/um at minimum width, ~0.25 fF/um on straps
.include cells/nepra_core.spice
.include cells/nepra_pass.spice
.include cells/nepra_fb.spice
.include cells/nepra_lvlsh.spice
.include cells/nepra_ovr.spice
.subckt nepra_ana vin vss vout vpd vddl vref ibias bias_en pass_en boost_en pgc dip
* enables into the vin domain
xls1 vin vddl vss bias_en bias_en_h nepra_lvlsh
xls2 vin vddl vss pass_en pass_en_h nepra_lvlsh
xls3 vin vddl vss boost_en boost_en_h nepra_lvlsh
xcore vin vss vddl ibias vref fb pgtap pgtap_h ovtap ovtap_h dptap vout vg bias_en_h pass_en_h boost_en_h pgc dip nepra_core
xpass vin vss vg vpd pass_en_h nepra_pass
xfb vout fb pgtap pgtap_h ovtap ovtap_h dptap vss nepra_fb
* over-voltage pull-up of vg while the boost is held (release of an overload)
xovr vin vss vout vg ovtap vref ibias pass_en_h boost_en_h nepra_ovr
* vg: EA and boost outputs to the gate strap across the pass units, ~300 um
cw_vg vg vss 30f
* vpd, vout: wide strap from the pass drains to the divider, the boost's Cc and the pin, ~400 um
cw_vpd vpd vss 100f
cw_vout vout vss 50f
* divider taps to the EA and the comparator, ~150 um each
cw_fb fb vss 15f
cw_pgtap pgtap vss 15f
cw_pgtaph pgtap_h vss 15f
cw_ovtap ovtap vss 15f
cw_ovtaph ovtap_h vss 15f
cw_dptap dptap vss 15f
* vref: pin to the EA and the comparator, ~300 um
cw_vref vref vss 30f
* shifted enables to the three blocks, ~200 um each
cw_ben bias_en_h vss 20f
cw_pen pass_en_h vss 20f
cw_boe boost_en_h vss 20f
* ovtap, vref, ibias and the two enables on to the over-voltage pull-up beside the pass, ~150 um each
cw_ovo ovtap vss 15f
cw_vro vref vss 15f
cw_ibo ibias vss 15f
cw_peo pass_en_h vss 15f
cw_boo boost_en_h vss 15f
.ends nepra_ana
