# Converter cycle cost: where the time goes, and a looser step control that the co-simulation refuses

What failed: a converter cycle costs about 40 s of one core (README, Cost), so CI's whole-converter
cycles alone need about 167 minutes on two cores against the 100-minute bar.

Where the time goes (a 7-cycle cut of the `adc` deck at tt, reltol 1e-3, `rusage all`, run beside
eight other simulations on 2026-12-21): 6523 Newton iterations over 2023 time points, 485 of them
rejected; of 500 s in all, 430 s loading the matrix (device evaluation), 39 s factoring and 8 s
solving. The converter holds 2741 PSP MOSFETs and 558 rppd resistors (r3_cmc), both as OSDI models:
65 latches of 21 devices (1365), the preamp array (715 MOS, 258 rppd), the ladder's trim selection and
strings (453 MOS, 297 rppd). So a cycle's cost is its device evaluations: time points times
iterations times devices, with no faster solver to choose.

Why so many time points: ngspice prints "Reducing trtol to 1 for xspice 'A' devices": with the
encoder's d_cosim and its bridges in the deck, the truncation-error tolerance drops from the default 7
to 1, which shortens the steps everywhere.

Attempt: `.option xtrtol=7` (keeps trtol at 7 with XSPICE devices). On the 7-cycle cut it halved
the time points (988 against 2023) and took 219 s of CPU against 325 s. The whole `adc` run at tt
with it (`signoff sim ... adc --corner tt` with the option added) logged 57 "time reversal ... in
Icarus Shim VPI" errors from 7.8 ns on: a rejected step takes analog time back, and the Icarus
co-simulation, already advanced, cannot follow, so the encoder's state after such a step is not
trustworthy. Stopped and not adopted; the benches keep ngspice's choice of trtol 1.

Open: the saving is real only without an XSPICE device in the analog deck, for instance by saving
the 63 thermometer lines with the encoder's input load and running the same RTL on them afterwards.
That changes every converter bench and the macro's netlist and was not tried here.
