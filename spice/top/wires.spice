* Estimated wire loads
* Each value is a routed-wire estimate for the net named, added at the level above the leaves.
* Pad metal makes up the pad and ESD capacitance to 200 fF at tt together with the 74 fF of pad_esd diodes.
* The drawn preamp and slicers carry their own wiring in their extracted netlists. Every value here
* is a route between cells, which no drawn cell holds, so each stays when the front end is extracted.
.param c_pad_metal = 126f
.param c_ser_out = 5f
.param c_rx_input = 8f
.param c_preamp_out = 10f
.param c_slicer_clock = 15f
.param c_slicer_out = 5f
.param c_fclk = 20f
.param c_lclk = 10f
.param c_rclk = 20f
