yosys -import

set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib   $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out   build/seq
file mkdir $out

# Library cells as black boxes with pin directions.
read_liberty -lib $lib
read_slang rtl/nepra_seq.sv --top nepra_seq
hierarchy -check -top nepra_seq
synth -top nepra_seq -flatten
# No latches anywhere in the sequencer.
select -assert-none {t:$_DLATCH_*} {t:$_DLATCHSR_*} {t:$_SR_*} {t:$dlatch} {t:$adlatch}

# Plain logic only: no low-power isolation/retention cells, no probe cells.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
# Constants come from tie cells, never from a rail short in the netlist.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# Every cell must be a library cell.
select -assert-none {t:$*}
check -assert
tee -o $out/nepra_seq.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/nepra_seq.v
