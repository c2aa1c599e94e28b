# XSPICE sources slowed every whole-macro bench

The whole-macro benches drive the inputs from a d_source file through dac bridges. Any XSPICE
device makes ngspice cut the truncation-error tolerance trtol from 7 to 1, so a 45 ns run of
the sequencer alone took 97 s instead of 63 s, with the same waveforms. The bridges' outputs
are 50 ps ramps into sg13g2 buffers, which trtol 7 follows without trouble, so the benches set
`xtrtol = 7` before the transient. The default trapezoidal method was also faster than gear
(89 s) and than a looser reltol of 3e-3 (73 s), so the configuration sets no global options.
