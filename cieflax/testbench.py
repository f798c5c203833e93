"""The whole-converter testbench: sources, clock, a run of ngspice and its records."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from cieflax import records

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
FIRST_EDGE = 5e-9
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


def environment():
    """Corner facts that signoff hands a command bench."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddd": float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])),
                "header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
                "folder": Path(os.environ["SIGNOFF_DIR"])}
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


def sample_times(rising):
    """Mid-period instants after each rising edge, where the output word is steady."""
    return rising[:-1] + PERIOD / 2


def deck(run, corner, vvp):
    rising, falling = clock_edges(run.cycles, run.clock_seed)
    vdd, vddd = corner["vdd"], corner["vddd"]
    stop = rising[-1] + PERIOD / 2 + 0.2e-9
    trims = [f"vtt{bit} trim_t{bit} 0 {vddd if run.trim_top >> bit & 1 else 0}" for bit in range(6)]
    trims += [f"vtb{bit} trim_b{bit} 0 {vddd if run.trim_bottom >> bit & 1 else 0}" for bit in range(6)]
    trim_pins = " ".join([f"trim_t{bit}" for bit in range(6)] + [f"trim_b{bit}" for bit in range(6)])
    converter = (ROOT / "cir/cieflax_adc.sp").read_text().replace('"$ROOT/build/cosim/encoder.vvp"', f'"{vvp.name}"')
    (corner["folder"] / "cieflax_adc.sp").write_text(converter)
    text = f"""* cieflax whole converter, {run.name}
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT / 'cir/preamp_array.sp'}
.include cieflax_adc.sp

* supplies and references through their package and board resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.2
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.2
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
binp inp_s 0 v = v(vcmo) + 0.5 * v(sig)
binn inn_s 0 v = v(vcmo) - 0.5 * v(sig)
rinp inp_s vinp {SOURCE_OHMS}
rinn inn_s vinn {SOURCE_OHMS}

* clock with 1 ps rms jitter, control pins
vclk clk_s 0 pwl({clock_pwl(rising, falling, vddd)})
rclk clk_s clk 50
vpd pd_s 0 pwl({digital_pwl(run.power_down, vddd)})
rpd pd_s pd 50
vrst rst_s 0 pwl(0 0 1n 0 1.05n {vddd})
rrst rst_s rst_n 50
{chr(10).join(trims)}

xadc vinp vinn vcmo vrefp vrefn ibias clk pd rst_n {trim_pins} d0 d1 d2 d3 d4 d5 vdda 0 vddd 0 cieflax_adc

.option klu method=trap reltol=1e-3 abstol=1e-9 vntol=50u
.control
set wr_singlescale
set wr_vecnames
save d0 d1 d2 d3 d4 d5 clk i(vdda) i(vddd) i(vrefp) i(vrefn) i(vbias)
tran 50p {stop:.6e}
wrdata {run.name}.txt d0 d1 d2 d3 d4 d5 clk i(vdda) i(vddd) i(vrefp) i(vrefn) i(vbias)
.endc
.end
"""
    return text, rising


ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


def simulate(run, corner, minutes=60):
    """Run ngspice in the bench folder. Returns the records and the rising clock edges."""
    folder = corner["folder"]
    vvp = folder / "encoder.vvp"
    if not vvp.exists():
        built = ROOT / "build/cosim/encoder.vvp"
        if not built.exists():
            raise SystemExit(f"{built} is missing: run make first")
        vvp.symlink_to(built)
    text, rising = deck(run, corner, vvp)
    (folder / f"{run.name}.sp").write_text(text)
    log = folder / f"{run.name}.log"
    done = subprocess.run(["ngspice", "-b", f"{run.name}.sp", "-o", log.name], cwd=folder, timeout=minutes * 60,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    trouble = ERROR.findall(log.read_text(errors="replace")) if log.exists() else ["no log"]
    if done.returncode or trouble:
        raise SystemExit(f"ngspice failed on {run.name} (exit {done.returncode}, {trouble[:2]}); see {log}")
    return records.read_wrdata(folder / f"{run.name}.txt"), rising


def codes(record, rising, vddd):
    """Output words at each cycle, aligned so that codes[n] belongs to the sample taken at rising[n]."""
    bits = [record[f"d{bit}"] for bit in range(6)]
    words = records.sample_codes(record["time"], bits, vddd, sample_times(rising))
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


def ramp(start, stop, cycles):
    """Differential input ramp from start at the first sampling edge to stop after the given cycles."""
    return f"pwl(0 {start:.6g} {FIRST_EDGE:.6e} {start:.6g} {FIRST_EDGE + cycles * PERIOD:.6e} {stop:.6g})"
