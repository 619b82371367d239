NEPRA noise: output noise of nepra_ana, enabled, 10 Hz to 100 kHz at {iload}
* bias_en, pass_en and boost_en at vddl, vpd tied to vout; vref and ibias behind
* 10 kOhm, whose thermal noise reaches vout as the chip's source would.
* Run by scripts/opstart.tcl noise: the .op starts from the node voltages of
* benches/settle.spice (@NODESET@) and must need no transient fallback.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
.include @NODESET@
@PARAMS@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 dc 1.2 ac 1
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias vddl vddl vddl pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.control
set num_threads=1
* Newton on the boost's gigaohm gates needs more than the default 100 iterations at
* ss, -40 C (else ngspice falls back to a transient op there)
option itl1=2000
set numdgt=15
* KLU breaks .noise
option sparse
* squared densities (V^2/Hz, V^2): the kit gives a fully-on nfet_g5v0d10v5 negative
* channel noise, which the root of a device's share hides as nan; each share goes to
* noise_shares.txt for benches/meas/post.tcl noise
set sqrnoise
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
noise v(vout) vrefs dec 20 10 100k 1
let noise_uv = sqrt(onoise_total)*1e6
print noise_uv
print all > noise_shares.txt
setplot noise1
let en = sqrt(onoise_spectrum)
set wr_singlescale
set wr_vecnames
wrdata noise.dat en
* spot densities, one frequency a run
noise v(vout) vrefs lin 1 1k 1k
let en_1k_nv = sqrt(onoise_spectrum)*1e9
print en_1k_nv
noise v(vout) vrefs lin 1 10k 10k
let en_10k_nv = sqrt(onoise_spectrum)*1e9
print en_10k_nv
.endc
.end
