* Data lane transmitter
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g pad vddq vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ser_out vdd vss serialiser
xdrv ser_out pad vddq vdd vss sst_driver
xesd pad vdd vss pad_esd
cser ser_out vss {c_ser_out}
cpad pad vss {c_pad_metal}
.ends lane_tx

* Clock lane transmitter
* The half-rate mux passes its tied-high input while ck1g is high, so the pad follows ck1g through
* the same mux, driver and pad as every data lane.
.subckt clock_tx ck1g pad vddq vdd vss
xmux vdd vss ck1g mux_out vdd vss mux2_hr
xdrv mux_out pad vddq vdd vss sst_driver
xesd pad vdd vss pad_esd
cmux mux_out vss {c_ser_out}
cpad pad vss {c_pad_metal}
.ends clock_tx
