* 50 MHz clock
vclock clk_src 0 pulse(0 {vdd} {t_clock} 0.5n 0.5n 9.5n 20n)
rclock clk_src clk 50
