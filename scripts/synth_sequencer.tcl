yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set wake_count 1
if {[info exists ::env(SEQ_WAKE_COUNT)]} {
  set wake_count $::env(SEQ_WAKE_COUNT)
}
set output build/seq/sleep_sequencer.v
if {[info exists ::env(SEQ_NETLIST)]} {
  set output $::env(SEQ_NETLIST)
}

read_liberty -lib $liberty
read_slang -G WAKE_COUNT=$wake_count --top sleep_sequencer rtl/sleep_sequencer.sv

# the self-checking bench finds the state flops at gate level by their outputs
setattr -set keep 1 w:swon_q w:ready_q w:early_q
if {$wake_count > 1} {
  setattr -set keep 1 w:waking_q
}

synth -top sleep_sequencer -flatten

# map to kit cells
# the lpflow cells are isolation and keep-alive specials with their own rails, so they stay out of plain logic
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
setundef -zero
splitnets -ports -format _
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
