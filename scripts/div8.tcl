set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/div8.sv
yosys synth -top div8 -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# no latches, constants or loose nets
yosys select -assert-none t:*dlx* t:*dlr* t:*conb* t:\$*
yosys check -assert

yosys stat -liberty $liberty
yosys write_json build/div8.json
yosys write_verilog -noattr build/div8.v
