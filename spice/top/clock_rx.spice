* Forwarded clock receiver
* vmid is the clock pad's own mean and serves as the mission threshold of every data lane.
.subckt clock_rx pad vmid fclk rst rclk250 vdd vss
xesd pad vdd vss pad_esd
xterm pad vss term50
xfilter pad vmid vss vmid_filter
xreceiver pad vmid fclk vdd vss clk_rx
xdiv fclk rst rclk250 vdd vss div4
cpad pad vss {c_pad_metal}
cfclk fclk vss {c_fclk}
crclk rclk250 vss {c_rclk}
.ends clock_rx
