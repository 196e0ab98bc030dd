* one range throughout, reset once after power-up
vrange range 0 0
vreset rst_n 0 pwl(0 {vdd} {t_assert} {vdd} {t_assert + 0.5n} 0 {t_release} 0 {t_release + 0.5n} {vdd})

* 50 MHz clock
vclock clk_src 0 pulse(0 {vdd} {t_clock} 0.5n 0.5n 9.5n 20n)
rclock clk_src clk 50
