Deskew line delay at every code
.include spice/deskew_line.spice

* clock pin copies
.subckt div4_clock_pin ck ckb cki vdd vss
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xcki_n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcki_p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends div4_clock_pin
.subckt deser4_clock_pin sclk bit_b bit vdd vss
xb_n bit_b sclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb_p bit_b sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi_n bit bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi_p bit bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends deser4_clock_pin

.param code=0

* supplies
* The rail node is not called vdd: on an instance line of more than about 96 nodes,
* ngspice replaces a node that shares its name with a parameter by the parameter.
vline supply 0 {vdd}
vloads supply_loads 0 {vdd}

* forwarded clock, 1 GHz, 40 ps edges, pulse 1 missing as a marker
vck ck_source 0 pwl(
+ 0 0 0.20n 0 0.24n {vdd} 0.70n {vdd} 0.74n 0 2.20n 0
+ 2.24n {vdd} 2.70n {vdd} 2.74n 0 3.20n 0 3.24n {vdd} 3.70n {vdd}
+ 3.74n 0 4.20n 0 4.24n {vdd} 4.70n {vdd} 4.74n 0 5.20n 0
+ 5.24n {vdd} 5.70n {vdd} 5.74n 0 6.20n 0 6.24n {vdd} 6.70n {vdd}
+ 6.74n 0 7.20n 0 7.24n {vdd} 7.70n {vdd} 7.74n 0 8.20n 0
+ 8.24n {vdd} 8.70n {vdd} 8.74n 0 9.20n 0 9.24n {vdd} 9.70n {vdd}
+ 9.74n 0
+ )
rck ck_source ck 300

* thermometer code
ven0 en0 0 dc {vdd*(code>0)}
ven1 en1 0 dc {vdd*(code>1)}
ven2 en2 0 dc {vdd*(code>2)}
ven3 en3 0 dc {vdd*(code>3)}
ven4 en4 0 dc {vdd*(code>4)}
ven5 en5 0 dc {vdd*(code>5)}
ven6 en6 0 dc {vdd*(code>6)}
ven7 en7 0 dc {vdd*(code>7)}
ven8 en8 0 dc {vdd*(code>8)}
ven9 en9 0 dc {vdd*(code>9)}
ven10 en10 0 dc {vdd*(code>10)}
ven11 en11 0 dc {vdd*(code>11)}
ven12 en12 0 dc {vdd*(code>12)}
ven13 en13 0 dc {vdd*(code>13)}
ven14 en14 0 dc {vdd*(code>14)}
ven15 en15 0 dc {vdd*(code>15)}
ven16 en16 0 dc {vdd*(code>16)}
ven17 en17 0 dc {vdd*(code>17)}
ven18 en18 0 dc {vdd*(code>18)}
ven19 en19 0 dc {vdd*(code>19)}
ven20 en20 0 dc {vdd*(code>20)}
ven21 en21 0 dc {vdd*(code>21)}
ven22 en22 0 dc {vdd*(code>22)}
ven23 en23 0 dc {vdd*(code>23)}
ven24 en24 0 dc {vdd*(code>24)}
ven25 en25 0 dc {vdd*(code>25)}
ven26 en26 0 dc {vdd*(code>26)}
ven27 en27 0 dc {vdd*(code>27)}
ven28 en28 0 dc {vdd*(code>28)}
ven29 en29 0 dc {vdd*(code>29)}
ven30 en30 0 dc {vdd*(code>30)}
ven31 en31 0 dc {vdd*(code>31)}
ven32 en32 0 dc {vdd*(code>32)}
ven33 en33 0 dc {vdd*(code>33)}
ven34 en34 0 dc {vdd*(code>34)}
ven35 en35 0 dc {vdd*(code>35)}
ven36 en36 0 dc {vdd*(code>36)}
ven37 en37 0 dc {vdd*(code>37)}
ven38 en38 0 dc {vdd*(code>38)}
ven39 en39 0 dc {vdd*(code>39)}
ven40 en40 0 dc {vdd*(code>40)}
ven41 en41 0 dc {vdd*(code>41)}
ven42 en42 0 dc {vdd*(code>42)}
ven43 en43 0 dc {vdd*(code>43)}
ven44 en44 0 dc {vdd*(code>44)}
ven45 en45 0 dc {vdd*(code>45)}
ven46 en46 0 dc {vdd*(code>46)}
ven47 en47 0 dc {vdd*(code>47)}
ven48 en48 0 dc {vdd*(code>48)}
ven49 en49 0 dc {vdd*(code>49)}
ven50 en50 0 dc {vdd*(code>50)}
ven51 en51 0 dc {vdd*(code>51)}
ven52 en52 0 dc {vdd*(code>52)}
ven53 en53 0 dc {vdd*(code>53)}
ven54 en54 0 dc {vdd*(code>54)}
ven55 en55 0 dc {vdd*(code>55)}
ven56 en56 0 dc {vdd*(code>56)}
ven57 en57 0 dc {vdd*(code>57)}
ven58 en58 0 dc {vdd*(code>58)}
ven59 en59 0 dc {vdd*(code>59)}
ven60 en60 0 dc {vdd*(code>60)}
ven61 en61 0 dc {vdd*(code>61)}
ven62 en62 0 dc {vdd*(code>62)}
ven63 en63 0 dc {vdd*(code>63)} ac 0
ven64 en64 0 dc {vdd*(code>64)} ac 0
ven65 en65 0 dc {vdd*(code>65)}
ven66 en66 0 dc {vdd*(code>66)}
ven67 en67 0 dc {vdd*(code>67)}
ven68 en68 0 dc {vdd*(code>68)}
ven69 en69 0 dc {vdd*(code>69)}
ven70 en70 0 dc {vdd*(code>70)}
ven71 en71 0 dc {vdd*(code>71)}
ven72 en72 0 dc {vdd*(code>72)}
ven73 en73 0 dc {vdd*(code>73)}
ven74 en74 0 dc {vdd*(code>74)}
ven75 en75 0 dc {vdd*(code>75)}
ven76 en76 0 dc {vdd*(code>76)}
ven77 en77 0 dc {vdd*(code>77)}
ven78 en78 0 dc {vdd*(code>78)}
ven79 en79 0 dc {vdd*(code>79)}
ven80 en80 0 dc {vdd*(code>80)}
ven81 en81 0 dc {vdd*(code>81)}
ven82 en82 0 dc {vdd*(code>82)}
ven83 en83 0 dc {vdd*(code>83)}
ven84 en84 0 dc {vdd*(code>84)}
ven85 en85 0 dc {vdd*(code>85)}
ven86 en86 0 dc {vdd*(code>86)}
ven87 en87 0 dc {vdd*(code>87)}
ven88 en88 0 dc {vdd*(code>88)}
ven89 en89 0 dc {vdd*(code>89)}
ven90 en90 0 dc {vdd*(code>90)}
ven91 en91 0 dc {vdd*(code>91)}
ven92 en92 0 dc {vdd*(code>92)}
ven93 en93 0 dc {vdd*(code>93)}
ven94 en94 0 dc {vdd*(code>94)}
ven95 en95 0 dc {vdd*(code>95)}
ven96 en96 0 dc {vdd*(code>96)}
ven97 en97 0 dc {vdd*(code>97)}
ven98 en98 0 dc {vdd*(code>98)}
ven99 en99 0 dc {vdd*(code>99)}
ven100 en100 0 dc {vdd*(code>100)}
ven101 en101 0 dc {vdd*(code>101)}
ven102 en102 0 dc {vdd*(code>102)}
ven103 en103 0 dc {vdd*(code>103)}
ven104 en104 0 dc {vdd*(code>104)}
ven105 en105 0 dc {vdd*(code>105)}
ven106 en106 0 dc {vdd*(code>106)}
ven107 en107 0 dc {vdd*(code>107)}
ven108 en108 0 dc {vdd*(code>108)}
ven109 en109 0 dc {vdd*(code>109)}
ven110 en110 0 dc {vdd*(code>110)}
ven111 en111 0 dc {vdd*(code>111)}
ven112 en112 0 dc {vdd*(code>112)}
ven113 en113 0 dc {vdd*(code>113)}
ven114 en114 0 dc {vdd*(code>114)}
ven115 en115 0 dc {vdd*(code>115)}
ven116 en116 0 dc {vdd*(code>116)}
ven117 en117 0 dc {vdd*(code>117)}
ven118 en118 0 dc {vdd*(code>118)}
ven119 en119 0 dc {vdd*(code>119)}
ven120 en120 0 dc {vdd*(code>120)}
ven121 en121 0 dc {vdd*(code>121)}
ven122 en122 0 dc {vdd*(code>122)}
ven123 en123 0 dc {vdd*(code>123)}
ven124 en124 0 dc {vdd*(code>124)}
ven125 en125 0 dc {vdd*(code>125)}
ven126 en126 0 dc {vdd*(code>126)}

* device under test
xline ck
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78 en79
+ en80 en81 en82 en83 en84 en85 en86 en87 en88 en89 en90 en91 en92 en93 en94 en95
+ en96 en97 en98 en99 en100 en101 en102 en103 en104 en105 en106 en107 en108 en109 en110 en111
+ en112 en113 en114 en115 en116 en117 en118 en119 en120 en121 en122 en123 en124 en125 en126
+ sclk sclk_b supply 0 deskew_line

* slicer clock pins and wire
cslicer_even sclk 0 15f
cslicer_odd sclk_b 0 15f
cwire_sclk sclk 0 10f
cwire_sclk_b sclk_b 0 10f

* divider and deserialiser clock pins
* Each pin is the first clock inverter of its block, so a copy of that inverter with the
* block's own next stage stands in for the pin and keeps this sweep at half the devices.
xdiv_pin sclk div_ckb div_cki supply_loads 0 div4_clock_pin
xdeser_even_pin sclk even_bit_b even_bit supply_loads 0 deser4_clock_pin
xdeser_odd_pin sclk_b odd_bit_b odd_bit supply_loads 0 deser4_clock_pin
cdiv_clock div_cki 0 12f
cdeser_even_clock even_bit_b 0 14f
cdeser_odd_clock odd_bit_b 0 14f

.control
option noinit
let codes = 128
let rise_delay = vector(codes)
let fall_delay = vector(codes)
let high_time = vector(codes)
let skew_rise = vector(codes)
let skew_fall = vector(codes)
let slew_max = vector(codes)
let supply_current = vector(codes)
let ck_charge = 0
let rail = 0
let en_on_ff = 0
let en_off_ff = 0
let c = 0
while c lt codes
  alterparam code = $&c
  reset
  tran 2p 10n 0 4p
  let rail[0] = v(supply)[0]
  let half = v(supply)[0]/2
  let low = v(supply)[0]*0.1
  let high = v(supply)[0]*0.9

  * find the phase of sclk against ck pulse 8
  meas tran ck_rise when v(ck)=$&half rise=1 td=8.1n
  meas tran ck_fall when v(ck)=$&half fall=1 td=8.1n
  meas tran sclk_rise when v(sclk)=$&half rise=1 td=$&ck_rise
  meas tran sclk_fall when v(sclk)=$&half fall=1 td=$&sclk_rise
  let phase = sclk_rise - ck_rise

  * count whole periods from the missing pulse, the latest quiet window wins
  let periods = 0
  let m = 0
  while m lt 7
    let window_start = 1.3e-9 + phase + m*1e-9
    let window_stop = window_start + 0.3e-9
    meas tran window_mean avg v(sclk) from=$&window_start to=$&window_stop
    if window_mean lt low
      let periods = m
    end
    let m = m + 1
  end
  let rise_delay[c] = phase + periods*1e-9
  let high_time[c] = sclk_fall - sclk_rise
  let fall_delay[c] = rise_delay[c] + high_time[c] - (ck_fall - ck_rise)

  * compare sclk_b with the opposite sclk edges
  let before_rise = sclk_rise - 0.25e-9
  let before_fall = sclk_fall - 0.25e-9
  meas tran sclk_b_fall when v(sclk_b)=$&half fall=1 td=$&before_rise
  meas tran sclk_b_rise when v(sclk_b)=$&half rise=1 td=$&before_fall
  let skew_rise[c] = sclk_b_fall - sclk_rise
  let skew_fall[c] = sclk_b_rise - sclk_fall

  * measure the slowest chain edge, nodes 16 and 32 carry the most loads
  meas tran n16_low when v(xline.n16)=$&low rise=1 td=7.5n
  meas tran n16_high when v(xline.n16)=$&high rise=1 td=$&n16_low
  meas tran n31_low when v(xline.n31)=$&low fall=1 td=7.5n
  meas tran n31_high when v(xline.n31)=$&high fall=1 td=7.5n
  let slew_max[c] = n16_high - n16_low
  if n31_low - n31_high gt slew_max[c]
    let slew_max[c] = n31_low - n31_high
  end

  * average the line's supply current over four cycles
  meas tran line_current avg i(vline) from=6n to=10n
  let supply_current[c] = -line_current
  if c eq 64
    meas tran ck_in integ i(vck) from=8.1n to=8.6n
    let ck_charge[0] = -ck_in
  end

  let rise_ps = rise_delay[c]*1e12
  let fall_ps = fall_delay[c]*1e12
  let high_ps = high_time[c]*1e12
  let skew_rise_ps = skew_rise[c]*1e12
  let skew_fall_ps = skew_fall[c]*1e12
  let slew_ps = slew_max[c]*1e12
  let current_ua = supply_current[c]*1e6
  echo "code $&c rise_delay_ps $&rise_ps fall_delay_ps $&fall_ps high_ps $&high_ps skew_rise_ps $&skew_rise_ps skew_fall_ps $&skew_fall_ps slew_ps $&slew_ps current_ua $&current_ua"
  destroy all
  let c = c + 1
end

* summarise
let steps_rise = vector(codes - 1)
let steps_fall = vector(codes - 1)
let k = 0
while k lt codes - 1
  let steps_rise[k] = rise_delay[k+1] - rise_delay[k]
  let steps_fall[k] = fall_delay[k+1] - fall_delay[k]
  let k = k + 1
end
let intrinsic_ps = rise_delay[0]*1e12
let range_rise_ps = (rise_delay[codes-1] - rise_delay[0])*1e12
let range_fall_ps = (fall_delay[codes-1] - fall_delay[0])*1e12
let max_step_rise_ps = vecmax(steps_rise)*1e12
let min_step_rise_ps = vecmin(steps_rise)*1e12
let max_step_fall_ps = vecmax(steps_fall)*1e12
let min_step_fall_ps = vecmin(steps_fall)*1e12
let duty_min_pct = vecmin(high_time)/1e-9*100
let duty_max_pct = vecmax(high_time)/1e-9*100
let skew_max_ps = vecmax(abs(skew_rise))*1e12
if vecmax(abs(skew_fall))*1e12 gt skew_max_ps
  let skew_max_ps = vecmax(abs(skew_fall))*1e12
end
let slew_worst_ps = vecmax(slew_max)*1e12
let current_code0_ua = supply_current[0]*1e6
let current_code64_ua = supply_current[64]*1e6
let current_code127_ua = supply_current[codes-1]*1e6
let ck_cap_ff = ck_charge/rail*1e15
echo "intrinsic_delay_ps $&intrinsic_ps"
echo "range_ps rise $&range_rise_ps fall $&range_fall_ps"
echo "max_step_ps rise $&max_step_rise_ps fall $&max_step_fall_ps"
echo "min_step_ps rise $&min_step_rise_ps fall $&min_step_fall_ps"
echo "sclk_duty_pct min $&duty_min_pct max $&duty_max_pct"
echo "sclk_b_edge_skew_ps max $&skew_max_ps"
echo "chain_edge_10_90_ps max $&slew_worst_ps"
echo "line_supply_current_ua code0 $&current_code0_ua code64 $&current_code64_ua code127 $&current_code127_ua"
echo "ck_input_charge_cap_ff $&ck_cap_ff"

* measure an enable pin at code 64, switched on (en63) and off (en64)
alterparam code = 64
reset
alter @ven64[acmag] = 1
ac lin 1 100meg 100meg
let en_off_ff = abs(imag(i(ven64)))/(2*pi*1e8)*1e15
alter @ven64[acmag] = 0
alter @ven63[acmag] = 1
ac lin 1 100meg 100meg
let en_on_ff = abs(imag(i(ven63)))/(2*pi*1e8)*1e15
echo "en_pin_cap_ff on $&en_on_ff off $&en_off_ff"
.endc
.end
