* nepra_ana with the core's three blocks from their schematics, for the DC benches that
* read device currents inside the boost (a capacitance-only extraction leaves the
* operating point as it is, but renumbers the devices); no wire loads, DC only
.include cells/nepra_ea.spice
.include cells/nepra_boost.spice
.include cells/nepra_pgcmp.spice
.include cells/nepra_pass.spice
.include cells/nepra_fb.spice
.include cells/nepra_lvlsh.spice
.include cells/nepra_ovr.spice
.subckt nepra_ana_sch vin vss vout vpd vddl vref ibias bias_en pass_en boost_en pgc dip
xls1 vin vddl vss bias_en bias_en_h nepra_lvlsh
xls2 vin vddl vss pass_en pass_en_h nepra_lvlsh
xls3 vin vddl vss boost_en boost_en_h nepra_lvlsh
xea vin vss ibias vref fb vg bias_en_h pass_en_h ib_boost ib_cmp nepra_ea
xboost vin vss vout vg ib_boost boost_en_h nepra_boost
xpg vin vss vddl vref pgtap pgtap_h ovtap ovtap_h dptap ib_cmp bias_en_h boost_en_h pgc dip nepra_pgcmp
xpass vin vss vg vpd pass_en_h nepra_pass
xfb vout fb pgtap pgtap_h ovtap ovtap_h dptap vss nepra_fb
xovr vin vss vout vg ovtap vref ibias pass_en_h boost_en_h nepra_ovr
.ends nepra_ana_sch
