* 8:1 serialiser

.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd vss

* Capture the word on the ck250 rising edge
xword0 d0 ck250 word0 vdd vss ser_flop
xword1 d1 ck250 word1 vdd vss ser_flop
xword2 d2 ck250 word2 vdd vss ser_flop
xword3 d3 ck250 word3 vdd vss ser_flop
xword4 d4 ck250 word4 vdd vss ser_flop
xword5 d5 ck250 word5 vdd vss ser_flop
xword6 d6 ck250 word6 vdd vss ser_flop
xword7 d7 ck250 word7 vdd vss ser_flop

* Serialise 8:4 at 250 MHz
xpair04 word4 word0 ck250 pair04 vdd vss ser_mux2
xpair15 word5 word1 ck250 pair15 vdd vss ser_mux2
xpair26 word6 word2 ck250 pair26 vdd vss ser_mux2
xpair37 word7 word3 ck250 pair37 vdd vss ser_mux2

* Serialise 4:2 at 500 MHz
xeven pair26 pair04 ck500 even vdd vss ser_mux2
xodd pair37 pair15 ck500 odd vdd vss ser_mux2

* Serialise 2:1 at 1 GHz
xlast odd even ck1g q vdd vss mux2_hr

.ends serialiser
