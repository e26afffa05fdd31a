Pad ESD capacitance
.include spice/pad_esd.spice

* supplies and the pad at the middle of the received swing
vdd vdd 0 {vdd}
vpad pad 0 dc 0.125 ac 1
xesd pad vdd 0 pad_esd

.control
set num_threads=1

echo "pad_esd: capacitance at 100 MHz"
ac lin 1 100meg 100meg
let c_esd_ff = -1e15*imag(i(vpad))/(2*pi*100e6)
let c_wire_ff = 200 - c_esd_ff
print c_esd_ff c_wire_ff
echo "pad_esd: pad metal of $&c_wire_ff fF brings the pad to 200 fF at this corner"
.endc
.end
