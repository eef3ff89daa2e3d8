set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/div8.sv
yosys synth -top div8 -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# The flop that drives fb is the kit's dfrtp_4. Its output edge at ss_cold is as sharp as the
# reference's, where the dfrtp_1's slower edge moved the detector's balance by 23 ps.
yosys chtype -set sky130_fd_sc_hd__dfrtp_4 w:fb %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_1 %i
yosys select -assert-count 1 t:sky130_fd_sc_hd__dfrtp_4

# no latches, constants or loose nets
yosys select -assert-none t:*dlx* t:*dlr* t:*conb* t:\$*
yosys check -assert

yosys stat -liberty $liberty
yosys write_json build/div8.json
yosys write_verilog -noattr build/div8.v
