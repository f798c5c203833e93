"""The model on one mismatch sample of the transistor converter, for the comparison with the `adc` bench's
SNDR at the same sample (outside CI: `make seeds`).

The converter's own netlist is simulated with the sample's draws, instantiated exactly as the `adc` bench
instantiates it, so that every device takes the same draw: a dc sweep of the hold lines with the clock
high gives each node's threshold and gain, and evaluations with every preamp output held give each
latch's offset from a staircase of held differences, one step a cycle. The model then runs on the `adc`
bench's record with those thresholds, its track-and-hold and reference kick from its own blocks at this corner, run without
mismatch as in the model bench, and the trim codes that the converter benches apply."""

import os
import re
import subprocess
import sys

import numpy as np

from cieflax import blocks, characterize, model, records, spectrum, testbench, trimcodes

SWEEP = 0.45
SWEEP_STEP = 2.5e-3
LATCH_SPAN = 24e-3
LATCH_STEP = 1e-3
# the adc bench's record
WARM_UP, SAMPLES, SIGNAL_BIN, AMPLITUDE = 1, 64, 31, 0.377
CONTROL = re.compile(r"(?s)\.control.*?\.endc")


def converter_deck(corner, name, top, bottom, cycles=1):
    """the adc bench's deck without its analysis: the same instance of the core, so the same draws"""
    run = testbench.Run(cycles=cycles, input_source="0", trim_top=top, trim_bottom=bottom, name=name)
    text, rising = testbench.deck(run, corner)
    if len(CONTROL.findall(text)) != 1 or "cieflax_core" not in text:
        raise SystemExit("the converter deck has not one control block and the core")
    return text, rising


def thresholds(corner, top, bottom):
    """each node's threshold (V at the hold lines) and gain, the clock held high: hold, latches reset"""
    text, _ = converter_deck(corner, "seed_thresholds", top, bottom)
    text = re.sub(r"(?m)^vclk clk_s 0 pwl\(.*\)$", f"vclk clk_s 0 {corner['vddd']}", text)
    outputs = " ".join(f"v(xadc.outp{k}) v(xadc.outn{k})" for k in range(1, 64))
    control = f"""* the hold lines held about vcmo
vd d 0 0
bhp xadc.vhp 0 v = v(vcmo) + 0.5 * v(d)
bhn xadc.vhn 0 v = v(vcmo) - 0.5 * v(d)
.control
set wr_singlescale
set wr_vecnames
dc vd {-SWEEP} {SWEEP} {SWEEP_STEP}
wrdata nodes.txt {outputs}
op
echo "check_rp32 = $&v(xadc.rp32)"
echo "check_vbn = $&v(xadc.vbn)"
.endc"""
    text = CONTROL.sub(lambda _: control, text)
    folder = corner["folder"] / "seed"
    folder.mkdir(exist_ok=True)
    found = run_deck(folder, "seed_thresholds", text, ["check_rp32", "check_vbn"])
    record = records.read_wrdata(folder / "nodes.txt")
    sweep = record["v-sweep"] if "v-sweep" in record else record[next(iter(record))]
    levels, gains = [], []
    for k in range(1, 64):
        node = record[f"v(xadc.outp{k})"] - record[f"v(xadc.outn{k})"]
        crossing = np.flatnonzero((node[:-1] < 0) & (node[1:] >= 0))
        if crossing.size != 1:
            raise SystemExit(f"node {k} crosses zero {crossing.size} times over the sweep")
        i = crossing[0]
        levels.append(sweep[i] - node[i] * (sweep[i + 1] - sweep[i]) / (node[i + 1] - node[i]))
        gains.append((node[i + 1] - node[i]) / (sweep[i + 1] - sweep[i]))
    return np.array(levels), np.array(gains), found


def latch_offsets(corner, top, bottom, level):
    """each latch's offset (V at its input), with every preamp output held about its own level and the
    held difference stepped up by LATCH_STEP each cycle, from one operating point: the offset lies
    midway between the last step a latch decided low and the first it decided high"""
    steps = np.arange(-LATCH_SPAN, LATCH_SPAN + LATCH_STEP / 2, LATCH_STEP)
    text, rising = converter_deck(corner, "seed_latches", top, bottom, cycles=steps.size)
    edges = testbench.FIRST_EDGE + testbench.PERIOD * np.arange(steps.size + 1)
    # each level is set in the reset half-cycle before its evaluation
    wave = [(0.0, steps[0])]
    for n, value in enumerate(steps[1:], start=1):
        change = edges[n] + 0.5e-9
        wave += [(change, steps[n - 1]), (change + 50e-12, value)]
    clock = testbench.clock_pwl(edges, edges + testbench.PERIOD / 2, corner["vddd"])
    text = re.sub(r"(?m)^vclk clk_s 0 pwl\(.*\)$", f"vclk clk_s 0 pwl({clock})", text)
    forcing = [f"vstep step 0 pwl({testbench.pwl(wave)})"]
    for k in range(65):
        forcing.append(f"bop{k} xadc.outp{k} 0 v = {level} + 0.5 * v(step)")
        forcing.append(f"bon{k} xadc.outn{k} 0 v = {level} - 0.5 * v(step)")
    lines = " ".join(f"t{k}" for k in range(1, 64))
    control = "\n".join(forcing) + f"""
.control
set wr_singlescale
set wr_vecnames
save {lines} v(step)
tran 200p {edges[-1] + 0.2e-9:.6e}
wrdata decisions.txt {lines} v(step)
.endc"""
    text = CONTROL.sub(lambda _: control, text)
    folder = corner["folder"] / "seed"
    run_deck(folder, "seed_latches", text, [])
    record = records.read_wrdata(folder / "decisions.txt")
    # a cycle's decision is held by the sr latch until the next evaluation: read it at the next rising edge
    reads = edges[1:] - 0.1e-9
    offsets = []
    for k in range(1, 64):
        high = np.interp(reads, record["time"], record[f"t{k}"]) > corner["vddd"] / 2
        if high[0] or not high[-1]:
            raise SystemExit(f"latch {k} does not flip within +-{LATCH_SPAN * 1e3:.0f} mV")
        first = int(np.argmax(high))
        offsets.append((steps[first - 1] + steps[first]) / 2)
    return np.array(offsets)


def run_deck(folder, name, text, wanted):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / f"{name}.log").read_text(errors="replace")
    trouble = blocks.TROUBLE.findall(log)
    if done.returncode or trouble:
        raise SystemExit(f"ngspice failed on {name} (exit {done.returncode}, {trouble[:2]}); see {folder / name}.log")
    found = blocks.figures(log)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SystemExit(f"{name} printed no {missing[0]}")
    return found


def main():
    corner = testbench.environment()
    if "_mismatch" not in corner["header"].read_text():
        raise SystemExit("this bench compares mismatch samples: run it with --samples")
    top, bottom = trimcodes.read()
    # the model's own blocks run nominal, as in the model bench: a perturbed copy beside a nominal one
    # only measures a sensitivity when neither carries draws of its own
    nominal = corner["folder"] / "header_nominal.spice"
    nominal.write_text(re.sub(r"(?m)^(\.lib\s+\S+\s+\S+)_mismatch\s*$", r"\1", corner["header"].read_text()))
    parameters, report, _ = characterize.measure(dict(corner, header=nominal), mismatch=False)
    levels, gains, checks = thresholds(corner, top, bottom)
    offsets = latch_offsets(corner, top, bottom, report["node_level_v"])
    line_thresholds = levels + offsets / gains + model.kick_shift(parameters)
    _, rising = converter_deck(corner, "seed_record", top, bottom, cycles=WARM_UP + SAMPLES + testbench.LATENCY)
    frequency = SIGNAL_BIN / SAMPLES / testbench.PERIOD
    words = model.record(parameters, line_thresholds, rising[WARM_UP:WARM_UP + SAMPLES], AMPLITUDE, frequency,
                         testbench.FIRST_EDGE)
    (corner["folder"] / "model_codes.txt").write_text("\n".join(str(word) for word in words) + "\n")
    spread = (levels - (np.arange(1, 64) - 32) * model.LSB) / model.LSB
    print(f"* the model on the converter's own sample: its thresholds and latch offsets from the converter's "
          f"netlist at seed {os.environ.get('SIGNOFF_SEED', '?')}, trim codes {top} and {bottom}")
    print(f"check_rp32_v = {checks['check_rp32']:.9f}")
    print(f"check_vbn_v = {checks['check_vbn']:.9f}")
    print(f"node_threshold_sigma_lsb = {np.std(np.diff(spread)) / np.sqrt(2):.4f}")
    print(f"latch_offset_sigma_mv = {np.std(offsets) * 1e3:.3f}")
    print(f"model_sndr_db = {spectrum.analyse(words, SIGNAL_BIN).sndr_db:.3f}")


if __name__ == "__main__":
    sys.exit(main())
