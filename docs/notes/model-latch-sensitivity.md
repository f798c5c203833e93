# Model: the latch's offset sensitivities scattered from run to run

What failed: the model's latch block gave an offset sigma of 5.09 mV and then 6.16 mV at tt for source
resistance and node capacitance that differed by 1 % (2812 against 3000 ohm, 120 against 105 fF); the
input devices' sensitivities differed by 8 % between the two sides (1.077 against 0.995), and devices
of the SR stage, which acts only after the decision, took up to 1.2 mV of the sigma (scratch runs of
the block at tt, 2026-12-22).

Cause: each perturbed copy of the latch started from an operating point in which its SR stage is a
balanced bistable, so every copy settled into either state by numerical noise and loaded its two
nodes differently. The single-sided perturbations also kept the response's even-order part, which at
the 10 mV point of measurement was 8 % (2 mV of input gave 2.16 times the response of 1 mV).

Fix: every copy's SR stage starts from the same low decision (.ic on Q and QB), each perturbation is
taken both ways and half the difference kept, and the response is read where the 1 mV reference has
reached 5 mV. The two sides now agree to four digits (1.0000 and -1.0000), 2 mV gives 1.9998 times the
response of 1 mV, and the sigma is 4.445 mV at tt; at reltol 1e-4 it is the same to four digits as at
1e-5, so the block runs at 1e-4.
