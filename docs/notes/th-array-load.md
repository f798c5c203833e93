# th: the preamp array pulls the held voltage through its gate-drain capacitance

What failed: loaded by the preamp array, the track-and-hold misses its settling and drift
budgets. At tt a full-scale step is still 9.7 mV (differential) from its final value 1.65 ns
after PHI_TRK rises, and 5.3 mV at the sampling edge; the held difference moves by up to 29.5 mV
over a 2.5 ns hold (54.7 mV at slow, 12.5 mV at fast); HD3 at 96.9 MHz is -45.4 dBc, on the
limit, and the held amplitude is 8 % below the input's. With a lumped 3 pF load in place of the
array, the same block settles in 1.38 ns, drifts 1.5 mV and gives -85 dBc, so the block itself
is not the cause.

Cause: the array's outputs take about 1 ns to follow a large input change, because each output
node swings by up to 0.5 V and is charged by the tail currents. While they move, every input
device's gate-drain capacitance carries charge into the hold node: 65 devices on each side, each
with an effective Miller capacitance near 14 fF, so about 0.9 pF times the output swing. During
track this current flows through the 25 ohm source and the switch and slows the last millivolts;
during hold it is taken from the hold capacitor, so the held voltage moves by a level- and
slope-dependent amount.

Check: in a scratch copy of the array, a capacitor from each input gate to the opposite output
(INP to OUTP, INN to OUTN) cancels the charge for differential output swings. On a 15 ns step
bench at tt, with 0, 6, 12 and 16 fF per device, the error at the end of track was 8.1, 4.3,
0.5 and -2.1 mV, and the held difference moved by -18.1, -11.1, -3.2 and +2.4 mV over the hold
(null near 14 fF).

Fix: this belongs to the preamp, not to the track-and-hold. Either neutralizing capacitors of
about 14 fF cross-coupled as above (a dummy input device with its drain and source on the
opposite output follows the gate-drain capacitance over corners better than a MIM capacitor), or
cascoded input pairs, which also keep the drains from moving the gates. A larger hold capacitor
cannot fix it within the settling budget: the drift falls only in proportion to the total
capacitance, while the 25 ohm source already takes most of the time constant. Until the array
changes, the track-and-hold's settle, drift and HD3 budgets stay unmet with the real load.

Status: each preamp unit now has two cap_cmim of about 13 fF from an input gate to the opposite output.
With the array as load at tt (bench `th`), 11, 13 and 14 fF gave settling of 1433, 1210 and 1122 ps,
drift of 3.48, 3.51 and 4.07 mV, and HD3 of -59, -65 and -73 dBc. 13 fF is kept. Settling and HD3 now
meet their budgets at tt; the drift is still above 3.1 mV (row `th_drift`, pending). A MIM capacitor
does not follow the gate-drain capacitance over corners, so slow and fast need their own look.
