# yosys -c syn/sequencer.tcl, from the project root: the sequencer onto sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/sequencer
file mkdir $output

# Cells kept out of the netlist
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *__clkdly* -dont_use *__dlygate* -dont_use *__dlymetal*}

# Read
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Map
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt_merge
opt_clean
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# Outputs driven straight from a port or from each other would become assigns
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -o $output/stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output/sequencer.v
