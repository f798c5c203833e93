# Converter: codes compressed toward mid scale at 97 MHz

What failed: the first whole-converter run at tt gave 26.0 dB SNDR (bench `adc`, schematic), with
the 64 codes spanning 11 to 52 for an input of -0.5 dBFS and the third harmonic at -31 dBFS. The held
samples were right to a few millivolts, so the track-and-hold was not the cause.

Cause: at a near-Nyquist input, each sample swings the hold nodes by up to full scale, and every
preamp's common source node follows. Through the reference devices' gate-source capacitance (about
30 fF each, 65 on each string) this pushes the whole ladder in the direction of the input. With 10
kohm strings the middle taps recover with a time constant near 2.5 ns, so at the latch decision the
references still moved by several LSB with the input, and the preamp outputs kept part of the
previous sample. A probe of unit 16 showed its reference pair 114 mV away from nominal.

Fix: the strings are five times lower in resistance (about 2.3 kohm, 250 uA each, 0.26 mW of
reference power), with the tap-tree switches widened to keep the path near 1.3 % of a string. The
preamp outputs are also shorted by a small PMOS while the track-and-hold tracks (EQB from clkgen),
so each hold starts from balance. On a 14-cycle probe run at tt the codes then sit within one LSB of
the ideal quantizer's.
