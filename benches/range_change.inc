* 2 pC range first, then the 20 pC range from t_change with no reset. The sequencer sees the pin
* move and takes its settling and both baselines again, which starts four clocks after the move.
* The baseline step and the last event's tail can hold hit high for up to about a microsecond
* after the move, which restarts the count, so 1 us more is kept in hand than after reset.
.param t_ready2={t_change + t_startup + 1u + 80n}
vrange range 0 pwl(0 0 {t_change} 0 {t_change + 0.5n} {vdd})
