* start-up of the whole-channel benches
* settle_clocks must equal the sequencer's SETTLE_CYCLES. The two empty holds take 48 clocks after
* it, and 0.5 us is kept in hand for a hit that restarts the count after a range change.
.param settle_clocks=193
* a deck with a 1 us supply ramp holds reset 5 us after it, because the references and the shaper's
* vp filter settle for several us and the fast mode would hand their drift to the normal mode
.param t_release={supply_ramp + reset_after_ramp}
.param t_startup={(settle_clocks + 48) * 20n + 0.5u}
.param t_ready={t_release + t_startup}
