* CLK source for the timing benches: 400 MHz, linear 50 ps edges, rising at multiples of 2.5 ns
* and high for the fraction duty of each period between the edges' midpoints.
* PULSE puts a breakpoint at both ends of each edge, so the solver resolves every edge finely.
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p {duty * 2.5n - 50p} 2.5n)
