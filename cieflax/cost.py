"""CI's simulation cost in whole-converter clock cycles, from the benches' own constants and the rows' corners."""

import importlib.util
import re
import tomllib

from cieflax import testbench, transitions

CONFIG = testbench.ROOT / "signoff/cieflax.toml"
LIMITS = testbench.ROOT / "signoff/cieflax.limits.toml"
CORNERS = ("tt", "slow", "fast")


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", testbench.ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pd_cycles(deck):
    """clock cycles that the power-down deck simulates, from its 'tran STEP STOPn' line"""
    stops = re.findall(r"(?m)^tran\s+\S+\s+([\d.]+)n\s*$", deck)
    if len(stops) != 1:
        raise ValueError("benches/pd.sp: not one 'tran STEP STOPn' line")
    return float(stops[0]) * 1e-9 / testbench.PERIOD


def runs_per_corner():
    """simulated cycles of each whole-converter run that one corner of each bench makes"""
    adc, trim, wake = _bench("adc"), _bench("trim"), _bench("wake")
    trim_samples = transitions.end_regions(trim.TRANSITIONS_EACH, trim.STEPS).size
    return {
        "adc": [testbench.Run(cycles=adc.WARM_UP + adc.SAMPLES + testbench.LATENCY, input_source="").simulated_cycles()],
        "trim": [testbench.Run(cycles=trim.WARM_UP + trim_samples + testbench.LATENCY, input_source="").simulated_cycles()],
        "wake": [testbench.Run(cycles=int(wake.ASLEEP / testbench.PERIOD) + wake.AWAKE_CYCLES + testbench.LATENCY,
                               input_source="").simulated_cycles(),
                 testbench.Run(cycles=wake.REFERENCE_CYCLES, input_source="").simulated_cycles()],
        "pd": [pd_cycles((testbench.ROOT / "benches/pd.sp").read_text())],
    }


def _settings(row):
    """each combination of a row's 'at' values, as a sorted tuple"""
    combinations = [()]
    for key, values in sorted(row.get("at", {}).items()):
        values = values if isinstance(values, list) else [values]
        combinations = [done + ((key, str(value)),) for done in combinations for value in values]
    return combinations


def corner_runs(bench):
    """how many corner runs one sign-off makes of a bench: each corner and 'at' combination that a row on its
    figures names, and again for each planted fault that reruns such a row"""
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) + config.get("spec", [])}
    runs = set()
    for row in rows.values():
        if row["figure"].split(".")[0] == bench:
            runs |= {(corner, setting) for corner in row.get("corners", CORNERS) for setting in _settings(row)}
    reruns = 0
    for fault in config.get("fault", []):
        row = rows[fault["fails"].removeprefix("spec:")]
        if row["figure"].split(".")[0] == bench:
            reruns += len(row.get("corners", CORNERS)) * len(_settings(row))
    return len(runs) + reruns


def budget():
    """{bench: (cycles of each run at one corner, corner runs)} for CI's whole-converter benches"""
    return {bench: (cycles, corner_runs(bench)) for bench, cycles in runs_per_corner().items()}


def main():
    total = 0.0
    for bench, (cycles, count) in budget().items():
        total += sum(cycles) * count
        print(f"{bench:6s} {count} corner runs of {' + '.join(f'{run:.1f}' for run in cycles)} cycles = {sum(cycles) * count:.1f}")
    print(f"total  {total:.1f} whole-converter cycles in one CI run")


if __name__ == "__main__":
    main()
