* CLK source for the timing benches: 400 MHz, linear 50 ps edges, rising at multiples of 2.5 ns.
* PULSE puts a breakpoint at both ends of each edge, so the solver resolves every edge finely.
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
