# Offset bench: unresolved decisions near the switching point

At ss with -40 C, a bisection step within about 1 mV of the switching point left both StrongARM outputs near 0.52 V when DOUT was sampled 0.8 ns after SAE, so the latch had not been set and the offset script rejected the run. This is ordinary metastability and does not arise in a read, which has 60 mV or more at the input. The bench now holds SAE high for 3.5 ns in the judged cycle and samples 3 ns after its edge. The offset script still fails a run whose StrongARM outputs are not at opposite rails.
