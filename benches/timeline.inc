* start-up of the whole-channel benches
* settle_clocks must equal the sequencer's SETTLE_CYCLES. The two empty holds take 48 clocks after
* it, and 0.5 us is kept in hand for a hit that restarts the count.
* t_ready, and t_ready2 of the two-range decks, lie 15 ns after a rising clock edge, so a deck
* sets an event's phase by adding 5, 10 or 15 ns for phases of 0, 5 and 10 ns.
.param settle_clocks=140
* after a 1 us supply ramp the preamplifier's input comes up 0.7 to 1.4 us later and the shaper output
* crosses the threshold for about 1.4 us on the way, which would restart the count, so a deck with a
* fast ramp holds reset 4 us after it
.param t_release={supply_ramp + reset_after_ramp}
.param t_startup={(settle_clocks + 48) * 20n + 0.5u}
.param t_ready={t_release + t_startup}
* the clock starts 95 ns before rst_n rises. It reaches only the sequencer, whose reset holds every
* output without it, and its edges are most of a run's CPU time. Without its breakpoints a
* comparator flip during reset stopped two runs with 'timestep too small' at 10 ns steps, so the
* decks cap the step at 5 ns.
.param t_clock={t_release - 95n}
.csparam max_step=5n

* Icarus applies an asynchronous reset only on an edge, so every deck drives rst_n high for its
* first 10 ns and then asserts it
.param t_assert=10n

* reset once after power-up
vreset rst_n 0 pwl(0 {vdd} {t_assert} {vdd} {t_assert + 0.5n} 0 {t_release} 0 {t_release + 0.5n} {vdd})

* 50 MHz clock
vclock clk_src 0 pulse(0 {vdd} {t_clock} 0.5n 0.5n 9.5n 20n)
rclock clk_src clk 50
