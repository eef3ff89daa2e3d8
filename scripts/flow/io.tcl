# The divider sits at the macro's upper left: outbuf's div_clk arrives from the east near the top,
# the pfd takes fb to the east near the bottom, and rst_n comes from the macro's west edge.
place_pin -pin_name clk -layer met3 -location {50 40.46} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name fb -layer met3 -location {50 9.86} -pin_size {0.8 0.3} -force_to_die_boundary
place_pin -pin_name rst_n -layer met3 -location {0 40.46} -pin_size {0.8 0.3} -force_to_die_boundary
