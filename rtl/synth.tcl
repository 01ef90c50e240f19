# sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
if {[info exists ::env(SEQUENCER_OUT)]} {
    set out $::env(SEQUENCER_OUT)
}

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

# Map to kit cells
# The lpflow cells are power-gating cells and the probe cells are for test access,
# so neither may stand in ordinary logic.
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Tie constants through conb cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Check and write
check -assert
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sequencer.v
