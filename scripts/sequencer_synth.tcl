yosys -import

set liberty $::env(LIBERTY)

read_slang $::env(RTL) --top logmap_sequencer
hierarchy -check -top logmap_sequencer
synth -top logmap_sequencer -flatten

# the low-power isolation cells are not for general logic
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

tee -o $::env(STAT) stat -liberty $liberty
write_verilog -noattr -noexpr -nodec $::env(NETLIST)
