NEPRA model bench: the pass block's current against vsg and vsd, and its clamp current into vg
* nepra_pass on, vg and vpd swept from 0 to vin (nested DC sweep); ipass flows into vpd,
* ivg is the current the block pushes into vg (the limit clamp; the off pull-up is off).
.include @HEADER@
.include @NETLIST@
vvin vin 0 {vdd}
vpen pen 0 {vdd}
vvg vg 0 {vdd}
vvpd vpd 0 {vdd}
xpass vin 0 vg vpd pen nepra_pass
.control
set num_threads=1
dc vvg 0 @VIN@ 0.025 vvpd 0 @VIN@ 0.05
let vgs = v(vg)
let vpds = v(vpd)
let ipass = i(vvpd)
let ivg = i(vvg)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pass_dc.dat vpds ipass ivg
.endc
.end
