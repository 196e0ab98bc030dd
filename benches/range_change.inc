* 2 pC range first, then the 20 pC range from t_change with no reset. The sequencer sees the pin
* move and takes its settling and both baselines again, which starts four clocks after the move.
* In these decks, which change only from the 2 pC to the 20 pC range, the baseline step and the
* last event's tail held hit high for up to about a microsecond after the move in the clean-clone
* run of commit 6d5ac25 (Design failures, Hold instant and range changes), which restarts the
* count, so 1 us more is kept in hand than after reset. That margin is for this direction and
* these decks' timing only.
.param t_ready2={t_change + t_startup + 1u + 80n}
vrange range 0 pwl(0 0 {t_change} 0 {t_change + 0.5n} {vdd})
