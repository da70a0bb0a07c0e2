* 10 MHz clock with 1 ns edges, from 50 Ohm, into the kit buffer in sialia_ramp
vclock clock_source 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclock clock_source clk_in 50
