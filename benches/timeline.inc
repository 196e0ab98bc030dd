* start-up of the whole-channel benches
* settle_clocks must equal the sequencer's SETTLE_CYCLES. The two empty holds take 48 clocks after
* it, and 0.5 us is kept in hand for a hit that restarts the count after a range change.
.param settle_clocks=193
.param t_release={supply_ramp + 1u}
.param t_startup={(settle_clocks + 48) * 20n + 0.5u}

* after power-up the baseline swings through the threshold for up to about 2 us at slow_hot while
* the preamplifier and references settle, and the count restarts when it comes back
.param t_ready={t_release + t_startup + 2.5u}
