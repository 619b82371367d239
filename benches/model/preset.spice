NEPRA model bench: where the EA's preset holds vg with the bias on and the pass off
* The core and the pass as in nepra_ana, bias_en_h high and pass_en_h low, vout held at
* 0 V (the output before the pass is enabled): vg settles on the preset clamp, against
* the pass's off pull-up.
.include @HEADER@
.include @NETLIST@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vben ben 0 {vdd}
vpoff poff 0 0
vboff boff 0 0
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
vfb fb 0 0
vpgt pgt 0 0
vpgth pgth 0 0
vovt ovt 0 0
vovth ovth 0 0
vdpt dpt 0 0
vvo vo 0 0
xc vin 0 vddl ibias vref fb pgt pgth ovt ovth dpt vo vg ben poff boff pgc dip nepra_core
cpgc pgc 0 5f
xp vin 0 vg vo poff nepra_pass
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let vgpre = v(vg)
let ipre = i(vvo)
wrdata preset.dat vgpre ipre
.endc
.end
