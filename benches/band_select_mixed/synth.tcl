# Band-select logic on the kit's cells at the typical corner (make mixed)
yosys -import

set liberty $::env(LIBERTY)

read_slang rtl/band_select.sv --top band_select
synth -top band_select
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_verilog -noattr $::env(NETLIST)
