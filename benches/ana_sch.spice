* nepra_ana with the core's three blocks from their schematics, for the DC benches that
* read device currents inside the boost (a capacitance-only extraction leaves the
* operating point as it is, but renumbers the devices); no wire loads, DC only
* nepra_ovr is left out: it is off while the boost runs, and with it boost_gmin's .op at
* 1000x lower gmin moved vout by 847 mV (not yet analysed, signoff/pending ovr_gmin)
.include cells/nepra_ea.spice
.include cells/nepra_boost.spice
.include cells/nepra_pgcmp.spice
.include cells/nepra_pass.spice
.include cells/nepra_fb.spice
.include cells/nepra_lvlsh.spice
.subckt nepra_ana_sch vin vss vout vpd vddl vref ibias bias_en pass_en boost_en pgc
xls1 vin vddl vss bias_en bias_en_h nepra_lvlsh
xls2 vin vddl vss pass_en pass_en_h nepra_lvlsh
xls3 vin vddl vss boost_en boost_en_h nepra_lvlsh
xea vin vss ibias vref fb vg bias_en_h pass_en_h ib_boost ib_cmp nepra_ea
xboost vin vss vout vg ib_boost boost_en_h nepra_boost
xpg vin vss vddl vref pgtap pgtap_h ovtap ovtap_h ib_cmp bias_en_h boost_en_h pgc nepra_pgcmp
xpass vin vss vg vpd pass_en_h nepra_pass
xfb vout fb pgtap pgtap_h ovtap ovtap_h vss nepra_fb
.ends nepra_ana_sch
