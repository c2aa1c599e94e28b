# Kickback residual over its limit at fast, hot, low supply with slow passives

The crossings run (`make crossings`, results in `results/crossings.csv`) put the kick bench's
mean offset at 15.72 mV in fast mode with fast transistors, 105 C, 1.08 V and the resistors
and capacitors at their worst-case-slow extreme, against the 15 mV of the project row
`offset_mean`. With fast transistors and fast passives at the same supply and temperature it
is 7.72 mV, and slow transistors, 105 C, 1.32 V with slow passives give 14.94 mV, so the
passives' corner moves it most. The reference sample capacitor is a cap_cmim and the bit
line is mostly wire and junction capacitance, so the two sides of the StrongARM no longer see
the same kick when the cap_cmim sits at its slow extreme. These figures are from the run with the 175 kOhm ladder (reference modelled behind
44 kOhm); the run before the ladder change gave 15.53, 7.52 and 14.75 mV. At the five sign-off
corners the row is met (worst 10.65 mV at ff in fast mode, `signoff sim
signoff/bosun_sram.toml kick --corner tt,ss,ff,sf,fs --at margin=0,1`).

The fix is not made yet. The first thing to try is to size the sample capacitor against the
bit line at the slow-passives extreme rather than at typical, and to check the offset and
access benches at the five corners after it. The case is listed in `signoff/pending`.
