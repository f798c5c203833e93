import argparse
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow/encoder"
RECORD = ROOT / "rtl/encoder_power.toml"
RECORD_KEYS = ("power_mw", "leakage_tt_ua", "leakage_slow_ua", "leakage_fast_ua", "leakage_fast_vddd_1p08_ua",
               "cells")
CORES = 2

# power at 200 MS/s on the thermometer of a full-scale 96.875 MHz sine (31/64 of the sample rate): two
# coherent records after the warm-up
POWER_PERIOD_NS = 5.0
CYCLES_IN = 31
RECORD_SAMPLES = 64
WARMUP = 8
SAMPLES = WARMUP + 2 * RECORD_SAMPLES
LATENCY = 2

# power-down rows: models, supply and temperature of each
LEAKAGE_TEMP = 85
LEAKAGE_CORNERS = {
    "tt": ("mos_tt", "dio_tt", 1.2),
    "slow": ("mos_ss", "dio_ss", 1.08),
    "fast": ("mos_ff", "dio_ff", 1.32),
    "fast_vddd_1p08": ("mos_ff", "dio_ff", 1.08),
}
# the slave latch node of each register (q follows it), set by .nodeset to hold a stored bit
STORAGE_NODE = {"sg13g2_dfrbpq_1": "net5", "sg13g2_dfrbpq_2": "net5", "sg13g2_dfrbp_1": "net5",
                "sg13g2_dfrbp_2": "net5"}
# levels that registers hold in power-down: the clock stopped low, reset released. The six Gray registers'
# clock pins sit high behind their inverter; with the pin high a register leaks 5 % less (scratch run of
# sg13g2_dfrbpq_1 at tt and fast, 85 C), about 8 nA of the fast total, left at the higher figure
HELD = {"clock": 0, "RESET_B": 1}
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}


class FlowError(Exception):
    pass


def environment():
    flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        raise FlowError("PDK_ROOT holds no ihp-sg13g2 kit")
    platform = Path(flow_home) / "platforms/ihp-sg13g2"
    kit = Path(pdk_root) / "ihp-sg13g2"
    return {
        "flow_home": Path(flow_home),
        "kit": kit,
        "liberty": {
            "slow": platform / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": platform / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
            "typical": platform / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        },
        "cell_models": [kit / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
                        kit / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"],
        "cell_spice": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "drc": kit / "libs.tech/klayout/tech/drc/run_drc.py",
    }


def run(command, log, cwd, env=None, allowed=(0,)):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    if done.returncode not in allowed:
        raise FlowError(f"{Path(command[0]).name} exited {done.returncode} (log {log})")
    return done.returncode


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


# reports

def parse_worst_slack(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min"""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or match[1] in found:
            raise FlowError(f"unexpected line in the slack report: '{line.strip()}'")
        found[match[1]] = number(match[2], "worst slack")
    if set(found) != {"max", "min"}:
        raise FlowError("the slack report lacks the setup or the hold line")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """worst setup and hold over corners, each with its corner: {corner: (setup, hold)}"""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def parse_applied_sdc(text):
    """(period ns, derate %) from write_sdc: the first clock's period and the smaller of the early and late
    derates that cover both cell and net delays"""
    periods = re.findall(r"^create_clock\b.*?-period\s+(\S+)", text, re.MULTILINE)
    if not periods:
        raise FlowError("the written constraints create no clock")
    derates = {}
    for line in re.findall(r"^set_timing_derate\b.*$", text, re.MULTILINE):
        words = line.split()[1:]
        flags = [word for word in words if word.startswith("-")]
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1 or set(flags) - DERATE_FLAGS:
            raise FlowError(f"unexpected derate: '{line}'")
        # a derate of part of the paths alone covers neither kind of delay
        if set(flags) & {"-data", "-clock", "-rise", "-fall", "-cell_check"}:
            continue
        edges = [flag for flag in flags if flag in ("-early", "-late")]
        if len(edges) != 1:
            raise FlowError(f"a derate neither early nor late: '{line}'")
        for kind in [flag for flag in flags if flag in ("-cell_delay", "-net_delay")] or ["-cell_delay", "-net_delay"]:
            derates[(edges[0], kind)] = number(values[0], "derate")
    wanted = [(edge, kind) for edge in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    missing = [f"{edge} {kind}" for edge, kind in wanted if (edge, kind) not in derates]
    if missing:
        raise FlowError(f"no derate for {', '.join(missing)}")
    early = min(1 - derates[("-early", kind)] for kind in ("-cell_delay", "-net_delay"))
    late = min(derates[("-late", kind)] - 1 for kind in ("-cell_delay", "-net_delay"))
    return number(periods[0], "clock period"), round(100 * min(early, late), 6)


def parse_electrical(text):
    """slew, capacitance and fanout violators listed by report_check_types -violators"""
    count = 0
    for line in text.splitlines():
        if line.rstrip().endswith("(VIOLATED)"):
            count += 1
        elif line.strip() and not re.fullmatch(r"max (slew|capacitance|fanout)|Pin\s+Limit.*|-+", line.strip()):
            raise FlowError(f"unexpected line in the electrical report: '{line}'")
    return count


def parse_route_drc(text):
    """violations in detailed route's drc report (an empty report is a clean route)"""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not re.match(r"\s+(srcs:|bbox = |comment:)", line) and line.strip():
            raise FlowError(f"unexpected line in the route drc report: '{line}'")
    return count


def parse_antennas(text):
    match = re.fullmatch(r"antenna_nets (\d+)\s*", text)
    if not match:
        raise FlowError("the antenna report holds no count")
    return int(match[1])


def parse_lyrdb(text):
    """{rule: count} of the items in a KLayout report database"""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout report does not parse: {error}") from None
    if tree.tag != "report-database" or tree.find("items") is None:
        raise FlowError("the KLayout report has no item list")
    counts = {}
    for item in tree.find("items"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError("a KLayout item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def parse_power(text):
    """total power in mW from report_power, after a complete activity annotation"""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or not missing:
        raise FlowError("the power report shows no activity annotation")
    if int(annotated[1]) == 0 or int(missing[1]) != 0:
        raise FlowError(f"activity: {annotated[1]} pins from the vcd, {missing[1]} unannotated")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError("the power report has no single total line")
    return 1e3 * number(totals[0][3], "total power")


def parse_cells(text):
    """({master: count}, {master: [(pin, role)]}, total) from the layout session's cell report"""
    counts, pins, total = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "cell":
            counts[words[1]] = int(words[2])
        elif len(words) == 4 and words[0] == "pin" and words[1] in counts:
            pins.setdefault(words[1], []).append((words[2], words[3]))
        elif len(words) == 2 and words[0] == "total":
            total = int(words[1])
        elif words:
            raise FlowError(f"unexpected line in the cell report: '{line}'")
    if total is None or total != sum(counts.values()) or not counts:
        raise FlowError("the cell report's total is missing or does not add up")
    return counts, pins, total


def parse_codes(text):
    """{falling edge index: code} from the activity bench's 'd TIME CODE' lines"""
    codes = []
    for line in text.splitlines():
        if line.startswith("d "):
            match = re.fullmatch(r"d \d+ (\d+)", line.strip())
            if not match:
                raise FlowError(f"an output line that does not read: '{line}'")
            codes.append(int(match[1]))
    return codes


def check_codes(codes, expected):
    """the netlist gives each sample's code LATENCY falling edges after the sample was applied"""
    if len(codes) < len(expected) + LATENCY:
        raise FlowError(f"{len(codes)} outputs for {len(expected)} samples")
    wrong = [n for n, code in enumerate(expected) if codes[n + LATENCY] != code]
    if wrong:
        n = wrong[0]
        raise FlowError(f"{len(wrong)} samples decoded wrongly by the final netlist, first {n}: "
                        f"{codes[n + LATENCY]} for {expected[n]}")


# stimulus

def sine_codes(samples=SAMPLES):
    """ideal codes of a full-scale sine at CYCLES_IN/RECORD_SAMPLES of the sample rate; the phase is a quarter of
    a sample's phase step so that no two samples of a record mirror each other"""
    codes = []
    for n in range(samples):
        x = math.sin(2 * math.pi * CYCLES_IN * n / RECORD_SAMPLES + math.pi / (2 * RECORD_SAMPLES))
        codes.append(min(63, max(0, math.floor(32 + 32 * x))))
    return codes


def thermometer(code):
    """latch lines as one word, t[k-1] = T<k> = 1 where the input lies above transition k"""
    return (1 << code) - 1


# leakage

def subckt_ports(spice_text):
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def cell_states(name, pins):
    """every input state of a cell: [{pin: level}], registers with the held levels and both stored bits
    (the pseudo-pin '=' names the stored bit)"""
    inputs = [pin for pin, role in pins if role == "input" and pin not in HELD]
    held = {pin: HELD[pin] for pin, role in pins if role == "input" and pin in HELD}
    held.update({pin: HELD["clock"] for pin, role in pins if role == "clock"})
    sequential = any(role == "clock" for _, role in pins)
    if sequential and name not in STORAGE_NODE:
        raise FlowError(f"{name} is a register without a known storage node")
    if any(role not in ("input", "output", "clock", "internal") for _, role in pins):
        raise FlowError(f"{name} has a pin of unexpected direction")
    varied = inputs + (["="] if sequential else [])
    states = []
    for index in range(2 ** len(varied)):
        state = dict(held)
        state.update({pin: (index >> bit) & 1 for bit, pin in enumerate(varied)})
        states.append(state)
    return states


def leakage_deck(counts, pins, ports, corner, models, spice):
    """one operating point of every used cell in each of its states, each on its own supply; returns the
    deck and [(name, supply, q node or None, stored bit)]"""
    mos, diode, vddd = LEAKAGE_CORNERS[corner]
    lines = [f"* encoder cell leakage, {corner}, {LEAKAGE_TEMP} C, VDDD {vddd} V",
             f".lib {models}/cornerMOSlv.lib {mos}",
             f".lib {models}/cornerDIO.lib {diode}",
             f".include {spice}",
             f".temp {LEAKAGE_TEMP}",
             f".param vddd={vddd}"]
    probes, nodesets = [], []
    for name in sorted(counts):
        if name not in ports:
            raise FlowError(f"{name} has no transistor netlist in the kit")
        for state in cell_states(name, pins.get(name, [])):
            index = len(probes) + 1
            supply = f"p{index}"
            nodes = []
            for port in ports[name]:
                if port == "VDD":
                    nodes.append(supply)
                elif port == "VSS":
                    nodes.append("0")
                elif port in state:
                    nodes.append(supply if state[port] else "0")
                else:
                    nodes.append(f"n{index}_{port}")
            lines.append(f"v{index} {supply} 0 {{vddd}}")
            lines.append(f"x{index} {' '.join(nodes)} {name}")
            q = None
            if "=" in state:
                nodesets.append(f"v(x{index}.{STORAGE_NODE[name]})={vddd * state['=']}")
                q = f"n{index}_q"
            probes.append((name, f"v{index}", q, state.get("=")))
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "op"]
    for _, source, q, _ in probes:
        lines.append(f"print i({source})")
        if q:
            lines.append(f"print v({q})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def parse_operating_point(text):
    values = {}
    for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", text, re.MULTILINE):
        values[name.lower()] = number(value, name)
    return values


def cell_leakage(probes, values, vddd):
    """{cell: [current in A of each state]}; a register must hold its stored bit"""
    currents = {}
    for name, source, q, stored in probes:
        key = f"i({source})"
        if key not in values:
            raise FlowError(f"ngspice printed no {key}")
        if q is not None:
            level = values.get(f"v({q})")
            if level is None or abs(level - vddd * stored) > 0.1 * vddd:
                raise FlowError(f"{name} did not hold its stored {stored} ({q} at {level} V)")
        # the source's current flows into its + node, so a supply delivers a negative one
        currents.setdefault(name, []).append(-values[key])
    return currents


def leakage_total(currents, counts):
    """sum over cells of the mean over its states times its count, in A"""
    missing = set(counts) - set(currents)
    if missing:
        raise FlowError(f"no leakage for {sorted(missing)[0]}")
    return sum(counts[name] * sum(currents[name]) / len(currents[name]) for name in counts)


# committed record

def read_record(path=RECORD):
    text = read(path)
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path} does not parse: {error}") from None
    missing = [key for key in RECORD_KEYS if not isinstance(record.get(key), (int, float))]
    if missing:
        raise FlowError(f"{path} has no {missing[0]}")
    return record


def record_error_pct(fresh, committed):
    """largest |fresh - committed| / committed over the record's keys, in %"""
    errors = []
    for key in RECORD_KEYS:
        if committed[key] <= 0:
            raise FlowError(f"the committed {key} is not positive")
        errors.append(abs(fresh[key] - committed[key]) / committed[key] * 100)
    return max(errors)


def write_record(path, figures, run_note):
    lines = ["# generated by `make encoder-power` (benches/flow.py --write); do not edit",
             f"# {run_note}",
             f"power_mw = {figures['power_mw']:.4f}",
             f"leakage_tt_ua = {figures['leakage_tt_ua']:.5f}",
             f"leakage_slow_ua = {figures['leakage_slow_ua']:.5f}",
             f"leakage_fast_ua = {figures['leakage_fast_ua']:.5f}",
             f"leakage_fast_vddd_1p08_ua = {figures['leakage_fast_vddd_1p08_ua']:.5f}",
             f"cells = {figures['cells']}"]
    Path(path).write_text("\n".join(lines) + "\n")


# steps

def run_flow(tools, folder):
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(tools["flow_home"] / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"FLOW_HOME={tools['flow_home']}", f"WORK_HOME={work}", f"LOG_DIR={work / 'logs'}",
               f"OBJECTS_DIR={work / 'objects'}", f"RESULTS_DIR={work / 'results'}",
               f"REPORTS_DIR={work / 'reports'}", f"NUM_CORES={CORES}"]
    run(command, folder / "flow.log", cwd=work, env=env)
    results = work / "results"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {name}")
    return work


def simulate_activity(tools, folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    codes = sine_codes()
    (folder / "stimulus.hex").write_text("".join(f"{thermometer(code):016x}\n" for code in codes))
    vvp = folder / "activity.vvp"
    run(["iverilog", "-g2012", "-s", "encoder_activity", f"-Pencoder_activity.WARMUP={WARMUP}",
         f"-Pencoder_activity.RECORD={SAMPLES - WARMUP}", f"-Pencoder_activity.PERIOD={POWER_PERIOD_NS}",
         "-o", str(vvp),
         str(DESIGN / "activity.sv"), str(netlist), *map(str, tools["cell_models"])],
        folder / "iverilog.log", cwd=folder)
    run(["vvp", "-n", str(vvp)], folder / "vvp.log", cwd=folder)
    # the bench stops at the clock edge that ends the record, before the last samples come out
    check_codes(parse_codes(read(folder / "vvp.log")), codes[:SAMPLES - LATENCY])
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise FlowError("the activity bench wrote no vcd")
    return vcd


def openroad_view(tools, view, liberty, results, out, extra=None):
    env = dict(os.environ, ENCODER_RESULTS=str(results), ENCODER_OUT=str(out), ENCODER_VIEW=view,
               ENCODER_LIBERTY=str(liberty), ENCODER_SDC=str(DESIGN / "constraint.sdc"), **(extra or {}))
    run(["openroad", "-no_init", "-exit", str(DESIGN / "report.tcl")], out / f"{view}.log", cwd=out, env=env)


def klayout_drc(tools, gds, folder, *options):
    """{rule: count} of the kit's deck on the final layout; run_drc.py exits 1 where it finds violations"""
    folder.mkdir(parents=True, exist_ok=True)
    code = run([sys.executable, str(tools["drc"]), f"--path={gds}", f"--run_dir={folder}", "--topcell=encoder",
                *options], folder / "drc.log", cwd=folder, allowed=(0, 1))
    if "Total DRC Run time" not in read(folder / "drc.log"):
        raise FlowError(f"KLayout's DRC did not finish (log {folder / 'drc.log'})")
    reports = sorted(folder.glob("*_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{len(reports)} KLayout reports in {folder}, one expected")
    counts = parse_lyrdb(read(reports[0]))
    if (code == 1) != bool(counts):
        raise FlowError(f"run_drc.py exited {code} with {sum(counts.values())} violations in its report")
    return counts


def leakage(tools, folder, counts, pins):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = tools["kit"] / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    ports = subckt_ports(read(tools["cell_spice"]))
    # registers get a deck of their own: where gmin stepping is needed (an and4 stack needs it) ngspice
    # drops the nodesets that hold their stored bits
    registers = {name for name in counts if any(role == "clock" for _, role in pins.get(name, []))}
    groups = {"registers": registers, "cells": set(counts) - registers}
    totals = {}
    for corner, (_, _, vddd) in LEAKAGE_CORNERS.items():
        currents = {}
        for group, names in groups.items():
            if not names:
                continue
            deck, probes = leakage_deck({name: counts[name] for name in names}, pins, ports, corner,
                                        tools["kit"] / "libs.tech/ngspice/models", tools["cell_spice"])
            (folder / f"{corner}_{group}.sp").write_text(deck)
            run(["ngspice", "-b", f"{corner}_{group}.sp"], folder / f"{corner}_{group}.log", cwd=folder, env=env)
            values = parse_operating_point(read(folder / f"{corner}_{group}.log"))
            currents.update(cell_leakage(probes, values, vddd))
        totals[corner] = 1e6 * leakage_total(currents, counts)
    return totals


def measure(folder):
    tools = environment()
    folder = Path(folder).resolve()
    work = run_flow(tools, folder)
    results = work / "results"

    vcd = simulate_activity(tools, folder / "activity", results / "6_final.v")

    out = folder / "reports"
    out.mkdir(parents=True, exist_ok=True)
    for corner in ("slow", "fast"):
        openroad_view(tools, corner, tools["liberty"][corner], results, out)
    openroad_view(tools, "typical", tools["liberty"]["typical"], results, out,
                  {"ENCODER_VCD": str(vcd), "ENCODER_SCOPE": "encoder_activity/dut",
                   "ENCODER_PERIOD_NS": str(POWER_PERIOD_NS)})
    openroad_view(tools, "layout", tools["liberty"]["typical"], results, out)

    slacks, timed = {}, {}
    for corner in ("slow", "fast"):
        slacks[corner] = parse_worst_slack(read(out / f"timing_{corner}.rpt"))
        timed[corner] = parse_applied_sdc(read(out / f"applied_{corner}.sdc"))
        paths = read(out / f"paths_{corner}.rpt")
        if "Startpoint:" not in paths:
            raise FlowError(f"no timed path at {corner}")
        if re.search(r"^Warning:", paths, re.MULTILINE):
            raise FlowError(f"check_setup found unconstrained or unclocked parts at {corner} "
                            f"({out / f'paths_{corner}.rpt'})")
    if timed["slow"] != timed["fast"]:
        raise FlowError(f"the corners were timed under different constraints: {timed}")
    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(slacks)
    period, derate = timed["slow"]
    electrical = sum(parse_electrical(read(out / f"electrical_{corner}.rpt")) for corner in ("slow", "fast"))

    route = parse_route_drc(read(work / "reports/5_route_drc.rpt"))
    antennas = parse_antennas(read(out / "antennas.rpt"))
    drc = klayout_drc(tools, results / "6_final.gds", folder / "drc", "--no_density")
    density = klayout_drc(tools, results / "6_final.gds", folder / "density", "--density_only")
    counts, pins, cells = parse_cells(read(out / "cells.rpt"))
    power = parse_power(read(out / "power.rpt"))
    leaks = leakage(tools, folder / "leakage", counts, pins)

    return {
        "violations": route + antennas + sum(drc.values()),
        "route_violations": route,
        "antenna_violations": antennas,
        "klayout_violations": sum(drc.values()),
        "klayout_rules": drc,
        "density_violations": sum(density.values()),
        "density_rules": density,
        "electrical_violations": electrical,
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "slacks": slacks,
        "period_ns": period,
        "derate_pct": derate,
        "cells": cells,
        "power_mw": power,
        **{f"leakage_{corner}_ua": value for corner, value in leaks.items()},
    }


def report(figures, wall):
    print("* extracted layout: the stock OpenROAD flow of rtl/encoder.sv on sg13g2_stdcell, OpenSTA on the final "
          "design with its OpenRCX parasitics at each corner's Liberty")
    def rules(counts):
        return ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "none"

    print(f"* violations: route {figures['route_violations']}, antenna {figures['antenna_violations']}, KLayout "
          f"{figures['klayout_violations']} (rules: {rules(figures['klayout_rules'])}); the deck's density rules "
          f"judge the filled chip, not a block, and are left out: {figures['density_violations']} on this block "
          f"(rules: {rules(figures['density_rules'])})")
    print("* slack (setup, hold) ns: " + ", ".join(
        f"{corner} {setup:.4f} {hold:.4f}" for corner, (setup, hold) in figures["slacks"].items()))
    print(f"* power: report_power at the typical Liberty, activity from an Icarus run of the final netlist (zero "
          f"delay, so no glitches) on the thermometer of a full-scale {CYCLES_IN}/{RECORD_SAMPLES} fs sine, "
          f"{2 * RECORD_SAMPLES} samples at {POWER_PERIOD_NS} ns after {WARMUP} of warm-up")
    print(f"* leakage: ngspice operating points at {LEAKAGE_TEMP} C of the kit's transistor netlists of every used "
          "cell, averaged over its input states (registers with the clock low, reset released and either stored "
          "bit), times its count")
    for key in ("violations", "setup_slack_ns", "hold_slack_ns", "period_ns", "derate_pct", "cells", "power_mw",
                "leakage_tt_ua", "leakage_slow_ua", "leakage_fast_ua", "leakage_fast_vddd_1p08_ua",
                "electrical_violations", "density_violations"):
        value = figures[key]
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "rtl/encoder.sv", "flow/encoder"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"{head} with local changes to the encoder or its flow" if changed else head


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write", help="write the power record here in place of comparing with the committed one")
    args = parser.parse_args(argv)
    folder = args.run_dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: set SIGNOFF_DIR or give --run-dir")
    start = time.monotonic()
    try:
        figures = measure(folder)
        if args.write:
            write_record(args.write, figures,
                         f"run of {revision()} in {folder}, {datetime.date.today().isoformat()}; power at "
                         f"{POWER_PERIOD_NS:g} ns, typical Liberty; leakage at {LEAKAGE_TEMP} C, power-down")
            report(figures, time.monotonic() - start)
        else:
            report(figures, time.monotonic() - start)
            print(f"power_committed_error_pct = {record_error_pct(figures, read_record()):.4g}")
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
