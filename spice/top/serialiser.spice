* 8:1 serialiser

* Timing at q into the 30 fF driver input, from benches/blocks/serialiser.sp
*
* A word must sit on d0 to d7 across a ck250 rising edge, and that edge captures it. The bench
* changes the inputs 2 ns after each rise, so a word that appears 2 ns after rise n-1 is
* captured by rise n, at t = 4n ns when the three clocks start together at t = 0.
* The bits leave q in the order d0, d1 up to d7, one every 500 ps, and d0 of the next word
* follows d7 without a gap. d0 starts at the ck1g falling edge 3.5 ns after the capturing rise,
* delayed by the last mux. The latency runs from the capturing rise at the ck250 pin (50%)
* to the centre of d0 at q (midpoint of its 50% crossings).
*
* | corner  | latency (ns) | latency (UI) | d0 start after that ck1g fall (ns) |
* | tt      | 3.97         | 7.94         | 0.22                               |
* | ss      | 4.04         | 8.07         | 0.29                               |
* | ff      | 3.92         | 7.84         | 0.17                               |
* | ss_cold | 4.03         | 8.06         | 0.28                               |
*
* Every mux samples both inputs on the falling edge of its clock and sends d1 while the clock
* is low, then d0 while it is high, so the earlier bit of each pair goes to d1.

.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd vss

* Capture the word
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
