* 2 pC range first, then a reset into the 20 pC range at t_change
.param t_resume={t_change + range_reset}
.param t_ready2={t_resume + t_startup}
vrange range 0 pwl(0 0 {t_change + 0.2u} 0 {t_change + 0.201u} {vdd})
vreset rst_n 0 pwl(0 {vdd} {t_assert} {vdd} {t_assert + 0.5n} 0 {t_release} 0 {t_release + 0.5n} {vdd}
+ {t_change} {vdd} {t_change + 0.5n} 0 {t_resume} 0 {t_resume + 0.5n} {vdd})

* the clock stops during the reset, as before power-up: its last pulse ends before t_change and it
* starts again 95 ns before rst_n rises
.param clock_pulses={floor((t_change - t_clock) / 20n) + 1}
vclock clk_src clk_resumed pulse(0 {vdd} {t_clock} 0.5n 0.5n 9.5n 20n {clock_pulses})
vclock_resumed clk_resumed 0 pulse(0 {vdd} {t_resume - 95n} 0.5n 0.5n 9.5n 20n)
rclock clk_src clk 50
