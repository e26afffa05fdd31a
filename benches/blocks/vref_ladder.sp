Reference ladder levels and tap spacing
.include spice/vref_ladder.spice

* Receiver rail
vddq vddq 0 {vddq_rx}

xladder vref vref_hi vref_lo vddq 0 vref_ladder

* Test current into vref_hi for its impedance
itest 0 vref_hi dc 0 ac 1

.control
set num_threads=1

echo "vref_ladder: levels"
op
let vddq_v = v(vddq)
let vref_v = v(vref)
let vref_ratio = v(vref)/v(vddq)
let spacing_hi_mv = 1000*(v(vref_hi) - v(vref))
let spacing_lo_mv = 1000*(v(vref) - v(vref_lo))
let current_ua = -1e6*i(vddq)
echo "vddq_v = $&vddq_v"
echo "vref_v = $&vref_v"
echo "vref_ratio = $&vref_ratio"
echo "spacing_hi_mv = $&spacing_hi_mv"
echo "spacing_lo_mv = $&spacing_lo_mv"
echo "current_ua = $&current_ua"

* Check the levels against their budget
if abs(vref_ratio - 0.25) > 0.001
  echo "vref_ladder: FAIL vref is not a quarter of vddq"
else
  echo "vref_ladder: pass vref is a quarter of vddq"
end
if abs(spacing_hi_mv - 3) > 0.2 | abs(spacing_lo_mv - 3) > 0.2
  echo "vref_ladder: FAIL a tap is outside 3 mV +-0.2 mV"
else
  echo "vref_ladder: pass both taps are within 3 mV +-0.2 mV"
end

echo "vref_ladder: tap impedance"
ac dec 1 1meg 100meg
let impedance = vm(vref_hi)
let tap_ohm_1meg = impedance[0]
let tap_ohm_100meg = impedance[2]
echo "tap_ohm_1meg = $&tap_ohm_1meg"
echo "tap_ohm_100meg = $&tap_ohm_100meg"
.endc
.end
