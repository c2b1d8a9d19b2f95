noise test deck
.include cells.spice
vsupply vdd 0 1.8
xcore vdd 0 vssa iref pd_a boost xin xout vbp xo_core
xslicer vdd 0 xin_slicer vbp pd_a sclk qual xo_slicer
vnoise xin_slicer xin dc 0 ac 1
.end
