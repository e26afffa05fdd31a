Clock pad mean filter ripple and settling
.include spice/vmid_filter.spice

* Forwarded clock at the pad, 0 to 0.25 V at 1 GHz with 50 ps edges through 25 ohm
vclock source 0 pulse(0 0.25 0 50p 50p 450p 1n)
rsource source pad 25

xfilter pad vmid 0 vmid_filter

* Receivers on vmid, estimated as 16 data lanes and the clock receiver at about 0.12 pF each
cload vmid 0 2p

.control
set num_threads=1

echo "vmid_filter: 1 us from an empty filter"
tran 5p 1u 0 5p
meas tran vmid_final avg v(vmid) from=900n to=1000n
meas tran vmid_max max v(vmid) from=900n to=1000n
meas tran vmid_min min v(vmid) from=900n to=1000n
meas tran pad_mean avg v(pad) from=900n to=1000n
let ripple_mv = 1000*(vmid_max - vmid_min)
let offset_mv = 1000*(vmid_final - pad_mean)
let settle_band = 0.001
let error = abs(v(vmid) - vmid_final)
meas tran settle_time when error=settle_band cross=last
let settle_ns = settle_time*1e9
let vmid_final_v = vmid_final
echo "vmid_final_v = $&vmid_final_v"
echo "ripple_mv = $&ripple_mv"
echo "offset_mv = $&offset_mv"
echo "settle_ns = $&settle_ns"
if ripple_mv > 0.5
  echo "vmid_filter: FAIL ripple above 0.5 mV"
else
  echo "vmid_filter: pass ripple under 0.5 mV"
end
if settle_ns > 500
  echo "vmid_filter: FAIL vmid takes longer than 0.5 us to come within 1 mV"
else
  echo "vmid_filter: pass vmid is within 1 mV by 0.5 us"
end
.endc
.end
