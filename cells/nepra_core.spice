* nepra_core: the drawn core, error amplifier, boost path and power-good comparator
.include cells/nepra_ea.spice
.include cells/nepra_boost.spice
.include cells/nepra_pgcmp.spice
.subckt nepra_core vin vss vddl ibias vref fb pgtap pgtap_h ovtap ovtap_h dptap vout vg bias_en_h pass_en_h boost_en_h pgc dip
xea vin vss ibias vref fb vg bias_en_h pass_en_h ib_boost ib_cmp nepra_ea
xboost vin vss vout vg ib_boost boost_en_h nepra_boost
xpg vin vss vddl vref pgtap pgtap_h ovtap ovtap_h dptap ib_cmp bias_en_h boost_en_h pgc dip nepra_pgcmp
.ends nepra_core
