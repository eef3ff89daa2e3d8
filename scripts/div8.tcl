set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/div8.sv
yosys synth -top div8 -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# The flop that drives fb is the kit's dfrtp_2. The dfrtp_1's slower output edge at ss_cold moved
# the detector's balance by 22 ps, the dfrtp_2's by 6 ps. A dfrtp_4 would take it to 2 ps but is
# slower from clock to q, and its path through the correction term would become the longest.
yosys chtype -set sky130_fd_sc_hd__dfrtp_2 w:fb %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_1 %i
yosys select -assert-count 1 t:sky130_fd_sc_hd__dfrtp_2

# no latches, constants or loose nets
yosys select -assert-none t:*dlx* t:*dlr* t:*conb* t:\$*
yosys check -assert

yosys stat -liberty $liberty
yosys write_verilog -noattr build/div8_synth.v
