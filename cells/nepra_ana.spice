* nepra_ana: the analog top of NEPRA. Blocks, three level-shifter channels, and
* estimated wire loads. vpd (the pass drain) is a pin apart from vout so that the loop
* bench can break the loop there; the macro ties them.
* Wire loads are estimates for the planned floorplan (core of EA, boost and comparator
* beside the pass array, MIMs over the array), at ~0.1 fF/um for met1-met2 at minimum
* width and ~0.25 fF/um for the wide output and supply straps; each cw_ line gives the
* length assumed. They go once the core is drawn and extracted.
.include cells/nepra_ea.spice
.include cells/nepra_pass.spice
.include cells/nepra_fb.spice
.include cells/nepra_boost.spice
.include cells/nepra_pgcmp.spice
.include cells/nepra_lvlsh.spice
.subckt nepra_ana vin vss vout vpd vddl vref ibias bias_en pass_en boost_en pgc
* --- logic from the vddl domain to the vin domain, active high, OFF = 0
xls1 vin vddl vss bias_en bias_en_h nepra_lvlsh
xls2 vin vddl vss pass_en pass_en_h nepra_lvlsh
xls3 vin vddl vss boost_en boost_en_h nepra_lvlsh
* --- blocks
xea vin vss ibias vref fb vg bias_en_h pass_en_h ib_boost ib_cmp nepra_ea
xpass vin vg vpd pass_en_h nepra_pass
xfb vout fb pgtap pgtap_h ovtap ovtap_h vss nepra_fb
xboost vin vss vout vg ib_boost boost_en_h nepra_boost
xpg vin vss vddl vref pgtap pgtap_h ovtap ovtap_h ib_cmp bias_en_h pgc nepra_pgcmp
* --- estimated wire loads
* vg: EA and boost outputs to the gate strap across the 16 pass units, ~300 um
cw_vg vg vss 30f
* vpd, vout: wide strap from the pass drains to the divider, the boost's Cc and the pin, ~400 um
cw_vpd vpd vss 100f
cw_vout vout vss 50f
* fb and pgtap: divider taps to the EA and the comparator, ~150 um each
cw_fb fb vss 15f
cw_pgtap pgtap vss 15f
cw_pgtaph pgtap_h vss 15f
cw_ovtap ovtap vss 15f
cw_ovtaph ovtap_h vss 15f
* vref: pin to the EA and the comparator, ~300 um
cw_vref vref vss 30f
* ib_boost and ib_cmp: bias currents across the core, ~150 um each
cw_ibb ib_boost vss 15f
cw_ibc ib_cmp vss 15f
* shifted enables to the three blocks, ~200 um each
cw_ben bias_en_h vss 20f
cw_pen pass_en_h vss 20f
cw_boe boost_en_h vss 20f
.ends nepra_ana
