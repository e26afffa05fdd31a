Preamp offset and output common mode over mismatch samples
* Sixteen preamps in one deck, each with its own draw of the kit's mismatch; the header leaves mismatch off.
.param MC_MM_SWITCH=1
.include spice/preamp.spice

* Supplies
vdd vdd 0 {vdd}

* Inputs at 0.125 V and trim code 64
vcommon common 0 0.125
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* Samples, each inside its own null loop
einput_p0 inp0 common vd0 0 0.5
einput_n0 inn0 common vd0 0 -0.5
enull0 vd0 0 outn0 outp0 1000
xpreamp0 inp0 inn0 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp0 outn0 vdd 0 preamp
einput_p1 inp1 common vd1 0 0.5
einput_n1 inn1 common vd1 0 -0.5
enull1 vd1 0 outn1 outp1 1000
xpreamp1 inp1 inn1 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp1 outn1 vdd 0 preamp
einput_p2 inp2 common vd2 0 0.5
einput_n2 inn2 common vd2 0 -0.5
enull2 vd2 0 outn2 outp2 1000
xpreamp2 inp2 inn2 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp2 outn2 vdd 0 preamp
einput_p3 inp3 common vd3 0 0.5
einput_n3 inn3 common vd3 0 -0.5
enull3 vd3 0 outn3 outp3 1000
xpreamp3 inp3 inn3 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp3 outn3 vdd 0 preamp
einput_p4 inp4 common vd4 0 0.5
einput_n4 inn4 common vd4 0 -0.5
enull4 vd4 0 outn4 outp4 1000
xpreamp4 inp4 inn4 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp4 outn4 vdd 0 preamp
einput_p5 inp5 common vd5 0 0.5
einput_n5 inn5 common vd5 0 -0.5
enull5 vd5 0 outn5 outp5 1000
xpreamp5 inp5 inn5 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp5 outn5 vdd 0 preamp
einput_p6 inp6 common vd6 0 0.5
einput_n6 inn6 common vd6 0 -0.5
enull6 vd6 0 outn6 outp6 1000
xpreamp6 inp6 inn6 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp6 outn6 vdd 0 preamp
einput_p7 inp7 common vd7 0 0.5
einput_n7 inn7 common vd7 0 -0.5
enull7 vd7 0 outn7 outp7 1000
xpreamp7 inp7 inn7 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp7 outn7 vdd 0 preamp
einput_p8 inp8 common vd8 0 0.5
einput_n8 inn8 common vd8 0 -0.5
enull8 vd8 0 outn8 outp8 1000
xpreamp8 inp8 inn8 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp8 outn8 vdd 0 preamp
einput_p9 inp9 common vd9 0 0.5
einput_n9 inn9 common vd9 0 -0.5
enull9 vd9 0 outn9 outp9 1000
xpreamp9 inp9 inn9 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp9 outn9 vdd 0 preamp
einput_p10 inp10 common vd10 0 0.5
einput_n10 inn10 common vd10 0 -0.5
enull10 vd10 0 outn10 outp10 1000
xpreamp10 inp10 inn10 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp10 outn10 vdd 0 preamp
einput_p11 inp11 common vd11 0 0.5
einput_n11 inn11 common vd11 0 -0.5
enull11 vd11 0 outn11 outp11 1000
xpreamp11 inp11 inn11 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp11 outn11 vdd 0 preamp
einput_p12 inp12 common vd12 0 0.5
einput_n12 inn12 common vd12 0 -0.5
enull12 vd12 0 outn12 outp12 1000
xpreamp12 inp12 inn12 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp12 outn12 vdd 0 preamp
einput_p13 inp13 common vd13 0 0.5
einput_n13 inn13 common vd13 0 -0.5
enull13 vd13 0 outn13 outp13 1000
xpreamp13 inp13 inn13 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp13 outn13 vdd 0 preamp
einput_p14 inp14 common vd14 0 0.5
einput_n14 inn14 common vd14 0 -0.5
enull14 vd14 0 outn14 outp14 1000
xpreamp14 inp14 inn14 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp14 outn14 vdd 0 preamp
einput_p15 inp15 common vd15 0 0.5
einput_n15 inn15 common vd15 0 -0.5
enull15 vd15 0 outn15 outp15 1000
xpreamp15 inp15 inn15 trim_high trim_low trim_low trim_low trim_low trim_low trim_low outp15 outn15 vdd 0 preamp

.control
set num_threads=1

echo "preamp_mismatch: 16 samples at code 64"
op
let offset_mv = vector(16)
let output_cm = vector(16)
let offset_mv[0] = 1000*v(vd0)
let output_cm[0] = (v(outp0) + v(outn0))/2
let offset_mv[1] = 1000*v(vd1)
let output_cm[1] = (v(outp1) + v(outn1))/2
let offset_mv[2] = 1000*v(vd2)
let output_cm[2] = (v(outp2) + v(outn2))/2
let offset_mv[3] = 1000*v(vd3)
let output_cm[3] = (v(outp3) + v(outn3))/2
let offset_mv[4] = 1000*v(vd4)
let output_cm[4] = (v(outp4) + v(outn4))/2
let offset_mv[5] = 1000*v(vd5)
let output_cm[5] = (v(outp5) + v(outn5))/2
let offset_mv[6] = 1000*v(vd6)
let output_cm[6] = (v(outp6) + v(outn6))/2
let offset_mv[7] = 1000*v(vd7)
let output_cm[7] = (v(outp7) + v(outn7))/2
let offset_mv[8] = 1000*v(vd8)
let output_cm[8] = (v(outp8) + v(outn8))/2
let offset_mv[9] = 1000*v(vd9)
let output_cm[9] = (v(outp9) + v(outn9))/2
let offset_mv[10] = 1000*v(vd10)
let output_cm[10] = (v(outp10) + v(outn10))/2
let offset_mv[11] = 1000*v(vd11)
let output_cm[11] = (v(outp11) + v(outn11))/2
let offset_mv[12] = 1000*v(vd12)
let output_cm[12] = (v(outp12) + v(outn12))/2
let offset_mv[13] = 1000*v(vd13)
let output_cm[13] = (v(outp13) + v(outn13))/2
let offset_mv[14] = 1000*v(vd14)
let output_cm[14] = (v(outp14) + v(outn14))/2
let offset_mv[15] = 1000*v(vd15)
let output_cm[15] = (v(outp15) + v(outn15))/2

* Summarise the samples
let offset_mean_mv = mean(offset_mv)
let offset_sigma_mv = sqrt(mean(offset_mv*offset_mv) - offset_mean_mv*offset_mean_mv)
let offset_worst_mv = vecmax(abs(offset_mv))
let output_cm_min = vecmin(output_cm)
let output_cm_max = vecmax(output_cm)
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_worst_mv = $&offset_worst_mv"
echo "output_cm_min = $&output_cm_min"
echo "output_cm_max = $&output_cm_max"
if output_cm_min < 0.3 | output_cm_max > 0.45
  echo "preamp_mismatch: FAIL a sample leaves the 0.3 to 0.45 V output common mode"
else
  echo "preamp_mismatch: pass every sample holds 0.3 to 0.45 V"
end
if offset_worst_mv > 40
  echo "preamp_mismatch: FAIL a sample uses most of the +-50 mV trim range"
end
.endc
.end
