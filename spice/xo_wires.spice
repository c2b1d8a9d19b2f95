* Core-to-pad wiring of the crystal pins

* Estimated macro wiring from the drawn core's edge to the pads
.subckt xo_pin_wires XIN XOUT VSS
cwxin XIN VSS 100f
cwxout XOUT VSS 100f
cwx XIN XOUT 10f
.ends
