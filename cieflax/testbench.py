"""The whole-converter testbench: sources, clock, a run of ngspice and its records."""

import dataclasses
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

from cieflax import records, replay

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
EDGE = 50e-12
JITTER = 1e-12
CLOCK_SEED = 20261220
FULL_SCALE = 0.8
LSB = FULL_SCALE / 64
LATENCY = 2
SOURCE_OHMS = 25
REFERENCE_OHMS = 10
VREFP = 0.952
VREFN = 0.428
VCMO_LOAD = 1e-12
IBIAS = 5e-6
SUPPLIES = ("vdda", "vddd", "vrefp", "vrefn", "vbias")
LINES = " ".join(f"t{k}" for k in range(1, 64))
# the encoder's power at 1.2 V and 200 MS/s and its leakage, from the routed encoder (make encoder-power)
ENCODER_POWER = ROOT / "rtl/encoder_power.toml"
ENCODER_VOLTS = 1.2
# the routed encoder's logic switches as the latch lines settle after clk falling, when its Gray registers
# also take their edge: about 80 % of its power by the flow's report, the output register's clock at clk
# rising the rest. Its charge is drawn as one triangle after each falling edge, 1 ns wide, as its logic
# settles over about a nanosecond at tt; with 400 ps triangles of the earlier 1.69 mW encoder, peaks of
# 35 mA, the adc run at tt stalled once at trtol 7 (docs/notes/converter-step-control.md)
ENCODER_PULSE = 1e-9
# the encoder's reset pin rises here, before the first clock edge
RESET_RELEASE = 1.05e-9
# truncation-error tolerance: ngspice's default 7, and 1 for a run that stalls at 7 (a step that ends in
# "timestep too small"), which is run again from the start at 1 (docs/notes/converter-step-control.md)
TRTOL = 7
TRTOL_RETRY = 1
STALLED = re.compile(r"(?i)timestep too small; time = ([0-9.eE+-]+)")


@dataclasses.dataclass
class Run:
    """One transient of the converter. The input is a differential source in ngspice's words, in volts."""

    cycles: int
    input_source: str
    trim_top: int = 32
    trim_bottom: int = 32
    power_down: tuple = ((0.0, 0.0),)
    clock_seed: int = CLOCK_SEED
    name: str = "run"

    def stop_time(self):
        return FIRST_EDGE + PERIOD * self.cycles + PERIOD / 2 + 0.2e-9

    def simulated_cycles(self):
        """length of the transient in clock periods, the unit of the converter benches' cost"""
        return self.stop_time() / PERIOD


def environment():
    """Corner facts that signoff hands a command bench."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddd": float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])),
                "header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "name": os.environ.get("SIGNOFF_CORNER", ""),
                "temperature": float(os.environ.get("SIGNOFF_TEMP", "27"))}
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def clock_edges(cycles, seed):
    """Rising and falling edge times with 1 ps rms jitter from a fixed seed."""
    generator = np.random.default_rng(seed)
    ideal = FIRST_EDGE + PERIOD * np.arange(cycles + 1)
    rising = ideal + generator.normal(0, JITTER, ideal.size)
    falling = ideal + PERIOD / 2 + generator.normal(0, JITTER, ideal.size)
    return rising, falling


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def clock_pwl(rising, falling, high):
    points = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        points += [(up - EDGE / 2, 0.0), (up + EDGE / 2, high), (down - EDGE / 2, high), (down + EDGE / 2, 0.0)]
    return pwl(points)


def digital_pwl(points, high):
    """Logic steps (time, 0 or 1) with 50 ps edges."""
    wave, level = [(0.0, points[0][1] * high)], points[0][1]
    for time, new in points[1:]:
        wave += [(time, level * high), (time + EDGE, new * high)]
        level = new
    return pwl(wave)


def common_mode_offset():
    """the driver's common mode against VCMO (V): zero, or CIEFLAX_CM_OFFSET for the runs outside CI"""
    text = os.environ.get("CIEFLAX_CM_OFFSET", "0")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"CIEFLAX_CM_OFFSET={text!r} is not a number of volts") from None
    if not abs(value) <= 0.05:
        raise SystemExit(f"CIEFLAX_CM_OFFSET={text!r} is beyond 50 mV")
    return value


def encoder_power(path=ENCODER_POWER):
    """the routed encoder's figures: power_mw at 200 MS/s and typical, and its leakage at 85 C"""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    keys = ("power_mw", "leakage_tt_ua", "leakage_slow_ua", "leakage_fast_ua", "leakage_fast_vddd_1p08_ua")
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise ValueError(f"{path}: {key} must be a number of at least 0, not {value!r}")
    return {key: float(table[key]) for key in keys}


def encoder_charge(vddd, milliwatts=None):
    """charge (C) that the encoder's power at 1.2 V draws from vddd in one cycle, scaled as C V"""
    milliwatts = encoder_power()["power_mw"] if milliwatts is None else milliwatts
    return milliwatts * 1e-3 / (ENCODER_VOLTS * ENCODER_VOLTS / PERIOD) * vddd


def encoder_pwl(falling, vddd):
    """triangles of the encoder's charge, starting 100 ps after each falling edge, ENCODER_PULSE wide"""
    peak = 2 * encoder_charge(vddd) / ENCODER_PULSE
    points = [(0.0, 0.0)]
    for edge in falling:
        start = edge + 100e-12
        points += [(start, 0.0), (start + ENCODER_PULSE / 2, peak), (start + ENCODER_PULSE, 0.0)]
    return pwl(points)


def droop(record, corner, start, stop):
    """largest fall (V) of the macro's VDDA - VSSA and VDDD - VSSD below their board supplies"""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise SystemExit(f"too few points between {start} and {stop} s to read the supplies")
    analog = corner["vdd"] - np.min((record["vdda"] - record["vssa"])[inside])
    digital = corner["vddd"] - np.min((record["vddd"] - record["vssd"])[inside])
    return analog, digital


def sample_times(rising):
    """Mid-period instants after each rising edge, where the output word is steady."""
    return rising[:-1] + PERIOD / 2


def deck(run, corner, trtol=TRTOL):
    rising, falling = clock_edges(run.cycles, run.clock_seed)
    vdd, vddd = corner["vdd"], corner["vddd"]
    stop = run.stop_time()
    trims = [f"vtt{bit} trim_t{bit} 0 {vddd if run.trim_top >> bit & 1 else 0}" for bit in range(6)]
    trims += [f"vtb{bit} trim_b{bit} 0 {vddd if run.trim_bottom >> bit & 1 else 0}" for bit in range(6)]
    trim_pins = " ".join([f"trim_t{bit}" for bit in range(6)] + [f"trim_b{bit}" for bit in range(6)])
    text = f"""* cieflax whole converter, {run.name}
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT / 'cir/cieflax_adc.sp'}

.include {ROOT / 'benches/package.sp'}

* supplies through the package, references through their board resistance
vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}
xpackage vdda_s vddd_s vdda vssa vddd vssd package
vrefp vrefp_s 0 {VREFP}
rrefp vrefp_s vrefp {REFERENCE_OHMS}
vrefn vrefn_s 0 {VREFN}
rrefn vrefn_s vrefn {REFERENCE_OHMS}
vbias bias_s 0 {vdd}
ibias bias_s ibias {IBIAS}
ribias bias_s ibias 10meg

* driver: common mode from the vcmo pin, 25 ohm a side
cvcmo vcmo 0 {VCMO_LOAD}
vsig sig 0 {run.input_source}
binp inp_s 0 v = v(vcmo) + {common_mode_offset():.6g} + 0.5 * v(sig)
binn inn_s 0 v = v(vcmo) + {common_mode_offset():.6g} - 0.5 * v(sig)
rinp inp_s vinp {SOURCE_OHMS}
rinn inn_s vinn {SOURCE_OHMS}

* clock with 1 ps rms jitter, control pins
vclk clk_s 0 pwl({clock_pwl(rising, falling, vddd)})
rclk clk_s clk 50
vpd pd_s 0 pwl({digital_pwl(run.power_down, vddd)})
rpd pd_s pd 50
{chr(10).join(trims)}

* the encoder is not in this deck: its rtl runs afterwards on the latch lines t1..t63 as they stood at
* each rising edge of clkd (cieflax/replay.py). The routed encoder's charge a cycle is drawn from vddd just
* after each falling edge, as its logic and Gray registers switch; its inputs' load is in the core
iencoder vddd vssd pwl({encoder_pwl(falling, vddd)})

xadc vinp vinn vcmo vrefp vrefn ibias clk pd {trim_pins} {LINES} clkd vdda vssa vddd vssd cieflax_core

* a teraohm from every node to ground, about 2 na in all: with the array extracted, gmin stepping
* alone did not settle the operating point (docs/notes/converter-extracted-op.md). abstol and vntol stay at
* ngspice's 1 pa and 1 uv: looser, runs at trtol 7 stalled (docs/notes/converter-step-control.md)
.option klu method=trap reltol={os.environ.get("CIEFLAX_RELTOL", "1e-3")} rshunt=1e12 trtol={trtol}
.control
set wr_singlescale
set wr_vecnames
save {LINES} clkd clk vdda vssa vddd vssd i(vdda) i(vddd) i(vrefp) i(vrefn) i(vbias)
tran 200p {stop:.6e}
wrdata {run.name}.txt {LINES} clkd clk vdda vssa vddd vssd i(vdda) i(vddd) i(vrefp) i(vrefn) i(vbias)
.endc
.end
"""
    return text, rising


ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


def simulate(run, corner):
    """Run ngspice in a folder of the run's own name, then the encoder's RTL on its latch lines.

    Returns the records, with the output word at each sample time under "codes", and the rising clock
    edges. No clock time limits the run: its length is set by its cycles, and the bench's own `minutes`
    in the sign-off configuration ends a run that hangs."""
    folder = corner["folder"] / run.name
    folder.mkdir(exist_ok=True)
    log = folder / f"{run.name}.log"
    for trtol in (TRTOL, TRTOL_RETRY):
        text, rising = deck(run, corner, trtol)
        (folder / f"{run.name}.sp").write_text(text)
        started = time.monotonic()
        done = subprocess.run(["ngspice", "-b", f"{run.name}.sp", "-o", log.name], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        seconds = time.monotonic() - started
        output = log.read_text(errors="replace") if log.exists() else ""
        stalled = STALLED.search(output)
        if stalled and trtol != TRTOL_RETRY:
            log.rename(folder / f"{run.name}.trtol{trtol}.log")
            print(f"* stalled {run.name}: timestep too small at {stalled.group(1)} s at trtol {trtol} after {seconds:.0f} s; "
                  f"run again at trtol {TRTOL_RETRY}", flush=True)
            continue
        break
    trouble = ERROR.findall(output) if output else ["no log"]
    if done.returncode or trouble:
        raise SystemExit(f"ngspice failed on {run.name} (exit {done.returncode}, {trouble[:2]}); see {log}")
    print(f"* run {run.name}: {run.simulated_cycles():.1f} cycles in {seconds:.0f} s, "
          f"{seconds / run.simulated_cycles():.1f} s a cycle", flush=True)
    record = records.read_wrdata(folder / f"{run.name}.txt")
    try:
        record["codes"] = replay.output_codes(record, sample_times(rising), corner["vddd"], folder, RESET_RELEASE)
    except ValueError as trouble:
        raise SystemExit(f"{run.name}: {trouble}") from None
    return record, rising


def codes(record, rising):
    """Output words at each cycle, aligned so that codes[n] belongs to the sample taken at rising[n]."""
    words = record["codes"]
    if words.size != sample_times(rising).size:
        raise SystemExit(f"{words.size} output words for {sample_times(rising).size} sample times")
    return words[LATENCY:]


def power(record, corner, start, stop):
    """Mean power drawn from the supplies, the references and the bias pin between two times, in watts."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise SystemExit(f"too few points between {start} and {stop} s to average power")
    volts = {"vdda": corner["vdd"], "vddd": corner["vddd"], "vrefp": VREFP, "vrefn": VREFN, "vbias": corner["vdd"]}
    drawn = sum(-volts[name] * record[f"i({name})"] for name in SUPPLIES)
    return np.trapezoid(drawn[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def sine(amplitude, signal_bin, samples):
    """Differential input sine, coherent with the clock, zero phase at the first sampling edge."""
    frequency = signal_bin / samples / PERIOD
    return f"sin(0 {amplitude:.6g} {frequency:.9g} 0 0 {-360 * frequency * FIRST_EDGE:.9g})"


def sampled_ramp(levels, jump=1e-9):
    """Differential input that is at levels[n] (V) at the n-th sampling edge.

    Between neighbouring samples it ramps; where it steps by more than twice the median step it stays
    at its level until a nanosecond after the edge, while the T/H holds, and then jumps within one
    clock edge's time, so that the sample before sees none of the jump and the next track phase sees
    a settled input."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need at least two finite levels")
    steps = np.abs(np.diff(levels))
    typical = np.median(steps)
    edges = FIRST_EDGE + PERIOD * np.arange(levels.size)
    points = [(0.0, levels[0])]
    for n, level in enumerate(levels):
        if n and steps[n - 1] > 2 * typical:
            points.append((edges[n - 1] + jump - EDGE, levels[n - 1]))
            points.append((edges[n - 1] + jump, level))
        points.append((edges[n], level))
    return f"pwl({pwl(points)})"


def ramp(start, stop, cycles):
    """Differential input ramp from start at the first sampling edge to stop after the given cycles."""
    return f"pwl(0 {start:.6g} {FIRST_EDGE:.6e} {start:.6g} {FIRST_EDGE + cycles * PERIOD:.6e} {stop:.6g})"
