"""The encoder replayed on the thermometer lines of an analog run of the converter.

The converter benches simulate the transistors without the encoder's co-simulation: an XSPICE device in
the deck makes ngspice cut its truncation-error tolerance from 7 to 1, which doubles the time points
(docs/notes/converter-step-control.md). The encoder draws nothing from the analog side but its charge,
which the benches draw from VDDD as a current, and the 5 fF of each input, which stays in the netlist;
so the same RTL can run afterwards, in Icarus, on what its inputs held. This module reads the latch
lines T1..T63 and the encoder clock CLKD from the run, with the co-simulation's bridge levels (a line
below 30 % of VDDD is 0, above 70 % is 1, x between; the clock rises where CLKD crosses 70 %, as the
co-simulation wrapper takes an unknown clock as 0), and gives the output word at each sample time.
"""

import subprocess
from pathlib import Path

import numpy as np

LOW = 0.3
HIGH = 0.7
LINES = 63
# the co-simulation's path from the clock to a settled output pin: bridge 10 ps, encoder 10 ps, and the
# output bridge's 50 ps edge
OUTPUT_DELAY = 70e-12
VVP = Path(__file__).resolve().parent.parent / "build/cosim/replay.vvp"


def rising_crossings(time, volts, level):
    """times (s) where volts rises through level, linearly interpolated between points"""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 2 or volts.shape != time.shape:
        raise ValueError("need time and volts of one length, at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    below, above = volts[:-1] < level, volts[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def thermometer_words(record, edges, vddd):
    """one string a clock edge, line 63 first: '1' above 70 %, '0' below 30 % of vddd, 'x' between"""
    missing = [f"t{k}" for k in range(1, LINES + 1) if f"t{k}" not in record]
    if missing:
        raise ValueError(f"the record holds no {missing[0]} ({len(missing)} latch lines missing)")
    columns = []
    for k in range(LINES, 0, -1):
        level = np.interp(edges, record["time"], record[f"t{k}"]) / vddd
        columns.append(np.where(level > HIGH, "1", np.where(level < LOW, "0", "x")))
    return ["".join(bits) for bits in zip(*columns)]


def run_encoder(words, folder, vvp=VVP):
    """output words (strings of 6 bits, d5 first, x where unknown) after each of the clock edges"""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise ValueError(f"{vvp} is missing: run make first")
    if not words:
        raise ValueError("no encoder clock edge to replay")
    path = Path(folder) / "encoder_words.txt"
    path.write_text("".join(word + "\n" for word in words))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path.name}", f"+edges={len(words)}"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    outputs = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("d ")]
    if done.returncode or len(outputs) != len(words) or any(len(word) != 6 for word in outputs):
        raise ValueError(f"encoder replay failed (exit {done.returncode}, {len(outputs)} words of {len(words)}): "
                         f"{(done.stdout + done.stderr).strip()[-300:]}")
    return outputs


def output_codes(record, sample_times, vddd, folder, reset_release, vvp=VVP):
    """integer output codes at sample_times (s), as the co-simulated encoder would drive its pins there"""
    if not vddd > 0:
        raise ValueError(f"supply {vddd} V is not positive")
    for name in ("time", "clkd"):
        if name not in record:
            raise ValueError(f"the record holds no {name}")
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    time = record["time"]
    if np.any(sample_times < time[0]) or np.any(sample_times > time[-1]):
        raise ValueError(f"sample times outside the record {time[0]:g} .. {time[-1]:g} s")
    # the words are taken at the rising edges: the Gray registers take the lines at the falling edge after
    # each, but the SR stages hold them from one decision, after a falling edge, to the next, so the word is
    # the same there, and a line still moving at the rising edge counts as undecided
    edges = rising_crossings(time, record["clkd"], HIGH * vddd)
    # the registers are held in reset until rst_n rises; their clock edges before that change nothing
    edges = edges[(edges > reset_release) & (edges < sample_times[-1])]
    outputs = run_encoder(thermometer_words(record, edges, vddd), folder, vvp)
    codes = np.zeros(sample_times.size, dtype=int)
    for n, when in enumerate(sample_times):
        changing = (edges > when - OUTPUT_DELAY) & (edges <= when)
        if np.any(changing):
            raise ValueError(f"the encoder clock rises {(when - edges[changing][0]) * 1e12:.0f} ps before the "
                             f"sample at {when:g} s: its output is still moving there")
        done = np.flatnonzero(edges <= when - OUTPUT_DELAY)
        if done.size == 0:
            continue
        word = outputs[done[-1]]
        if "x" in word or "z" in word:
            raise ValueError(f"output word undecided at {when:g} s: {word} (a latch line between 30 and 70 % "
                             f"of VDDD when the encoder clock rose at {edges[done[-1]]:g} s)")
        codes[n] = int(word, 2)
    return codes
