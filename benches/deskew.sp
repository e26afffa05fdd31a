Deskew line delay at every code, loaded as in the lane
.include spice/deskew_line.spice
.include spice/slicer.spice
.include spice/deser4.spice
.include spice/div4.spice
.include spice/top/wires.spice

* schedule
* Code c+1 is switched on at first_switch + c*code_period. The figures take each code from clock edges
* that pass every load after its switch has settled, so one run holds all 128 codes.
.param first_switch=6n code_period=3n flop_edge=100p stop_time={first_switch+127*code_period+3n}
.csparam first_switch={first_switch}
.csparam code_period={code_period}
.csparam stop_time={stop_time}
.option klu

* supplies
* The rail node is not called vdd: on an instance line of more than about 96 nodes,
* ngspice replaces a node that shares its name with a parameter by the parameter.
vline supply 0 {vdd}

* forwarded clock, 1 GHz, 40 ps edges, 100 ohm like the clock receiver's output stage
vck ck_source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rck ck_source ck 100 $ near the 4/8 um output inverter of the clock receiver
cfclk ck 0 {c_fclk}

* slicer inputs at the preamp's output common mode, divider out of reset
voutp outp 0 0.40
voutn outn 0 0.39
vrst rst 0 0

* thermometer enables from the logic's flops, one more each code_period
ven0 en0_flop 0 pwl(0 0 {first_switch+0*code_period} 0 {first_switch+0*code_period+flop_edge} {vdd})
ren0 en0_flop en0 1k $ output stage of a small logic flop
ven1 en1_flop 0 pwl(0 0 {first_switch+1*code_period} 0 {first_switch+1*code_period+flop_edge} {vdd})
ren1 en1_flop en1 1k $ output stage of a small logic flop
ven2 en2_flop 0 pwl(0 0 {first_switch+2*code_period} 0 {first_switch+2*code_period+flop_edge} {vdd})
ren2 en2_flop en2 1k $ output stage of a small logic flop
ven3 en3_flop 0 pwl(0 0 {first_switch+3*code_period} 0 {first_switch+3*code_period+flop_edge} {vdd})
ren3 en3_flop en3 1k $ output stage of a small logic flop
ven4 en4_flop 0 pwl(0 0 {first_switch+4*code_period} 0 {first_switch+4*code_period+flop_edge} {vdd})
ren4 en4_flop en4 1k $ output stage of a small logic flop
ven5 en5_flop 0 pwl(0 0 {first_switch+5*code_period} 0 {first_switch+5*code_period+flop_edge} {vdd})
ren5 en5_flop en5 1k $ output stage of a small logic flop
ven6 en6_flop 0 pwl(0 0 {first_switch+6*code_period} 0 {first_switch+6*code_period+flop_edge} {vdd})
ren6 en6_flop en6 1k $ output stage of a small logic flop
ven7 en7_flop 0 pwl(0 0 {first_switch+7*code_period} 0 {first_switch+7*code_period+flop_edge} {vdd})
ren7 en7_flop en7 1k $ output stage of a small logic flop
ven8 en8_flop 0 pwl(0 0 {first_switch+8*code_period} 0 {first_switch+8*code_period+flop_edge} {vdd})
ren8 en8_flop en8 1k $ output stage of a small logic flop
ven9 en9_flop 0 pwl(0 0 {first_switch+9*code_period} 0 {first_switch+9*code_period+flop_edge} {vdd})
ren9 en9_flop en9 1k $ output stage of a small logic flop
ven10 en10_flop 0 pwl(0 0 {first_switch+10*code_period} 0 {first_switch+10*code_period+flop_edge} {vdd})
ren10 en10_flop en10 1k $ output stage of a small logic flop
ven11 en11_flop 0 pwl(0 0 {first_switch+11*code_period} 0 {first_switch+11*code_period+flop_edge} {vdd})
ren11 en11_flop en11 1k $ output stage of a small logic flop
ven12 en12_flop 0 pwl(0 0 {first_switch+12*code_period} 0 {first_switch+12*code_period+flop_edge} {vdd})
ren12 en12_flop en12 1k $ output stage of a small logic flop
ven13 en13_flop 0 pwl(0 0 {first_switch+13*code_period} 0 {first_switch+13*code_period+flop_edge} {vdd})
ren13 en13_flop en13 1k $ output stage of a small logic flop
ven14 en14_flop 0 pwl(0 0 {first_switch+14*code_period} 0 {first_switch+14*code_period+flop_edge} {vdd})
ren14 en14_flop en14 1k $ output stage of a small logic flop
ven15 en15_flop 0 pwl(0 0 {first_switch+15*code_period} 0 {first_switch+15*code_period+flop_edge} {vdd})
ren15 en15_flop en15 1k $ output stage of a small logic flop
ven16 en16_flop 0 pwl(0 0 {first_switch+16*code_period} 0 {first_switch+16*code_period+flop_edge} {vdd})
ren16 en16_flop en16 1k $ output stage of a small logic flop
ven17 en17_flop 0 pwl(0 0 {first_switch+17*code_period} 0 {first_switch+17*code_period+flop_edge} {vdd})
ren17 en17_flop en17 1k $ output stage of a small logic flop
ven18 en18_flop 0 pwl(0 0 {first_switch+18*code_period} 0 {first_switch+18*code_period+flop_edge} {vdd})
ren18 en18_flop en18 1k $ output stage of a small logic flop
ven19 en19_flop 0 pwl(0 0 {first_switch+19*code_period} 0 {first_switch+19*code_period+flop_edge} {vdd})
ren19 en19_flop en19 1k $ output stage of a small logic flop
ven20 en20_flop 0 pwl(0 0 {first_switch+20*code_period} 0 {first_switch+20*code_period+flop_edge} {vdd})
ren20 en20_flop en20 1k $ output stage of a small logic flop
ven21 en21_flop 0 pwl(0 0 {first_switch+21*code_period} 0 {first_switch+21*code_period+flop_edge} {vdd})
ren21 en21_flop en21 1k $ output stage of a small logic flop
ven22 en22_flop 0 pwl(0 0 {first_switch+22*code_period} 0 {first_switch+22*code_period+flop_edge} {vdd})
ren22 en22_flop en22 1k $ output stage of a small logic flop
ven23 en23_flop 0 pwl(0 0 {first_switch+23*code_period} 0 {first_switch+23*code_period+flop_edge} {vdd})
ren23 en23_flop en23 1k $ output stage of a small logic flop
ven24 en24_flop 0 pwl(0 0 {first_switch+24*code_period} 0 {first_switch+24*code_period+flop_edge} {vdd})
ren24 en24_flop en24 1k $ output stage of a small logic flop
ven25 en25_flop 0 pwl(0 0 {first_switch+25*code_period} 0 {first_switch+25*code_period+flop_edge} {vdd})
ren25 en25_flop en25 1k $ output stage of a small logic flop
ven26 en26_flop 0 pwl(0 0 {first_switch+26*code_period} 0 {first_switch+26*code_period+flop_edge} {vdd})
ren26 en26_flop en26 1k $ output stage of a small logic flop
ven27 en27_flop 0 pwl(0 0 {first_switch+27*code_period} 0 {first_switch+27*code_period+flop_edge} {vdd})
ren27 en27_flop en27 1k $ output stage of a small logic flop
ven28 en28_flop 0 pwl(0 0 {first_switch+28*code_period} 0 {first_switch+28*code_period+flop_edge} {vdd})
ren28 en28_flop en28 1k $ output stage of a small logic flop
ven29 en29_flop 0 pwl(0 0 {first_switch+29*code_period} 0 {first_switch+29*code_period+flop_edge} {vdd})
ren29 en29_flop en29 1k $ output stage of a small logic flop
ven30 en30_flop 0 pwl(0 0 {first_switch+30*code_period} 0 {first_switch+30*code_period+flop_edge} {vdd})
ren30 en30_flop en30 1k $ output stage of a small logic flop
ven31 en31_flop 0 pwl(0 0 {first_switch+31*code_period} 0 {first_switch+31*code_period+flop_edge} {vdd})
ren31 en31_flop en31 1k $ output stage of a small logic flop
ven32 en32_flop 0 pwl(0 0 {first_switch+32*code_period} 0 {first_switch+32*code_period+flop_edge} {vdd})
ren32 en32_flop en32 1k $ output stage of a small logic flop
ven33 en33_flop 0 pwl(0 0 {first_switch+33*code_period} 0 {first_switch+33*code_period+flop_edge} {vdd})
ren33 en33_flop en33 1k $ output stage of a small logic flop
ven34 en34_flop 0 pwl(0 0 {first_switch+34*code_period} 0 {first_switch+34*code_period+flop_edge} {vdd})
ren34 en34_flop en34 1k $ output stage of a small logic flop
ven35 en35_flop 0 pwl(0 0 {first_switch+35*code_period} 0 {first_switch+35*code_period+flop_edge} {vdd})
ren35 en35_flop en35 1k $ output stage of a small logic flop
ven36 en36_flop 0 pwl(0 0 {first_switch+36*code_period} 0 {first_switch+36*code_period+flop_edge} {vdd})
ren36 en36_flop en36 1k $ output stage of a small logic flop
ven37 en37_flop 0 pwl(0 0 {first_switch+37*code_period} 0 {first_switch+37*code_period+flop_edge} {vdd})
ren37 en37_flop en37 1k $ output stage of a small logic flop
ven38 en38_flop 0 pwl(0 0 {first_switch+38*code_period} 0 {first_switch+38*code_period+flop_edge} {vdd})
ren38 en38_flop en38 1k $ output stage of a small logic flop
ven39 en39_flop 0 pwl(0 0 {first_switch+39*code_period} 0 {first_switch+39*code_period+flop_edge} {vdd})
ren39 en39_flop en39 1k $ output stage of a small logic flop
ven40 en40_flop 0 pwl(0 0 {first_switch+40*code_period} 0 {first_switch+40*code_period+flop_edge} {vdd})
ren40 en40_flop en40 1k $ output stage of a small logic flop
ven41 en41_flop 0 pwl(0 0 {first_switch+41*code_period} 0 {first_switch+41*code_period+flop_edge} {vdd})
ren41 en41_flop en41 1k $ output stage of a small logic flop
ven42 en42_flop 0 pwl(0 0 {first_switch+42*code_period} 0 {first_switch+42*code_period+flop_edge} {vdd})
ren42 en42_flop en42 1k $ output stage of a small logic flop
ven43 en43_flop 0 pwl(0 0 {first_switch+43*code_period} 0 {first_switch+43*code_period+flop_edge} {vdd})
ren43 en43_flop en43 1k $ output stage of a small logic flop
ven44 en44_flop 0 pwl(0 0 {first_switch+44*code_period} 0 {first_switch+44*code_period+flop_edge} {vdd})
ren44 en44_flop en44 1k $ output stage of a small logic flop
ven45 en45_flop 0 pwl(0 0 {first_switch+45*code_period} 0 {first_switch+45*code_period+flop_edge} {vdd})
ren45 en45_flop en45 1k $ output stage of a small logic flop
ven46 en46_flop 0 pwl(0 0 {first_switch+46*code_period} 0 {first_switch+46*code_period+flop_edge} {vdd})
ren46 en46_flop en46 1k $ output stage of a small logic flop
ven47 en47_flop 0 pwl(0 0 {first_switch+47*code_period} 0 {first_switch+47*code_period+flop_edge} {vdd})
ren47 en47_flop en47 1k $ output stage of a small logic flop
ven48 en48_flop 0 pwl(0 0 {first_switch+48*code_period} 0 {first_switch+48*code_period+flop_edge} {vdd})
ren48 en48_flop en48 1k $ output stage of a small logic flop
ven49 en49_flop 0 pwl(0 0 {first_switch+49*code_period} 0 {first_switch+49*code_period+flop_edge} {vdd})
ren49 en49_flop en49 1k $ output stage of a small logic flop
ven50 en50_flop 0 pwl(0 0 {first_switch+50*code_period} 0 {first_switch+50*code_period+flop_edge} {vdd})
ren50 en50_flop en50 1k $ output stage of a small logic flop
ven51 en51_flop 0 pwl(0 0 {first_switch+51*code_period} 0 {first_switch+51*code_period+flop_edge} {vdd})
ren51 en51_flop en51 1k $ output stage of a small logic flop
ven52 en52_flop 0 pwl(0 0 {first_switch+52*code_period} 0 {first_switch+52*code_period+flop_edge} {vdd})
ren52 en52_flop en52 1k $ output stage of a small logic flop
ven53 en53_flop 0 pwl(0 0 {first_switch+53*code_period} 0 {first_switch+53*code_period+flop_edge} {vdd})
ren53 en53_flop en53 1k $ output stage of a small logic flop
ven54 en54_flop 0 pwl(0 0 {first_switch+54*code_period} 0 {first_switch+54*code_period+flop_edge} {vdd})
ren54 en54_flop en54 1k $ output stage of a small logic flop
ven55 en55_flop 0 pwl(0 0 {first_switch+55*code_period} 0 {first_switch+55*code_period+flop_edge} {vdd})
ren55 en55_flop en55 1k $ output stage of a small logic flop
ven56 en56_flop 0 pwl(0 0 {first_switch+56*code_period} 0 {first_switch+56*code_period+flop_edge} {vdd})
ren56 en56_flop en56 1k $ output stage of a small logic flop
ven57 en57_flop 0 pwl(0 0 {first_switch+57*code_period} 0 {first_switch+57*code_period+flop_edge} {vdd})
ren57 en57_flop en57 1k $ output stage of a small logic flop
ven58 en58_flop 0 pwl(0 0 {first_switch+58*code_period} 0 {first_switch+58*code_period+flop_edge} {vdd})
ren58 en58_flop en58 1k $ output stage of a small logic flop
ven59 en59_flop 0 pwl(0 0 {first_switch+59*code_period} 0 {first_switch+59*code_period+flop_edge} {vdd})
ren59 en59_flop en59 1k $ output stage of a small logic flop
ven60 en60_flop 0 pwl(0 0 {first_switch+60*code_period} 0 {first_switch+60*code_period+flop_edge} {vdd})
ren60 en60_flop en60 1k $ output stage of a small logic flop
ven61 en61_flop 0 pwl(0 0 {first_switch+61*code_period} 0 {first_switch+61*code_period+flop_edge} {vdd})
ren61 en61_flop en61 1k $ output stage of a small logic flop
ven62 en62_flop 0 pwl(0 0 {first_switch+62*code_period} 0 {first_switch+62*code_period+flop_edge} {vdd})
ren62 en62_flop en62 1k $ output stage of a small logic flop
ven63 en63_flop 0 pwl(0 0 {first_switch+63*code_period} 0 {first_switch+63*code_period+flop_edge} {vdd})
ren63 en63_flop en63 1k $ output stage of a small logic flop
ven64 en64_flop 0 pwl(0 0 {first_switch+64*code_period} 0 {first_switch+64*code_period+flop_edge} {vdd})
ren64 en64_flop en64 1k $ output stage of a small logic flop
ven65 en65_flop 0 pwl(0 0 {first_switch+65*code_period} 0 {first_switch+65*code_period+flop_edge} {vdd})
ren65 en65_flop en65 1k $ output stage of a small logic flop
ven66 en66_flop 0 pwl(0 0 {first_switch+66*code_period} 0 {first_switch+66*code_period+flop_edge} {vdd})
ren66 en66_flop en66 1k $ output stage of a small logic flop
ven67 en67_flop 0 pwl(0 0 {first_switch+67*code_period} 0 {first_switch+67*code_period+flop_edge} {vdd})
ren67 en67_flop en67 1k $ output stage of a small logic flop
ven68 en68_flop 0 pwl(0 0 {first_switch+68*code_period} 0 {first_switch+68*code_period+flop_edge} {vdd})
ren68 en68_flop en68 1k $ output stage of a small logic flop
ven69 en69_flop 0 pwl(0 0 {first_switch+69*code_period} 0 {first_switch+69*code_period+flop_edge} {vdd})
ren69 en69_flop en69 1k $ output stage of a small logic flop
ven70 en70_flop 0 pwl(0 0 {first_switch+70*code_period} 0 {first_switch+70*code_period+flop_edge} {vdd})
ren70 en70_flop en70 1k $ output stage of a small logic flop
ven71 en71_flop 0 pwl(0 0 {first_switch+71*code_period} 0 {first_switch+71*code_period+flop_edge} {vdd})
ren71 en71_flop en71 1k $ output stage of a small logic flop
ven72 en72_flop 0 pwl(0 0 {first_switch+72*code_period} 0 {first_switch+72*code_period+flop_edge} {vdd})
ren72 en72_flop en72 1k $ output stage of a small logic flop
ven73 en73_flop 0 pwl(0 0 {first_switch+73*code_period} 0 {first_switch+73*code_period+flop_edge} {vdd})
ren73 en73_flop en73 1k $ output stage of a small logic flop
ven74 en74_flop 0 pwl(0 0 {first_switch+74*code_period} 0 {first_switch+74*code_period+flop_edge} {vdd})
ren74 en74_flop en74 1k $ output stage of a small logic flop
ven75 en75_flop 0 pwl(0 0 {first_switch+75*code_period} 0 {first_switch+75*code_period+flop_edge} {vdd})
ren75 en75_flop en75 1k $ output stage of a small logic flop
ven76 en76_flop 0 pwl(0 0 {first_switch+76*code_period} 0 {first_switch+76*code_period+flop_edge} {vdd})
ren76 en76_flop en76 1k $ output stage of a small logic flop
ven77 en77_flop 0 pwl(0 0 {first_switch+77*code_period} 0 {first_switch+77*code_period+flop_edge} {vdd})
ren77 en77_flop en77 1k $ output stage of a small logic flop
ven78 en78_flop 0 pwl(0 0 {first_switch+78*code_period} 0 {first_switch+78*code_period+flop_edge} {vdd})
ren78 en78_flop en78 1k $ output stage of a small logic flop
ven79 en79_flop 0 pwl(0 0 {first_switch+79*code_period} 0 {first_switch+79*code_period+flop_edge} {vdd})
ren79 en79_flop en79 1k $ output stage of a small logic flop
ven80 en80_flop 0 pwl(0 0 {first_switch+80*code_period} 0 {first_switch+80*code_period+flop_edge} {vdd})
ren80 en80_flop en80 1k $ output stage of a small logic flop
ven81 en81_flop 0 pwl(0 0 {first_switch+81*code_period} 0 {first_switch+81*code_period+flop_edge} {vdd})
ren81 en81_flop en81 1k $ output stage of a small logic flop
ven82 en82_flop 0 pwl(0 0 {first_switch+82*code_period} 0 {first_switch+82*code_period+flop_edge} {vdd})
ren82 en82_flop en82 1k $ output stage of a small logic flop
ven83 en83_flop 0 pwl(0 0 {first_switch+83*code_period} 0 {first_switch+83*code_period+flop_edge} {vdd})
ren83 en83_flop en83 1k $ output stage of a small logic flop
ven84 en84_flop 0 pwl(0 0 {first_switch+84*code_period} 0 {first_switch+84*code_period+flop_edge} {vdd})
ren84 en84_flop en84 1k $ output stage of a small logic flop
ven85 en85_flop 0 pwl(0 0 {first_switch+85*code_period} 0 {first_switch+85*code_period+flop_edge} {vdd})
ren85 en85_flop en85 1k $ output stage of a small logic flop
ven86 en86_flop 0 pwl(0 0 {first_switch+86*code_period} 0 {first_switch+86*code_period+flop_edge} {vdd})
ren86 en86_flop en86 1k $ output stage of a small logic flop
ven87 en87_flop 0 pwl(0 0 {first_switch+87*code_period} 0 {first_switch+87*code_period+flop_edge} {vdd})
ren87 en87_flop en87 1k $ output stage of a small logic flop
ven88 en88_flop 0 pwl(0 0 {first_switch+88*code_period} 0 {first_switch+88*code_period+flop_edge} {vdd})
ren88 en88_flop en88 1k $ output stage of a small logic flop
ven89 en89_flop 0 pwl(0 0 {first_switch+89*code_period} 0 {first_switch+89*code_period+flop_edge} {vdd})
ren89 en89_flop en89 1k $ output stage of a small logic flop
ven90 en90_flop 0 pwl(0 0 {first_switch+90*code_period} 0 {first_switch+90*code_period+flop_edge} {vdd})
ren90 en90_flop en90 1k $ output stage of a small logic flop
ven91 en91_flop 0 pwl(0 0 {first_switch+91*code_period} 0 {first_switch+91*code_period+flop_edge} {vdd})
ren91 en91_flop en91 1k $ output stage of a small logic flop
ven92 en92_flop 0 pwl(0 0 {first_switch+92*code_period} 0 {first_switch+92*code_period+flop_edge} {vdd})
ren92 en92_flop en92 1k $ output stage of a small logic flop
ven93 en93_flop 0 pwl(0 0 {first_switch+93*code_period} 0 {first_switch+93*code_period+flop_edge} {vdd})
ren93 en93_flop en93 1k $ output stage of a small logic flop
ven94 en94_flop 0 pwl(0 0 {first_switch+94*code_period} 0 {first_switch+94*code_period+flop_edge} {vdd})
ren94 en94_flop en94 1k $ output stage of a small logic flop
ven95 en95_flop 0 pwl(0 0 {first_switch+95*code_period} 0 {first_switch+95*code_period+flop_edge} {vdd})
ren95 en95_flop en95 1k $ output stage of a small logic flop
ven96 en96_flop 0 pwl(0 0 {first_switch+96*code_period} 0 {first_switch+96*code_period+flop_edge} {vdd})
ren96 en96_flop en96 1k $ output stage of a small logic flop
ven97 en97_flop 0 pwl(0 0 {first_switch+97*code_period} 0 {first_switch+97*code_period+flop_edge} {vdd})
ren97 en97_flop en97 1k $ output stage of a small logic flop
ven98 en98_flop 0 pwl(0 0 {first_switch+98*code_period} 0 {first_switch+98*code_period+flop_edge} {vdd})
ren98 en98_flop en98 1k $ output stage of a small logic flop
ven99 en99_flop 0 pwl(0 0 {first_switch+99*code_period} 0 {first_switch+99*code_period+flop_edge} {vdd})
ren99 en99_flop en99 1k $ output stage of a small logic flop
ven100 en100_flop 0 pwl(0 0 {first_switch+100*code_period} 0 {first_switch+100*code_period+flop_edge} {vdd})
ren100 en100_flop en100 1k $ output stage of a small logic flop
ven101 en101_flop 0 pwl(0 0 {first_switch+101*code_period} 0 {first_switch+101*code_period+flop_edge} {vdd})
ren101 en101_flop en101 1k $ output stage of a small logic flop
ven102 en102_flop 0 pwl(0 0 {first_switch+102*code_period} 0 {first_switch+102*code_period+flop_edge} {vdd})
ren102 en102_flop en102 1k $ output stage of a small logic flop
ven103 en103_flop 0 pwl(0 0 {first_switch+103*code_period} 0 {first_switch+103*code_period+flop_edge} {vdd})
ren103 en103_flop en103 1k $ output stage of a small logic flop
ven104 en104_flop 0 pwl(0 0 {first_switch+104*code_period} 0 {first_switch+104*code_period+flop_edge} {vdd})
ren104 en104_flop en104 1k $ output stage of a small logic flop
ven105 en105_flop 0 pwl(0 0 {first_switch+105*code_period} 0 {first_switch+105*code_period+flop_edge} {vdd})
ren105 en105_flop en105 1k $ output stage of a small logic flop
ven106 en106_flop 0 pwl(0 0 {first_switch+106*code_period} 0 {first_switch+106*code_period+flop_edge} {vdd})
ren106 en106_flop en106 1k $ output stage of a small logic flop
ven107 en107_flop 0 pwl(0 0 {first_switch+107*code_period} 0 {first_switch+107*code_period+flop_edge} {vdd})
ren107 en107_flop en107 1k $ output stage of a small logic flop
ven108 en108_flop 0 pwl(0 0 {first_switch+108*code_period} 0 {first_switch+108*code_period+flop_edge} {vdd})
ren108 en108_flop en108 1k $ output stage of a small logic flop
ven109 en109_flop 0 pwl(0 0 {first_switch+109*code_period} 0 {first_switch+109*code_period+flop_edge} {vdd})
ren109 en109_flop en109 1k $ output stage of a small logic flop
ven110 en110_flop 0 pwl(0 0 {first_switch+110*code_period} 0 {first_switch+110*code_period+flop_edge} {vdd})
ren110 en110_flop en110 1k $ output stage of a small logic flop
ven111 en111_flop 0 pwl(0 0 {first_switch+111*code_period} 0 {first_switch+111*code_period+flop_edge} {vdd})
ren111 en111_flop en111 1k $ output stage of a small logic flop
ven112 en112_flop 0 pwl(0 0 {first_switch+112*code_period} 0 {first_switch+112*code_period+flop_edge} {vdd})
ren112 en112_flop en112 1k $ output stage of a small logic flop
ven113 en113_flop 0 pwl(0 0 {first_switch+113*code_period} 0 {first_switch+113*code_period+flop_edge} {vdd})
ren113 en113_flop en113 1k $ output stage of a small logic flop
ven114 en114_flop 0 pwl(0 0 {first_switch+114*code_period} 0 {first_switch+114*code_period+flop_edge} {vdd})
ren114 en114_flop en114 1k $ output stage of a small logic flop
ven115 en115_flop 0 pwl(0 0 {first_switch+115*code_period} 0 {first_switch+115*code_period+flop_edge} {vdd})
ren115 en115_flop en115 1k $ output stage of a small logic flop
ven116 en116_flop 0 pwl(0 0 {first_switch+116*code_period} 0 {first_switch+116*code_period+flop_edge} {vdd})
ren116 en116_flop en116 1k $ output stage of a small logic flop
ven117 en117_flop 0 pwl(0 0 {first_switch+117*code_period} 0 {first_switch+117*code_period+flop_edge} {vdd})
ren117 en117_flop en117 1k $ output stage of a small logic flop
ven118 en118_flop 0 pwl(0 0 {first_switch+118*code_period} 0 {first_switch+118*code_period+flop_edge} {vdd})
ren118 en118_flop en118 1k $ output stage of a small logic flop
ven119 en119_flop 0 pwl(0 0 {first_switch+119*code_period} 0 {first_switch+119*code_period+flop_edge} {vdd})
ren119 en119_flop en119 1k $ output stage of a small logic flop
ven120 en120_flop 0 pwl(0 0 {first_switch+120*code_period} 0 {first_switch+120*code_period+flop_edge} {vdd})
ren120 en120_flop en120 1k $ output stage of a small logic flop
ven121 en121_flop 0 pwl(0 0 {first_switch+121*code_period} 0 {first_switch+121*code_period+flop_edge} {vdd})
ren121 en121_flop en121 1k $ output stage of a small logic flop
ven122 en122_flop 0 pwl(0 0 {first_switch+122*code_period} 0 {first_switch+122*code_period+flop_edge} {vdd})
ren122 en122_flop en122 1k $ output stage of a small logic flop
ven123 en123_flop 0 pwl(0 0 {first_switch+123*code_period} 0 {first_switch+123*code_period+flop_edge} {vdd})
ren123 en123_flop en123 1k $ output stage of a small logic flop
ven124 en124_flop 0 pwl(0 0 {first_switch+124*code_period} 0 {first_switch+124*code_period+flop_edge} {vdd})
ren124 en124_flop en124 1k $ output stage of a small logic flop
ven125 en125_flop 0 pwl(0 0 {first_switch+125*code_period} 0 {first_switch+125*code_period+flop_edge} {vdd})
ren125 en125_flop en125 1k $ output stage of a small logic flop
ven126 en126_flop 0 pwl(0 0 {first_switch+126*code_period} 0 {first_switch+126*code_period+flop_edge} {vdd})
ren126 en126_flop en126 1k $ output stage of a small logic flop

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

* lane loads as in lane_rx
xslicer_even outp outn sclk qe qe_b supply 0 slicer
xslicer_odd outp outn sclk_b qo qo_b supply 0 slicer
xdiv sclk rst lclk supply 0 div4
xdeser_even qe sclk lclk q0e q1e q2e q3e supply 0 deser4
xdeser_odd qo sclk_b lclk q0o q1o q2o q3o supply 0 deser4
csclk sclk 0 {c_slicer_clock}
csclk_b sclk_b 0 {c_slicer_clock}
cqe qe 0 {c_slicer_out}
cqo qo 0 {c_slicer_out}
clclk lclk 0 {c_lclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p $&stop_time
wrdata deskew_waves.txt v(ck) v(xline.n1) v(xline.n2) v(xline.n3) v(xline.n4) v(xline.n5) v(xline.n6) v(xline.n7) v(xline.n8) v(xline.n9) v(xline.n10) v(xline.n11) v(xline.n12) v(xline.n13) v(xline.n14) v(xline.n15) v(xline.n16) v(xline.n17) v(xline.n18) v(xline.n19) v(xline.n20) v(xline.n21) v(xline.n22) v(xline.n23) v(xline.n24) v(xline.n25) v(xline.n26) v(xline.n27) v(xline.n28) v(xline.n29) v(xline.n30) v(xline.n31) v(xline.n32) v(sclk) v(supply)
let first_switch_ns = first_switch*1e9
let code_period_ns = code_period*1e9
echo "schedule first_switch_ns $&first_switch_ns code_period_ns $&code_period_ns"
.endc
.end
