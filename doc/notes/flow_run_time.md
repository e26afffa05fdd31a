# The receiver's flow takes longer than CI

At commit e75896a the receiver synthesised to 51,754 cells, against 10,693 in the transmitter. Both designs started together at 12:31 and were stopped at 13:10 in global routing, after 39 minutes of wall time and 55 and 35 CPU minutes. Three settings made the run shorter. Pin access checks every pair of abutting cells, once in global and once in detailed routing, and took 721 s on the transmitter on one thread, so `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1` leaves a site between cells, which brought it to 385 s. The timing- and routability-driven placement passes tripled the receiver's global placement and never reached their target, so the receiver places without them (the transmitter keeps the routability pass, without which its map crossbar overflowed global routing). The repair after the clock tree churned for 15 minutes on each design against paths that the RTL itself made too long (`doc/notes/logic_slow_corner_paths.md`), so it is bounded at 300 iterations and the repair after global routing is skipped.

From the transmitter's pin access time the receiver alone needs by estimate more than an hour to route, beyond the whole CI time on 8 cores. The flow is therefore a make target (`make flow`) and not yet a bench of `signoff/purlin.toml`, and its four locked rows stand in `signoff/pending`.

## Third run

On an idle host the flow is much faster than the first two runs suggested, which shared the machine with CI. The transmitter of de96f50 ran the whole flow in 26.5 minutes and 47.5 CPU minutes on 2 threads, and the receiver of adf41e7 reached detailed routing in 22 minutes on 6 threads (`flow/README.md`). The repair after the tree now ends within its bound, in 20 s on the transmitter and 7 minutes on the receiver, because the RTL no longer leaves paths that miss by tens of nanoseconds.

Detailed routing is now the cost. On the transmitter it took 21 minutes, of which 9 went to three rounds of antenna repair that each run pin access and routing again. Each of the receiver's first three passes of detailed routing cost about 1.5 CPU hours on 6 threads, mostly at nice 19 beside CI runs, and they left 44,560, 27,865 and 26,261 violations against the transmitter's 4,161, 2,183 and 1,855. The run was stopped in the fourth pass after 2 h 42 min and 5.6 CPU hours of detailed routing, five times what all the stages before it cost. Its core is sparse (30 %) and placed without timing, so its nets are long, and its 48,431 cells are five to eight times what the plan's CI budget for the flow assumed. The flow therefore stays outside CI until the receiver is smaller, for example by hardening one lane slice as a macro that the top places 18 times, or by sharing the per-lane training arithmetic across lanes.
