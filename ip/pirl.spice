.subckt pirl ref rst_n ibias bw out vdd vss
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb ibias bw bwb vctrl dump dump vdd vss cp
xlf vctrl bwb vss lf
xvco vctrl clk vdd vss vco
xoutbuf clk out div_clk vdd vss outbuf
xdiv div_clk rst_n fb vdd vss div8
.ends pirl
