Termination resistance
.include spice/term50.spice

* pad held at the middle of the received swing
vpad pad 0 dc 0.125 ac 1
xterm pad 0 term50

.control
set num_threads=1

echo "term50: resistance at 0.125 V"
op
let r_term = 0.125/(-i(vpad))
print r_term
if r_term > 57.5 | r_term < 42.5
  echo "term50: FAIL $&r_term ohm is outside 50 ohm +-15%"
else
  echo "term50: pass $&r_term ohm"
end

echo "term50: impedance at 1 GHz"
ac lin 1 1g 1g
let z_1ghz = abs(1/i(vpad))
print z_1ghz
.endc
.end
