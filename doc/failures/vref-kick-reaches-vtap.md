# Sense-amplifier sampling kicks VREF, and the ladder carries it to VTAP

In the settle bench at ff, 105 C in margin mode, VREF jumps by about +40 mV as PRE_N rises and by about -35 mV as it falls. The 16 reference sample capacitors (about 20 fF each) leave each read kicked by their StrongARM and are switched back onto VREF's 2 pF with every precharge, and the transmission gates inject charge as they open. VREF returns only through the ladder (about 15 kOhm into 2 pF, 30 ns), so it never settles within a 10 ns cycle and sits about 28 mV low when sampling ends. The disturbance also crosses the ladder from tap 10 to tap 12, and VTAP, with its 1 pF filter, rises by up to 16 mV between precharges, which VPC follows. bl_settle still passes there (12.2 mV), but the sampled reference error belongs in the sense amplifier's read margin. We did not fix it in the precharge generator. The candidates are a larger VREF decoupling capacitor, smaller sample capacitors or a buffered VREF, and the choice sits with the sense-amplifier design and the macro's capacitor area.
