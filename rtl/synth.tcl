set liberty $::env(LIBERTY)

yosys read_slang rtl/sequencer.sv
yosys synth -top sequencer -flatten

# the power-gating cells are left to blocks that gate power
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean

yosys tee -o build/rtl/sequencer.stat stat -liberty $liberty
yosys write_json build/rtl/sequencer.json
yosys write_verilog -noattr build/rtl/sequencer_gates.v
