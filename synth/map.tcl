yosys -import

read_verilog $::env(DESIGN)
synth -flatten -top $::env(TOP)
abc -liberty $::env(LIBERTY)
opt_clean
tee -o $::env(STAT) stat -liberty $::env(LIBERTY)
