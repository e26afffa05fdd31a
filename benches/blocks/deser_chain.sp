Receive clocking chain at a mid deskew code
.include spice/deskew_line.spice
.include spice/div4.spice
.include spice/deser4.spice

.param code=64
* Slicer clock to output delay for tt, ss and ff, picked by the corner's supply.
.param slicer_delay={vdd > 1.85 ? 80p : (vdd < 1.75 ? 250p : 150p)}
.option noinit
* Gear integration rides through the probe flops when they sit at their metastable point.
.option method=gear

* supply
* The rail node is not called vdd: on an instance line of more than about 96 nodes,
* ngspice replaces a node that shares its name with a parameter by the parameter.
vsupply supply 0 {vdd}
vsupply_div supply_div 0 {vdd}
vsupply_even supply_even 0 {vdd}
vsupply_odd supply_odd 0 {vdd}
vsupply_probe supply_probe 0 {vdd}

* forwarded clock, 1 GHz, 40 ps edges
vck ck_source 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)
rck ck_source ck 300

* deskew code
ven0 en0 0 {vdd*(code>0)}
ven1 en1 0 {vdd*(code>1)}
ven2 en2 0 {vdd*(code>2)}
ven3 en3 0 {vdd*(code>3)}
ven4 en4 0 {vdd*(code>4)}
ven5 en5 0 {vdd*(code>5)}
ven6 en6 0 {vdd*(code>6)}
ven7 en7 0 {vdd*(code>7)}
ven8 en8 0 {vdd*(code>8)}
ven9 en9 0 {vdd*(code>9)}
ven10 en10 0 {vdd*(code>10)}
ven11 en11 0 {vdd*(code>11)}
ven12 en12 0 {vdd*(code>12)}
ven13 en13 0 {vdd*(code>13)}
ven14 en14 0 {vdd*(code>14)}
ven15 en15 0 {vdd*(code>15)}
ven16 en16 0 {vdd*(code>16)}
ven17 en17 0 {vdd*(code>17)}
ven18 en18 0 {vdd*(code>18)}
ven19 en19 0 {vdd*(code>19)}
ven20 en20 0 {vdd*(code>20)}
ven21 en21 0 {vdd*(code>21)}
ven22 en22 0 {vdd*(code>22)}
ven23 en23 0 {vdd*(code>23)}
ven24 en24 0 {vdd*(code>24)}
ven25 en25 0 {vdd*(code>25)}
ven26 en26 0 {vdd*(code>26)}
ven27 en27 0 {vdd*(code>27)}
ven28 en28 0 {vdd*(code>28)}
ven29 en29 0 {vdd*(code>29)}
ven30 en30 0 {vdd*(code>30)}
ven31 en31 0 {vdd*(code>31)}
ven32 en32 0 {vdd*(code>32)}
ven33 en33 0 {vdd*(code>33)}
ven34 en34 0 {vdd*(code>34)}
ven35 en35 0 {vdd*(code>35)}
ven36 en36 0 {vdd*(code>36)}
ven37 en37 0 {vdd*(code>37)}
ven38 en38 0 {vdd*(code>38)}
ven39 en39 0 {vdd*(code>39)}
ven40 en40 0 {vdd*(code>40)}
ven41 en41 0 {vdd*(code>41)}
ven42 en42 0 {vdd*(code>42)}
ven43 en43 0 {vdd*(code>43)}
ven44 en44 0 {vdd*(code>44)}
ven45 en45 0 {vdd*(code>45)}
ven46 en46 0 {vdd*(code>46)}
ven47 en47 0 {vdd*(code>47)}
ven48 en48 0 {vdd*(code>48)}
ven49 en49 0 {vdd*(code>49)}
ven50 en50 0 {vdd*(code>50)}
ven51 en51 0 {vdd*(code>51)}
ven52 en52 0 {vdd*(code>52)}
ven53 en53 0 {vdd*(code>53)}
ven54 en54 0 {vdd*(code>54)}
ven55 en55 0 {vdd*(code>55)}
ven56 en56 0 {vdd*(code>56)}
ven57 en57 0 {vdd*(code>57)}
ven58 en58 0 {vdd*(code>58)}
ven59 en59 0 {vdd*(code>59)}
ven60 en60 0 {vdd*(code>60)}
ven61 en61 0 {vdd*(code>61)}
ven62 en62 0 {vdd*(code>62)}
ven63 en63 0 {vdd*(code>63)}
ven64 en64 0 {vdd*(code>64)}
ven65 en65 0 {vdd*(code>65)}
ven66 en66 0 {vdd*(code>66)}
ven67 en67 0 {vdd*(code>67)}
ven68 en68 0 {vdd*(code>68)}
ven69 en69 0 {vdd*(code>69)}
ven70 en70 0 {vdd*(code>70)}
ven71 en71 0 {vdd*(code>71)}
ven72 en72 0 {vdd*(code>72)}
ven73 en73 0 {vdd*(code>73)}
ven74 en74 0 {vdd*(code>74)}
ven75 en75 0 {vdd*(code>75)}
ven76 en76 0 {vdd*(code>76)}
ven77 en77 0 {vdd*(code>77)}
ven78 en78 0 {vdd*(code>78)}
ven79 en79 0 {vdd*(code>79)}
ven80 en80 0 {vdd*(code>80)}
ven81 en81 0 {vdd*(code>81)}
ven82 en82 0 {vdd*(code>82)}
ven83 en83 0 {vdd*(code>83)}
ven84 en84 0 {vdd*(code>84)}
ven85 en85 0 {vdd*(code>85)}
ven86 en86 0 {vdd*(code>86)}
ven87 en87 0 {vdd*(code>87)}
ven88 en88 0 {vdd*(code>88)}
ven89 en89 0 {vdd*(code>89)}
ven90 en90 0 {vdd*(code>90)}
ven91 en91 0 {vdd*(code>91)}
ven92 en92 0 {vdd*(code>92)}
ven93 en93 0 {vdd*(code>93)}
ven94 en94 0 {vdd*(code>94)}
ven95 en95 0 {vdd*(code>95)}
ven96 en96 0 {vdd*(code>96)}
ven97 en97 0 {vdd*(code>97)}
ven98 en98 0 {vdd*(code>98)}
ven99 en99 0 {vdd*(code>99)}
ven100 en100 0 {vdd*(code>100)}
ven101 en101 0 {vdd*(code>101)}
ven102 en102 0 {vdd*(code>102)}
ven103 en103 0 {vdd*(code>103)}
ven104 en104 0 {vdd*(code>104)}
ven105 en105 0 {vdd*(code>105)}
ven106 en106 0 {vdd*(code>106)}
ven107 en107 0 {vdd*(code>107)}
ven108 en108 0 {vdd*(code>108)}
ven109 en109 0 {vdd*(code>109)}
ven110 en110 0 {vdd*(code>110)}
ven111 en111 0 {vdd*(code>111)}
ven112 en112 0 {vdd*(code>112)}
ven113 en113 0 {vdd*(code>113)}
ven114 en114 0 {vdd*(code>114)}
ven115 en115 0 {vdd*(code>115)}
ven116 en116 0 {vdd*(code>116)}
ven117 en117 0 {vdd*(code>117)}
ven118 en118 0 {vdd*(code>118)}
ven119 en119 0 {vdd*(code>119)}
ven120 en120 0 {vdd*(code>120)}
ven121 en121 0 {vdd*(code>121)}
ven122 en122 0 {vdd*(code>122)}
ven123 en123 0 {vdd*(code>123)}
ven124 en124 0 {vdd*(code>124)}
ven125 en125 0 {vdd*(code>125)}
ven126 en126 0 {vdd*(code>126)}

* deskew line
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
cslicer_even sclk 0 15f
cslicer_odd sclk_b 0 15f
cwire_sclk sclk 0 10f
cwire_sclk_b sclk_b 0 10f

* divider, reset released after 12 ns
vrst rst_source 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
rrst rst_source rst 1k
xdiv sclk rst lclk supply_div 0 div4
cwire_lclk lclk 0 10f

* deserialisers
xdeser_even d_even sclk lclk even0 even1 even2 even3 supply_even 0 deser4
xdeser_odd d_odd sclk_b lclk odd0 odd1 odd2 odd3 supply_odd 0 deser4
ceven0 even0 0 5f
ceven1 even1 0 5f
ceven2 even2 0 5f
ceven3 even3 0 5f
codd0 odd0 0 5f
codd1 odd1 0 5f
codd2 odd2 0 5f
codd3 odd3 0 5f

* sampling probe
* A third deserialiser gets data and lclk edges that drift 5 ps later every period against
* a clean 1 GHz clock, which locates the instant at which its flops really sample.
* The odd 3 ps delays keep their breakpoints clear of the clock's.
vprobe_clock probe_clock_source 0 pulse(0 {vdd} 200p 40p 40p 460p 1n)
rprobe_clock probe_clock_source probe_clock 300
vprobe_d probe_d_source 0 pulse(0 {vdd} 483p 40p 40p 965p 2.01n)
rprobe_d probe_d_source probe_d 500
vprobe_lclk probe_lclk_source 0 pulse(0 {vdd} 3p 40p 40p 965p 2.01n)
rprobe_lclk probe_lclk_source probe_lclk 500
xprobe probe_d probe_clock probe_lclk probe0 probe1 probe2 probe3 supply_probe 0 deser4

* slicer models
* Each slicer is a PRBS7 generator clocked by its own slicer clock. The even one follows
* x(n) = x(n-6) xor x(n-7), the odd one the same with xnor, so a swapped lane fails its check.
aslicer_clocks [sclk sclk_b] [even_clock odd_clock] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aeven_bit1 even_feedback even_clock zero zero even_bit1 even_bit1_b seed_one
aeven_bit2 even_bit1 even_clock zero zero even_bit2 even_bit2_b seed_zero
aeven_bit3 even_bit2 even_clock zero zero even_bit3 even_bit3_b seed_zero
aeven_bit4 even_bit3 even_clock zero zero even_bit4 even_bit4_b seed_zero
aeven_bit5 even_bit4 even_clock zero zero even_bit5 even_bit5_b seed_zero
aeven_bit6 even_bit5 even_clock zero zero even_bit6 even_bit6_b seed_zero
aeven_bit7 even_bit6 even_clock zero zero even_bit7 even_bit7_b seed_zero
aeven_feedback [even_bit6 even_bit7] even_feedback xor_gate
aodd_bit1 odd_feedback odd_clock zero zero odd_bit1 odd_bit1_b seed_zero
aodd_bit2 odd_bit1 odd_clock zero zero odd_bit2 odd_bit2_b seed_zero
aodd_bit3 odd_bit2 odd_clock zero zero odd_bit3 odd_bit3_b seed_zero
aodd_bit4 odd_bit3 odd_clock zero zero odd_bit4 odd_bit4_b seed_zero
aodd_bit5 odd_bit4 odd_clock zero zero odd_bit5 odd_bit5_b seed_zero
aodd_bit6 odd_bit5 odd_clock zero zero odd_bit6 odd_bit6_b seed_zero
aodd_bit7 odd_bit6 odd_clock zero zero odd_bit7 odd_bit7_b seed_zero
aodd_feedback [odd_bit6 odd_bit7] odd_feedback xnor_gate
.model xor_gate d_xor(rise_delay=1p fall_delay=1p)
.model xnor_gate d_xnor(rise_delay=1p fall_delay=1p)
.model seed_zero d_dff(clk_delay={slicer_delay} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model seed_one d_dff(clk_delay={slicer_delay} set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
azero zero tie_low
.model tie_low d_pulldown
aslicer_outputs [even_bit7 odd_bit7] [slicer_even slicer_odd] data_bridge
.model data_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rslicer_even slicer_even d_even 500
rslicer_odd slicer_odd d_odd 500

.control
tran 2p 100n 0 4p
let finished = time[length(time)-1] ge 99.9n
let rail = v(supply)[0]
let half = rail/2
let settle = 60n

* check every even word
meas tran even_word_edge when v(xdeser_even.word_i)=$&half rise=1 td=20n
meas tran even_word_next when v(xdeser_even.word_i)=$&half rise=2 td=20n
let even_word_period_ns = (even_word_next - even_word_edge)*1e9
let even_words = floor((99n - even_word_edge - 2n)/4n)
let even_bits = vector(4*even_words)
let even_failed = 0
let w = 0
while w lt even_words
  let sample = even_word_edge + 2n + w*4n
  let level = -1
  meas tran level find v(even0) at=$&sample
  if level lt -0.5
    let even_failed = even_failed + 1
  end
  let even_bits[4*w+0] = level gt half
  let level = -1
  meas tran level find v(even1) at=$&sample
  if level lt -0.5
    let even_failed = even_failed + 1
  end
  let even_bits[4*w+1] = level gt half
  let level = -1
  meas tran level find v(even2) at=$&sample
  if level lt -0.5
    let even_failed = even_failed + 1
  end
  let even_bits[4*w+2] = level gt half
  let level = -1
  meas tran level find v(even3) at=$&sample
  if level lt -0.5
    let even_failed = even_failed + 1
  end
  let even_bits[4*w+3] = level gt half
  let w = w + 1
end
let even_errors = 0
let n = 7
while n lt 4*even_words
  let expected = (even_bits[n-6] ne even_bits[n-7])
  if even_bits[n] ne expected
    let even_errors = even_errors + 1
  end
  let n = n + 1
end
let even_errors = even_errors + even_failed
echo "even_words $&even_words errors $&even_errors word_period_ns $&even_word_period_ns"

* slicer data into the even shift register, sampled on the falling sclk edge
meas tran even_d_edge when v(d_even)=$&half cross=1 td=$&settle
let even_before_d = even_d_edge - 1n
meas tran even_shift_after when v(xdeser_even.bit_b)=$&half rise=1 td=$&even_d_edge
meas tran even_shift_before when v(xdeser_even.bit_b)=$&half rise=1 td=$&even_before_d
let even_data_setup_ps = (even_shift_after - even_d_edge)*1e12
let even_data_hold_ps = (even_d_edge - even_shift_before)*1e12

* lclk into the even retiming flop, sampled on the rising edge of its own clock
meas tran even_lclk_edge when v(lclk)=$&half cross=1 td=$&settle
let even_before_lclk = even_lclk_edge - 1n
meas tran even_retime_after when v(xdeser_even.bit)=$&half rise=1 td=$&even_lclk_edge
meas tran even_retime_before when v(xdeser_even.bit)=$&half rise=1 td=$&even_before_lclk
let even_lclk_setup_ps = (even_retime_after - even_lclk_edge)*1e12
let even_lclk_hold_ps = (even_lclk_edge - even_retime_before)*1e12

* shift register into the even output register
meas tran even_sh_edge when v(xdeser_even.sh0)=$&half cross=1 td=$&settle
let even_before_sh = even_sh_edge - 1n
meas tran even_sh_clock when v(xdeser_even.bit_b)=$&half rise=1 td=$&even_before_sh
let even_shift_cq = even_sh_edge - even_sh_clock
meas tran even_out_edge when v(xdeser_even.word_i)=$&half rise=1 td=$&settle
let even_before_out = even_out_edge - 1n
meas tran even_shift_prior when v(xdeser_even.bit_b)=$&half rise=1 td=$&even_before_out
meas tran even_shift_next when v(xdeser_even.bit_b)=$&half rise=1 td=$&even_out_edge
let even_word_setup_ps = (even_out_edge - even_shift_prior - even_shift_cq)*1e12
let even_word_hold_ps = (even_shift_next + even_shift_cq - even_out_edge)*1e12
echo "even_windows_ps data setup $&even_data_setup_ps hold $&even_data_hold_ps lclk setup $&even_lclk_setup_ps hold $&even_lclk_hold_ps word setup $&even_word_setup_ps hold $&even_word_hold_ps"

* check every odd word
meas tran odd_word_edge when v(xdeser_odd.word_i)=$&half rise=1 td=20n
meas tran odd_word_next when v(xdeser_odd.word_i)=$&half rise=2 td=20n
let odd_word_period_ns = (odd_word_next - odd_word_edge)*1e9
let odd_words = floor((99n - odd_word_edge - 2n)/4n)
let odd_bits = vector(4*odd_words)
let odd_failed = 0
let w = 0
while w lt odd_words
  let sample = odd_word_edge + 2n + w*4n
  let level = -1
  meas tran level find v(odd0) at=$&sample
  if level lt -0.5
    let odd_failed = odd_failed + 1
  end
  let odd_bits[4*w+0] = level gt half
  let level = -1
  meas tran level find v(odd1) at=$&sample
  if level lt -0.5
    let odd_failed = odd_failed + 1
  end
  let odd_bits[4*w+1] = level gt half
  let level = -1
  meas tran level find v(odd2) at=$&sample
  if level lt -0.5
    let odd_failed = odd_failed + 1
  end
  let odd_bits[4*w+2] = level gt half
  let level = -1
  meas tran level find v(odd3) at=$&sample
  if level lt -0.5
    let odd_failed = odd_failed + 1
  end
  let odd_bits[4*w+3] = level gt half
  let w = w + 1
end
let odd_errors = 0
let n = 7
while n lt 4*odd_words
  let expected = (odd_bits[n-6] ne odd_bits[n-7]) ne 1
  if odd_bits[n] ne expected
    let odd_errors = odd_errors + 1
  end
  let n = n + 1
end
let odd_errors = odd_errors + odd_failed
echo "odd_words $&odd_words errors $&odd_errors word_period_ns $&odd_word_period_ns"

* slicer data into the odd shift register, sampled on the falling sclk edge
meas tran odd_d_edge when v(d_odd)=$&half cross=1 td=$&settle
let odd_before_d = odd_d_edge - 1n
meas tran odd_shift_after when v(xdeser_odd.bit_b)=$&half rise=1 td=$&odd_d_edge
meas tran odd_shift_before when v(xdeser_odd.bit_b)=$&half rise=1 td=$&odd_before_d
let odd_data_setup_ps = (odd_shift_after - odd_d_edge)*1e12
let odd_data_hold_ps = (odd_d_edge - odd_shift_before)*1e12

* lclk into the odd retiming flop, sampled on the rising edge of its own clock
meas tran odd_lclk_edge when v(lclk)=$&half cross=1 td=$&settle
let odd_before_lclk = odd_lclk_edge - 1n
meas tran odd_retime_after when v(xdeser_odd.bit)=$&half rise=1 td=$&odd_lclk_edge
meas tran odd_retime_before when v(xdeser_odd.bit)=$&half rise=1 td=$&odd_before_lclk
let odd_lclk_setup_ps = (odd_retime_after - odd_lclk_edge)*1e12
let odd_lclk_hold_ps = (odd_lclk_edge - odd_retime_before)*1e12

* shift register into the odd output register
meas tran odd_sh_edge when v(xdeser_odd.sh0)=$&half cross=1 td=$&settle
let odd_before_sh = odd_sh_edge - 1n
meas tran odd_sh_clock when v(xdeser_odd.bit_b)=$&half rise=1 td=$&odd_before_sh
let odd_shift_cq = odd_sh_edge - odd_sh_clock
meas tran odd_out_edge when v(xdeser_odd.word_i)=$&half rise=1 td=$&settle
let odd_before_out = odd_out_edge - 1n
meas tran odd_shift_prior when v(xdeser_odd.bit_b)=$&half rise=1 td=$&odd_before_out
meas tran odd_shift_next when v(xdeser_odd.bit_b)=$&half rise=1 td=$&odd_out_edge
let odd_word_setup_ps = (odd_out_edge - odd_shift_prior - odd_shift_cq)*1e12
let odd_word_hold_ps = (odd_shift_next + odd_shift_cq - odd_out_edge)*1e12
echo "odd_windows_ps data setup $&odd_data_setup_ps hold $&odd_data_hold_ps lclk setup $&odd_lclk_setup_ps hold $&odd_lclk_hold_ps word setup $&odd_word_setup_ps hold $&odd_word_hold_ps"

* locate the sampling instants of the probe's shift and retiming flops
* For each flop and data polarity keep the latest edge still taken and the earliest edge missed.
let shift_rise_taken = -1
let shift_rise_missed = 1
let shift_fall_taken = -1
let shift_fall_missed = 1
let retime_rise_taken = -1
let retime_rise_missed = 1
let retime_fall_taken = -1
let retime_fall_missed = 1
let k = 5
while k lt 96
  let from = k*1n
  meas tran probe_fall_edge when v(xprobe.bit_b)=$&half rise=1 td=$&from
  meas tran probe_rise_edge when v(xprobe.bit)=$&half rise=1 td=$&from
  let shift_look = probe_fall_edge + 400p
  let retime_look = probe_rise_edge + 400p
  meas tran shift_level find v(xprobe.sh0) at=$&shift_look
  meas tran retime_level find v(xprobe.word) at=$&retime_look

  * find the nearest input edge, even edges rise
  let j = floor((probe_fall_edge - 503p)/1.005n + 0.5)
  let shift_rel = 503p + j*1.005n - probe_fall_edge
  let shift_rising = (j - 2*floor(j/2)) eq 0
  let shift_taken = (shift_level gt half) eq shift_rising
  let j = floor((probe_rise_edge - 23p)/1.005n + 0.5)
  let retime_rel = 23p + j*1.005n - probe_rise_edge
  let retime_rising = (j - 2*floor(j/2)) eq 0
  let retime_taken = (retime_level gt half) eq retime_rising
  if abs(shift_rel) lt 150p and shift_rising
    if shift_taken and shift_rel gt shift_rise_taken
      let shift_rise_taken = shift_rel
    end
    if not shift_taken and shift_rel lt shift_rise_missed
      let shift_rise_missed = shift_rel
    end
  end
  if abs(shift_rel) lt 150p and not shift_rising
    if shift_taken and shift_rel gt shift_fall_taken
      let shift_fall_taken = shift_rel
    end
    if not shift_taken and shift_rel lt shift_fall_missed
      let shift_fall_missed = shift_rel
    end
  end
  if abs(retime_rel) lt 150p and retime_rising
    if retime_taken and retime_rel gt retime_rise_taken
      let retime_rise_taken = retime_rel
    end
    if not retime_taken and retime_rel lt retime_rise_missed
      let retime_rise_missed = retime_rel
    end
  end
  if abs(retime_rel) lt 150p and not retime_rising
    if retime_taken and retime_rel gt retime_fall_taken
      let retime_fall_taken = retime_rel
    end
    if not retime_taken and retime_rel lt retime_fall_missed
      let retime_fall_missed = retime_rel
    end
  end
  let k = k + 1
end
let shift_rise_ps = (shift_rise_taken + shift_rise_missed)/2*1e12
let shift_rise_step_ps = (shift_rise_missed - shift_rise_taken)*1e12
let shift_fall_ps = (shift_fall_taken + shift_fall_missed)/2*1e12
let shift_fall_step_ps = (shift_fall_missed - shift_fall_taken)*1e12
let shift_early_ps = shift_rise_ps
let shift_late_ps = shift_fall_ps
if shift_fall_ps lt shift_rise_ps
  let shift_early_ps = shift_fall_ps
  let shift_late_ps = shift_rise_ps
end
echo "shift_flop_sampling_instant_ps rising_data $&shift_rise_ps (within $&shift_rise_step_ps) falling_data $&shift_fall_ps (within $&shift_fall_step_ps)"
let retime_rise_ps = (retime_rise_taken + retime_rise_missed)/2*1e12
let retime_rise_step_ps = (retime_rise_missed - retime_rise_taken)*1e12
let retime_fall_ps = (retime_fall_taken + retime_fall_missed)/2*1e12
let retime_fall_step_ps = (retime_fall_missed - retime_fall_taken)*1e12
let retime_early_ps = retime_rise_ps
let retime_late_ps = retime_fall_ps
if retime_fall_ps lt retime_rise_ps
  let retime_early_ps = retime_fall_ps
  let retime_late_ps = retime_rise_ps
end
echo "retime_flop_sampling_instant_ps rising_data $&retime_rise_ps (within $&retime_rise_step_ps) falling_data $&retime_fall_ps (within $&retime_fall_step_ps)"

* margins after the flops' own sampling instants, the earlier instant for setup
let even_data_setup_margin = even_data_setup_ps + shift_early_ps
let even_data_hold_margin = even_data_hold_ps - shift_late_ps
let even_lclk_setup_margin = even_lclk_setup_ps + retime_early_ps
let even_lclk_hold_margin = even_lclk_hold_ps - retime_late_ps
let even_word_setup_margin = even_word_setup_ps + retime_early_ps
let even_word_hold_margin = even_word_hold_ps - retime_late_ps
echo "even_margins_ps data setup $&even_data_setup_margin hold $&even_data_hold_margin lclk setup $&even_lclk_setup_margin hold $&even_lclk_hold_margin word setup $&even_word_setup_margin hold $&even_word_hold_margin"
let odd_data_setup_margin = odd_data_setup_ps + shift_early_ps
let odd_data_hold_margin = odd_data_hold_ps - shift_late_ps
let odd_lclk_setup_margin = odd_lclk_setup_ps + retime_early_ps
let odd_lclk_hold_margin = odd_lclk_hold_ps - retime_late_ps
let odd_word_setup_margin = odd_word_setup_ps + retime_early_ps
let odd_word_hold_margin = odd_word_hold_ps - retime_late_ps
echo "odd_margins_ps data setup $&odd_data_setup_margin hold $&odd_data_hold_margin lclk setup $&odd_lclk_setup_margin hold $&odd_lclk_hold_margin word setup $&odd_word_setup_margin hold $&odd_word_hold_margin"
* divider delay from sclk
meas tran lclk_rise when v(lclk)=$&half rise=1 td=$&settle
let before_lclk = lclk_rise - 1n
meas tran sclk_launch when v(sclk)=$&half rise=1 td=$&before_lclk
let div4_delay_ps = (lclk_rise - sclk_launch)*1e12
echo "div4_delay_from_sclk_ps $&div4_delay_ps"

* check the slicer clocks with the real block loads
meas tran sclk_up when v(sclk)=$&half rise=1 td=$&settle
meas tran sclk_down when v(sclk)=$&half fall=1 td=$&sclk_up
let before_up = sclk_up - 0.25n
let before_down = sclk_down - 0.25n
meas tran sclk_b_down when v(sclk_b)=$&half fall=1 td=$&before_up
meas tran sclk_b_up when v(sclk_b)=$&half rise=1 td=$&before_down
let sclk_duty_pct = (sclk_down - sclk_up)/1n*100
let skew_up_ps = (sclk_b_down - sclk_up)*1e12
let skew_down_ps = (sclk_b_up - sclk_down)*1e12
echo "sclk_duty_pct $&sclk_duty_pct sclk_b_skew_ps at_sclk_rise $&skew_up_ps at_sclk_fall $&skew_down_ps"

* average supply currents over ten words
meas tran line_current avg i(vsupply) from=59n to=99n
meas tran div_current avg i(vsupply_div) from=59n to=99n
meas tran even_current avg i(vsupply_even) from=59n to=99n
meas tran odd_current avg i(vsupply_odd) from=59n to=99n
let line_ua = -line_current*1e6
let div_ua = -div_current*1e6
let even_ua = -even_current*1e6
let odd_ua = -odd_current*1e6
echo "supply_current_ua deskew_line $&line_ua div4 $&div_ua deser4_even $&even_ua deser4_odd $&odd_ua"

if even_errors eq 0 and odd_errors eq 0 and even_words ge 16 and odd_words ge 16 and finished
  echo "deser_chain_check pass"
else
  echo "deser_chain_check FAIL"
end
.endc
.end
