"""Block simulations that give the converter model its parameters at one corner.

Each function writes a small ngspice deck into the run folder, runs it through the sign-off's header and
netlist of that corner, and returns what it measured. Mismatch enters as sensitivities: a perturbed copy
of a block for each device parameter, run beside the nominal one, whose change in offset times the kit's
own mismatch coefficient is that device's share of the offset sigma.
"""

import re
import subprocess
import time
from pathlib import Path

import numpy as np

from cieflax import records, testbench

UNITS = 65
LINES = 63
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
TROUBLE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                     r"|measure .*failed|out of interval|line, ignored")
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(?:nmos|pmos))\s+(.*)$", re.IGNORECASE)
RPPD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$", re.IGNORECASE)
VALUE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*$", re.IGNORECASE)
# relative steps of the perturbed copies: small against the draws, large against the solver's tolerance
VTH_STEP = 1e-3
SIZE_STEP = 0.01
LINK_VOLTS = 0.01


def spice_number(text):
    """a SPICE number with its scale suffix (2.5u, 13.5u, 1meg) as a float"""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * VALUE[match.group(2).lower()]


def parameters(words):
    """{name: text} of a device line's name=value words"""
    found = {}
    for word in words.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"device parameter {word!r} has no value")
        found[name.lower()] = value
    return found


def figures(text):
    """every 'name = number' line of a log, the last value of each name"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(name, body, corner, wanted=()):
    """run a deck of the corner in the run folder; its echoed figures, which must hold every wanted name"""
    folder = corner["folder"] / "blocks"
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* cieflax model block {name}\n.include {corner['header']}\n.include {corner['netlist']}\n"
                    + body + "\n.end\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    seconds = time.monotonic() - started
    text = log.read_text(errors="replace") if log.exists() else ""
    trouble = TROUBLE.findall(text) if text else ["no log"]
    if done.returncode or trouble:
        raise RuntimeError(f"ngspice failed on block {name} (exit {done.returncode}, {trouble[:2]}); see {log}")
    found = figures(text)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"block {name} printed no {', '.join(missing)}; see {log}")
    bad = [key for key in wanted if not np.isfinite(found[key])]
    if bad:
        raise RuntimeError(f"block {name} printed {bad[0]} = {found[bad[0]]}; see {log}")
    print(f"* block {name}: {seconds:.0f} s", flush=True)
    return found, folder


def subcircuit(netlist_text, name):
    """the lines of .subckt NAME ... .ends from a netlist"""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise ValueError(f"no subcircuit {name} in the netlist")


def _scaled(words, key, factor):
    values = parameters(words)
    if key not in values:
        raise ValueError(f"device line has no {key}=: {words}")
    values[key] = f"{spice_number(values[key]) * factor:.6g}"
    return " ".join(f"{name}={value}" for name, value in values.items())


def perturbed(lines, device, kind, step):
    """a copy of a subcircuit with one device perturbed: 'vth' puts a source of step volts in series with
    its gate, so the device sees its gate step volts lower, as a threshold shift would move its drive; 'w'
    and 'l' scale that dimension by 1 + step. Returns the lines under the name NAME_DEVICE_KIND."""
    header = lines[0].split()
    name = f"{header[1]}_{device}_{kind}"
    out = [" ".join([header[0], name] + header[2:])]
    hit = False
    for line in lines[1:]:
        mos = MOS.match(line.strip())
        resistor = RPPD.match(line.strip())
        if mos and mos.group(1).lower() == device.lower():
            hit = True
            tag, drain, gate, source, bulk, model, words = mos.groups()
            if kind == "vth":
                out.append(f"V{tag}_PERTURB {gate} {tag}_GATE dc {step:.6g}")
                out.append(f"{tag} {drain} {tag}_GATE {source} {bulk} {model} {words}")
            elif kind in ("w", "l"):
                out.append(f"{tag} {drain} {gate} {source} {bulk} {model} {_scaled(words, kind, 1 + step)}")
            else:
                raise ValueError(f"unknown perturbation {kind!r}")
        elif resistor and resistor.group(1).lower() == device.lower():
            hit = True
            if kind != "l":
                raise ValueError(f"a resistor is perturbed in length only, not {kind!r}")
            tag, one, two, bulk, words = resistor.groups()
            out.append(f"{tag} {one} {two} {bulk} rppd {_scaled(words, 'l', 1 + step)}")
        else:
            out.append(line)
    if not hit:
        raise ValueError(f"no device {device} in subcircuit {header[1]}")
    return name, out


def devices(lines):
    """[(name, 'nmos'|'pmos'|'rppd', w um, l um)] of a subcircuit's mos and rppd lines"""
    found = []
    for line in lines[1:]:
        mos = MOS.match(line.strip())
        resistor = RPPD.match(line.strip())
        if mos:
            values = parameters(mos.group(7))
            kind = mos.group(6).lower().removeprefix("sg13_lv_")
            count = spice_number(values.get("m", "1"))
            found.append((mos.group(1), kind, spice_number(values["w"]) * 1e6 * count, spice_number(values["l"]) * 1e6))
        elif resistor:
            values = parameters(resistor.group(5))
            found.append((resistor.group(1), "rppd", spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6))
    return found


def kit_mismatch(pdk_root):
    """the kit's local mismatch coefficients: mos threshold (V um), mobility factor (um), width and length
    (m, area-independent); rppd sheet resistance (% um), width and length (um^1.5)"""
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    found = {}
    mos = (models / "sg13g2_moslv_mismatch.lib").read_text()
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", mos)
            if not match:
                raise ValueError(f"{models}/sg13g2_moslv_mismatch.lib: no sg13g2_lv_{kind}_{name}_mm")
            found[f"{kind}_{name}"] = spice_number(match.group(1))
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    block = re.search(r"(?s)\.subckt rppd .*?\.ends rppd", resistors)
    if not block:
        raise ValueError(f"{models}/resistors_mod_mismatch.lib: no rppd subcircuit")
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"(?m)^\+{name}\s*=\s*(\S+)", block.group(0))
        if not match:
            raise ValueError(f"{models}/resistors_mod_mismatch.lib: rppd has no {name}")
        found[f"rppd_{name.removeprefix('smm_')}"] = spice_number(match.group(1))
    return found


def mos_sigmas(kind, width, length, kit):
    """one-sigma draws of a device (width and length in um): threshold (V), and relative current factor
    from mobility and width, and relative length, as the kit's mismatch library applies them"""
    area = width * length
    return {"vth": kit[f"{kind}_delvto"] / np.sqrt(area),
            "w": np.hypot(kit[f"{kind}_factuo"] / np.sqrt(area), kit[f"{kind}_dw"] * 1e6 / width),
            "l": kit[f"{kind}_dl"] * 1e6 / length}


def rppd_sigma(width, length, kit):
    """relative one-sigma draw of an rppd body (sheet, width and length of r3_cmc's local mismatch)"""
    width = width + 0.006  # the kit's weff
    return np.sqrt((0.01 * kit["rppd_rsh"]) ** 2 / (width * length) + kit["rppd_w"] ** 2 / length / width ** 2
                   + kit["rppd_l"] ** 2 / width / length ** 2)


# ---- ladder

def ladder_taps(corner, trim_top=32, trim_bottom=32):
    """reference taps RP<k>, RN<k> (V) and VCMO of the ladder at the given codes, with the converter's
    reference sources"""
    vddd = corner["vddd"]
    trims = [f"vtt{b} tt{b} 0 {vddd if trim_top >> b & 1 else 0}" for b in range(6)]
    trims += [f"vtb{b} tb{b} 0 {vddd if trim_bottom >> b & 1 else 0}" for b in range(6)]
    taps = " ".join(f"rp{k}" for k in range(UNITS)) + " " + " ".join(f"rn{k}" for k in range(UNITS))
    echoes = "\n".join(f'echo "rp{k} = $&v(rp{k})"\necho "rn{k} = $&v(rn{k})"' for k in range(UNITS))
    body = f"""
vdda vdda 0 {corner['vdd']}
vrefp vrefp_s 0 {testbench.VREFP}
rrefp vrefp_s vrefp {testbench.REFERENCE_OHMS}
vrefn vrefn_s 0 {testbench.VREFN}
rrefn vrefn_s vrefn {testbench.REFERENCE_OHMS}
vpd pd 0 0
cvcmo vcmo 0 1p
{chr(10).join(trims)}
xladder vrefp vrefn {taps} tt0 tt1 tt2 tt3 tt4 tt5 tb0 tb1 tb2 tb3 tb4 tb5 pd vcmo vdda 0 ladder
.option noopiter
.control
op
{echoes}
echo "vcmo = $&v(vcmo)"
.endc
"""
    wanted = [f"rp{k}" for k in range(UNITS)] + [f"rn{k}" for k in range(UNITS)] + ["vcmo"]
    found, _ = run(f"ladder_{trim_top}_{trim_bottom}", body, corner, wanted)
    return {"rp": np.array([found[f"rp{k}"] for k in range(UNITS)]),
            "rn": np.array([found[f"rn{k}"] for k in range(UNITS)]), "vcmo": found["vcmo"]}


def ladder_segments(netlist_text):
    """the P string's segments from VREFN up, as (w um, l um), and the tap height of each unit"""
    lines = subcircuit(netlist_text, "ladder")
    segments = {}
    for line in lines:
        match = re.match(r"^XRP(\d+)\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", line.strip(), re.IGNORECASE)
        if match:
            values = parameters(match.group(2))
            segments[int(match.group(1))] = (spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6)
    if not segments or sorted(segments) != list(range(len(segments))):
        raise ValueError("the ladder's P string segments XRP0.. are not numbered from 0 without a gap")
    return [segments[h] for h in range(len(segments))]


# ---- preamp unit

def preamp_unit(corner, netlist_text, vcm, kit):
    """the unit's short-circuit differential output current against input, its output node conductance,
    and its input-referred offset sensitivity to every device's mismatch (schematic unit, real bias)"""
    unit = subcircuit(netlist_text, "preamp")
    parts = devices(unit)
    copies, names = [], []
    for device, kind, width, length in parts:
        for what in (("l",) if kind == "rppd" else ("vth", "w", "l")):
            step = VTH_STEP if what == "vth" else SIZE_STEP
            name, lines = perturbed(unit, device, what, step)
            copies.append("\n".join(lines))
            names.append((device, kind, width, length, what, step, name))
    instances = []
    for index, (*_, name) in enumerate(names):
        instances.append(f"xc{index} vhp vhn rp rn cp{index} cn{index} cvddp cvbn cvbp cvddp 0 {name}\n"
                         f"vcp{index} cp{index} ocm 0\nvcn{index} cn{index} ocm 0")
    currents = "\n".join(f'echo "dc{index} = $&dcurrent{index}"' for index in range(len(names)))
    lets = "\n".join(f"let dcurrent{index} = i(vcp{index}) - i(vcn{index}) - inominal" for index in range(len(names)))
    body = f"""
{chr(10).join(copies)}
vdda vdda 0 {corner['vdd']}
ibias vdda ibias 5u
ribias vdda ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias
* the bias block carries one free unit and the other 64 as a mirrored current
vx x 0 0
bhp vhp 0 v = {vcm} + 0.5 * v(x)
bhn vhn 0 v = {vcm} - 0.5 * v(x)
vrp rp 0 {vcm}
vrn rn 0 {vcm}
vfree vddp vddpf 0
xfree vhp vhn rp rn ofp ofn vddpf vbn vbp vddpf 0 preamp
bload vddp 0 i = {UNITS - 1} * i(vfree)
* the measured units on copies of the bias lines, outputs held at the free unit's level
vcvddp cvddp 0 1
vcvbn cvbn 0 0.5
vcvbp cvbp 0 0.5
vocm ocm 0 0.9
xnominal vhp vhn rp rn np nn cvddp cvbn cvbp cvddp 0 preamp
vnp np ocm 0
vnn nn ocm 0
xload vhp vhn rp rn lp ln cvddp cvbn cvbp cvddp 0 preamp
vlp lp lpo 0
vln ln lno 0
elp lpo ocm vstep 0 0.5
eln lno ocm vstep 0 -0.5
vstep vstep 0 {LINK_VOLTS}
{chr(10).join(instances)}
.control
op
let supply = v(vddpf)
let biasn = v(vbn)
let biasp = v(vbp)
let common = v(ofp)
alter vcvddp dc = supply
alter vcvbn dc = biasn
alter vcvbp dc = biasp
alter vocm dc = common
echo "vddp = $&supply"
echo "vocm = $&common"
op
let inominal = i(vnp) - i(vnn)
let gnode = -(i(vlp) - i(vln) - inominal) / {LINK_VOLTS}
{lets}
echo "gnode = $&gnode"
echo "inominal = $&inominal"
{currents}
dc vx -0.45 0.45 0.005
let transfer = i(vnp) - i(vnn)
wrdata transfer.txt transfer
.endc
"""
    wanted = ["vddp", "vocm", "gnode", "inominal"] + [f"dc{index}" for index in range(len(names))]
    found, folder = run("preamp", body, corner, wanted)
    table = np.loadtxt(folder / "transfer.txt")
    x, current = table[:, 0], table[:, 1]
    slope = np.gradient(current, x)
    gm = float(np.interp(0.0, x, slope))
    if not gm > 0:
        raise RuntimeError(f"preamp unit: transconductance {gm} S at balance is not positive")
    shares = []
    for index, (device, kind, width, length, what, step, _) in enumerate(names):
        # the offset that moves the threshold: f(x - offset) = f(x) + delta  =>  offset = -delta / gm
        offset_per_step = -found[f"dc{index}"] / gm
        if kind == "rppd":
            sigma = rppd_sigma(width, length, kit)
        else:
            sigma = mos_sigmas(kind, width, length, kit)[what]
        shares.append((device, what, offset_per_step / step, offset_per_step / step * sigma))
    return {"x": x, "current": current, "gm": gm, "gnode": found["gnode"], "vocm": found["vocm"],
            "vddp": found["vddp"], "shares": shares,
            "sigma": float(np.sqrt(sum(share[3] ** 2 for share in shares)))}


def preamp_node(corner, netlist_text, vcm):
    """capacitance (F) of one output node of a unit at balance, without its latch, from an ac current"""
    body = f"""
vdda vdda 0 {corner['vdd']}
ibias vdda ibias 5u
ribias vdda ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias
bload vddp 0 i = {UNITS - 1} * i(vfree)
vfree vddp vddpf 0
vhp vhp 0 {vcm}
vhn vhn 0 {vcm}
xunit vhp vhn vhp vhn op on vddpf vbn vbp vddpf 0 preamp
iac on op dc 0 ac 1
.control
ac lin 1 1g 1g
let admittance = 2 / (v(op) - v(on))
let cap = imag(admittance) / (2 * pi * 1e9)
echo "node_cap = $&cap"
.endc
"""
    found, _ = run("preamp_node", body, corner, ["node_cap"])
    return found["node_cap"]


# ---- latch

def latch_offset(corner, netlist_text, vocm, source_ohms, node_cap, wire_cap, kit, sensitivities=True):
    """input-referred offset sensitivity of the latch to each device's mismatch, from the differential
    response of perturbed copies early in regeneration, where it is still near linear in the perturbation;
    each perturbation is taken both ways and the difference kept, so that even-order terms cancel.

    Every copy starts from a settled reset and sees the same clock from the real clock generator; its
    inputs are held at the preamp's output level through the averaging network's driving-point
    resistance and the node's capacitance. Reference copies carry +-1 and +-2 mV of input and no
    perturbation, and one carries 20 mV, a neighbour that decides at once. Without sensitivities only the
    reference copies run, for the decision time and the kick."""
    latch = subcircuit(netlist_text, "latch")
    copies, entries = [], []
    for device, kind, width, length in (devices(latch) if sensitivities else []):
        for what in ("vth", "w", "l"):
            step = VTH_STEP if what == "vth" else SIZE_STEP
            for sign in (1, -1):
                name, lines = perturbed(latch, device, what, sign * step)
                name = f"{name}_{'up' if sign > 0 else 'down'}"
                lines[0] = " ".join([lines[0].split()[0], name] + lines[0].split()[2:])
                copies.append("\n".join(lines))
            entries.append((device, kind, width, length, what, step))
    perturbed_count = 2 * len(entries)
    inputs = [1e-3, -1e-3, 2e-3, -2e-3, 20e-3]
    instances = []
    names = []
    for device, kind, width, length, what, step in entries:
        names += [f"latch_{device}_{what}_up", f"latch_{device}_{what}_down"]
    names += ["latch"] * len(inputs)
    signals = [0.0] * perturbed_count + inputs
    for index, (name, signal) in enumerate(zip(names, signals)):
        instances.append(
            f"vsp{index} sp{index} 0 {vocm + signal / 2:.9g}\nvsn{index} sn{index} 0 {vocm - signal / 2:.9g}\n"
            f"rsp{index} sp{index} ip{index} {source_ohms:.6g}\nrsn{index} sn{index} in{index} {source_ohms:.6g}\n"
            f"cip{index} ip{index} 0 {node_cap + wire_cap:.6g}\ncin{index} in{index} 0 {node_cap + wire_cap:.6g}\n"
            f"xl{index} ip{index} in{index} clkl q{index} qb{index} vddd 0 {name}\n"
            f"cq{index} q{index} 0 5f")
    count = len(names)
    one, minus_one, two, minus_two, decided = range(perturbed_count, count)
    saves = " ".join(f"v(xl{index}.on) v(xl{index}.op)" for index in range(count))
    saves += f" v(q{one}) v(qb{one}) v(ip{decided}) v(in{decided})"
    measures = "\n".join(
        f"let dd{index} = (v(xl{2 * index}.op) - v(xl{2 * index}.on) - v(xl{2 * index + 1}.op) + v(xl{2 * index + 1}.on)) / 2\n"
        f"meas tran d{index} find dd{index} at=$&tstar\necho \"d{index} = $&d{index}\"" for index in range(len(entries)))
    body = f"""
{chr(10).join(copies)}
vddd vddd 0 {corner['vddd']}
vdda vdda 0 {corner['vdd']}
vclk ck 0 pwl(0 {corner['vddd']} 1n {corner['vddd']} 1.05n 0)
rclk ck clk 50
vpd pd 0 0
xclkgen clk pd pd phi_trk clkl clkd eqb vddd 0 vdda 0 clkgen
xctrk phi_trk 0 cparasitic c=100f
xcclkd clkd 0 cparasitic c=50f
xceq eqb 0 cparasitic c=300f
* the clock line's wire; the copies outnumber the converter's latches
xcclkl clkl 0 cparasitic c=150f
{chr(10).join(instances)}
* the sr latches start from a low decision, so every copy's outputs load its nodes alike
.ic {' '.join(f'v(q{index})=0 v(qb{index})={corner["vddd"]}' for index in range(count))}
* reltol 1e-4: the same sensitivities as 1e-5 to four digits at tt, with the sr latches started alike
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-8
.control
save {saves} v(clkl)
tran 2p 2.2n 0 2p
meas tran tclkl when v(clkl)={corner['vddd'] / 2} rise=1
echo "clkl_rise = $&tclkl"
let reference = (v(xl{one}.op) - v(xl{one}.on) - v(xl{minus_one}.op) + v(xl{minus_one}.on)) / 2
let double = (v(xl{two}.op) - v(xl{two}.on) - v(xl{minus_two}.op) + v(xl{minus_two}.on)) / 2
meas tran tstar when reference=5m cross=1
echo "tstar = $&tstar"
meas tran dref find reference at=$&tstar
meas tran ddouble find double at=$&tstar
echo "dref = $&dref"
echo "ddouble = $&ddouble"
* a decided neighbour's kick on its own input by the time a 1 mV latch decides
let outputs = v(q{one}) - v(qb{one})
meas tran tdecide when outputs=0 cross=1
echo "tdecide = $&tdecide"
let kickline = v(ip{decided}) - v(in{decided})
meas tran kickstart find kickline at=$&tclkl
meas tran kickend find kickline at=$&tdecide
let kick = kickend - kickstart
echo "kick = $&kick"
{measures}
.endc
"""
    wanted = ["tstar", "dref", "ddouble", "clkl_rise", "tdecide", "kick"] + [f"d{index}" for index in range(len(entries))]
    found, _ = run("latch", body, corner, wanted)
    ratio = found["ddouble"] / found["dref"]
    if not 1.9 < ratio < 2.1:
        raise RuntimeError(f"latch response at 5 mV is not linear: 2 mV gives {ratio:.3f} times 1 mV")
    shares = []
    for index, (device, kind, width, length, what, step) in enumerate(entries):
        # the input that gives the copy's response, taken away: the threshold moves by -1 mV * d / dref
        offset_per_step = -1e-3 * found[f"d{index}"] / found["dref"]
        sigma = mos_sigmas(kind, width, length, kit)[what]
        shares.append((device, what, offset_per_step / step, offset_per_step / step * sigma))
    if sensitivities and not shares:
        raise RuntimeError("the latch has no devices to perturb")
    return {"shares": shares, "sigma": float(np.sqrt(sum(share[3] ** 2 for share in shares))),
            "tstar": found["tstar"] - found["clkl_rise"], "decision": found["tdecide"] - found["clkl_rise"],
            "kick": found["kick"], "linearity": ratio}


# ---- track-and-hold

def hold_line_couplings(netlist_text, ports):
    """{(hold line, net): farads} of every extracted capacitor on VHP or VHN, summed by net pair; a net
    that is not a port of the array is taken as VSSA"""
    found = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("CW"):
            continue
        one, two = words[1].upper(), words[2].upper()
        if {one, two} == {"VHP", "VHN"}:
            one, two = "VHP", "VHN"
        for hold, other in ((one, two), (two, one)):
            if hold in ("VHP", "VHN"):
                other = other if other in ports else "VSSA"
                found[(hold, other)] = found.get((hold, other), 0.0) + spice_number(words[3])
                break
    if not found:
        raise ValueError("the extracted array holds no capacitor on VHP or VHN")
    return found


def array_with_couplings(array_text, couplings, name):
    """the array's schematic with its wire loads, the hold lines' own wire load replaced by the extracted
    couplings, under a new name"""
    lines = array_text.splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([words[0], name] + words[2:]))
        elif words and words[0].upper() in ("XCWHP", "XCWHN"):
            continue
        elif words and words[0].lower() == ".ends":
            for index, ((hold, other), farads) in enumerate(sorted(couplings.items())):
                out.append(f"CHOLD{index} {hold} {other} {farads:.6g}")
            out.append(f".ends {name}")
        else:
            out.append(line)
    return "\n".join(out)


def track_and_hold(corner, netlist_text, array_text, vcmo, amplitude, frequency, samples=10):
    """held differential of the t/h on the preamp array (its schematic with the extraction's couplings on
    the hold lines), with the real clock generator, bias and ladder (mid codes, the converter's reference
    sources and decoupling): two dc levels, then a sine.

    Returns the held difference just after each sampling edge and when the latches fire, the units'
    references RP - RN when the latches fire, the sampling edges, the track window, the tracking time
    constant from the step between the dc levels, and the input's own description."""
    header = array_text.splitlines()
    ports = next(line.split()[2:] for line in header if line.lower().startswith(".subckt"))
    couplings = hold_line_couplings(netlist_text, {port.upper() for port in ports})
    array = array_with_couplings(array_text, couplings, "preamp_array_hold")
    period, first = testbench.PERIOD, testbench.FIRST_EDGE
    level = 0.3
    step_at = first + period + 1e-9
    # the sine starts from zero in the third sample's hold; the fourth is its first
    sine_at = first + 2 * period + 1e-9
    sine_start = 3
    edges = first + period * np.arange(sine_start + samples)
    stop = edges[-1] + period / 2 + 0.3e-9
    rising, falling = edges, edges + period / 2
    clock = testbench.clock_pwl(rising, falling, corner["vddd"])
    taps_p = " ".join(f"rp{k}" for k in range(UNITS))
    taps_n = " ".join(f"rn{k}" for k in range(UNITS))
    outs_p = " ".join(f"outp{k}" for k in range(UNITS))
    outs_n = " ".join(f"outn{k}" for k in range(UNITS))
    wave = [(0.0, -level), (step_at, -level), (step_at + 50e-12, level), (sine_at - 50e-12, level), (sine_at, 0.0)]
    references = " ".join(f"v(rp{k}) v(rn{k})" for k in range(UNITS))
    body = f"""
{array}
vdda vdda 0 {corner['vdd']}
vddd vddd 0 {corner['vddd']}
vpd pd 0 0
ibias vdda ibias 5u
ribias vdda ibias 10meg
xbias ibias pd vbn vbp vddp vdda 0 bias
vrefp vrefp_s 0 {testbench.VREFP}
rrefp vrefp_s vrefp {testbench.REFERENCE_OHMS}
vrefn vrefn_s 0 {testbench.VREFN}
rrefn vrefn_s vrefn {testbench.REFERENCE_OHMS}
xcrp vrefp 0 cap_cmim w=70u l=70u
xcrn vrefn 0 cap_cmim w=70u l=70u
xladder vrefp vrefn {taps_p} {taps_n} 0 0 0 0 0 vdda 0 0 0 0 0 vdda pd vcmo vdda 0 ladder
cvcmo vcmo 0 1p
* input: -{level} V, +{level} V from {step_at:.4g} s, then the sine from {sine_at:.4g} s; 25 ohm a side
vsteps steps 0 pwl({testbench.pwl(wave)})
vsine sine steps sin(0 {amplitude} {frequency} {sine_at:.9e} 0 0)
bp inps 0 v = {vcmo:.6g} + 0.5 * v(sine)
bn inns 0 v = {vcmo:.6g} - 0.5 * v(sine)
rp inps inp 25
rn inns inn 25
vclk clks 0 pwl({clock})
rclk clks clk 50
xclk clk pd pd phi_trk clkl clkd eqb vddd 0 vdda 0 clkgen
xcclkl clkl 0 cparasitic c=780f
xcclkd clkd 0 cparasitic c=50f
xth inp inn vhp vhn phi_trk pd vdda 0 th
xarray vhp vhn {taps_p} {taps_n} {outs_p} {outs_n} eqb vbn vbp vddp 0 preamp_array_hold
.ic v(vhp)={vcmo - level / 2:.6g} v(vhn)={vcmo + level / 2:.6g}
* reltol 1e-3: the held values move by about 0.1 mv against 1e-4 (the t/h bench's own comparison)
.option klu method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(vhp) v(vhn) v(phi_trk) v(clkl) v(sine) {references}
tran 50p {stop:.6e}
let vd = v(vhp) - v(vhn)
wrdata hold.txt vd v(phi_trk) v(clkl) v(sine)
wrdata references.txt {references}
.endc
"""
    _, folder = run("track_and_hold", body, corner)
    record = records.read_wrdata(folder / "hold.txt")
    found = hold_samples(record["time"], record["vd"], record["v(phi_trk)"], record["v(clkl)"], edges,
                         corner["vdd"], corner["vddd"])
    taps = records.read_wrdata(folder / "references.txt")
    found["references"] = np.array([[np.interp(fire, taps["time"], taps[f"v(rp{k})"] - taps[f"v(rn{k})"])
                                     for k in range(UNITS)] for fire in found["fired"]])
    found.update({"sine_start": sine_start, "sine_at": sine_at, "amplitude": amplitude, "frequency": frequency,
                  "couplings": couplings, "level": level})
    return found


def hold_samples(time_axis, differential, track, latch_clock, edges, vdda, vddd):
    """held difference 0.3 ns after each sampling edge (phi_trk falling) and when the latch clock rises
    after it; the track window and the time constant of the step into the third sample"""
    from cieflax.replay import rising_crossings
    period = float(np.median(np.diff(edges)))
    track_rise = rising_crossings(time_axis, track, vdda / 2)
    track_fall = rising_crossings(time_axis, -track, -vdda / 2)
    latch_rise = rising_crossings(time_axis, latch_clock, vddd / 2)
    held, at_latch, opened, fired = [], [], [], []
    for edge in edges:
        fall = track_fall[(track_fall > edge - 0.2e-9) & (track_fall < edge + 1e-9)]
        fire = latch_rise[(latch_rise > edge) & (latch_rise < edge + period)]
        if fall.size != 1 or fire.size != 1:
            raise RuntimeError(f"track_and_hold: no single sampling edge and latch clock after {edge:.4g} s")
        opened.append(fall[0])
        fired.append(fire[0])
        held.append(np.interp(fall[0] + 0.3e-9, time_axis, differential))
        at_latch.append(np.interp(fire[0], time_axis, differential))
    starts = track_rise[(track_rise > edges[1]) & (track_rise < edges[2])]
    if starts.size != 1:
        raise RuntimeError("track_and_hold: no single track start before the third edge")
    window = edges[2] - starts[0]
    inside = (time_axis > starts[0]) & (time_axis < edges[2])
    fraction = (differential[inside] - held[1]) / (held[2] - held[1])
    half = rising_crossings(time_axis[inside], fraction, 0.5)
    ninety = rising_crossings(time_axis[inside], fraction, 0.9)
    if half.size < 1 or ninety.size < 1:
        raise RuntimeError("track_and_hold: the step does not reach 90 % within its track")
    tau = (ninety[0] - half[0]) / np.log(5)
    return {"edges": np.asarray(edges), "opened": np.array(opened), "held": np.array(held),
            "at_latch": np.array(at_latch), "fired": np.array(fired), "window": window, "tau": tau}


# ---- resistors and the drawn network

def resistances(corner, geometries):
    """resistance (ohm) of an rppd of each (w um, l um) at the corner, 10 mV across it"""
    lines = [f"vr{index} r{index} 0 {LINK_VOLTS}\nxr{index} r{index} 0 0 rppd w={width:g}u l={length:g}u"
             for index, (width, length) in enumerate(geometries)]
    echoes = [f"let ohms{index} = -{LINK_VOLTS} / i(vr{index})\necho \"ohms{index} = $&ohms{index}\""
              for index in range(len(geometries))]
    body = "\n".join(lines) + "\n.control\nop\n" + "\n".join(echoes) + "\n.endc\n"
    found, _ = run("resistors", body, corner, [f"ohms{index}" for index in range(len(geometries))])
    return [found[f"ohms{index}"] for index in range(len(geometries))]


def array_links(netlist_text):
    """(w um, l um) of the averaging link between units k and k + 1 on each side, from the array's netlist
    (extracted where drawn)"""
    lines = subcircuit(netlist_text, "preamp_array")
    links = {}
    for line in lines:
        match = RPPD.match(line.strip())
        if not match:
            continue
        one, two = match.group(2).upper(), match.group(3).upper()
        pair = re.fullmatch(r"OUT([PN])(\d+)", one), re.fullmatch(r"OUT([PN])(\d+)", two)
        if not all(pair) or pair[0].group(1) != pair[1].group(1):
            continue
        low, high = sorted((int(pair[0].group(2)), int(pair[1].group(2))))
        if high != low + 1:
            raise ValueError(f"an rppd joins OUT{pair[0].group(1)}{low} and {high}, not neighbours")
        values = parameters(match.group(5))
        key = (pair[0].group(1), low)
        if key in links:
            raise ValueError(f"two links between OUT{key[0]}{low} and {low + 1}")
        links[key] = (spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6)
    missing = [f"OUT{side}{k}" for side in "PN" for k in range(UNITS - 1) if (side, k) not in links]
    if missing:
        raise ValueError(f"the array has no link from {missing[0]} to its next unit ({len(missing)} missing)")
    return links


def ladder_heights(netlist_text):
    """height (segments above VREFN) of each unit's tap on the P and N strings, and the segment geometry"""
    lines = subcircuit(netlist_text, "ladder")
    found = {"P": {}, "N": {}}
    geometry = set()
    count = {"P": 0, "N": 0}
    for line in lines:
        match = re.match(r"^XR([PN])(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$", line.strip(), re.IGNORECASE)
        if not match:
            continue
        side, height = match.group(1).upper(), int(match.group(2))
        count[side] = max(count[side], height + 1)
        values = parameters(match.group(5))
        geometry.add((spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6))
        tap = re.fullmatch(rf"R{side}(\d+)", match.group(4).upper())
        if tap:
            found[side][int(tap.group(1))] = height + 1
    for side in "PN":
        if sorted(found[side]) != list(range(UNITS)):
            raise ValueError(f"the ladder's {side} string does not tap every unit 0..64")
    if len(geometry) != 1 or count["P"] != count["N"]:
        raise ValueError(f"the strings' segments are not alike: {sorted(geometry)}")
    return (np.array([found["P"][k] for k in range(UNITS)]), np.array([found["N"][k] for k in range(UNITS)]),
            count["P"], geometry.pop())


# ---- temporal noise, an estimate: ngspice has no periodic noise analysis

def noise(corner, netlist_text, vcm, vocm, rest_ohms, node_cap, integration):
    """rms input-referred noise (V) of one preamp unit whose nodes see the rest of the network as a resistor
    to their own level (so they have the array's driving-point resistance),
    integrated over its bandwidth; and of the latch's input pair at the start of its evaluation
    (drains at VDDD less a threshold, tail on), white over the integration time"""
    latch = subcircuit(netlist_text, "latch")
    pair, tail = [], None
    for line in latch[1:]:
        mos = MOS.match(line.strip())
        if not mos:
            continue
        tag, drain, gate, source, bulk, model_name, words = mos.groups()
        if gate.upper() in ("INP", "INN"):
            pair.append((tag, drain, gate, source, bulk, model_name, words))
        elif gate.upper() == "CLKL" and source.upper() == "VSSD":
            tail = (tag, drain, gate, source, bulk, model_name, words)
    if len(pair) != 2 or tail is None:
        raise ValueError("the latch has no input pair on INP and INN with a clocked tail")
    shared = {entry[3] for entry in pair}
    if shared != {tail[1]}:
        raise ValueError("the latch's input pair does not share the clocked tail's drain")
    devices_text = "\n".join(f"x{tag} l{drain} l{gate} l{source} 0 {model_name} {words}" for tag, drain, gate, source, _, model_name, words in pair)
    devices_text += f"\nx{tail[0]} l{tail[1]} vddd 0 0 {tail[5]} {tail[6]}"
    drains = sorted({entry[1] for entry in pair})
    body = f"""
vdda vdda 0 {corner['vdd']}
vddd vddd 0 {corner['vddd']}
ibias vdda ibias 5u
ribias vdda ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias
bload vddp 0 i = {UNITS - 1} * i(vfree)
vfree vddp vddpf 0
vin d 0 dc 0 ac 1
bhp vhp 0 v = {vcm} + 0.5 * v(d)
bhn vhn 0 v = {vcm} - 0.5 * v(d)
vrp rp 0 {vcm}
vrn rn 0 {vcm}
xunit vhp vhn rp rn op on vddpf vbn vbp vddpf 0 preamp
* the rest of the network, seen from one node: to the node's own level
vrest rest 0 {vocm}
rnetp op rest {rest_ohms:.6g}
rnetn on rest {rest_ohms:.6g}
cnp op 0 {node_cap:.6g}
cnn on 0 {node_cap:.6g}
* the latch's input pair, drains held, tail on
vlcm lcm 0 {vocm}
vlinp linp lcm dc 0 ac 0.5
vlinn linn lcm dc 0 ac -0.5
vd{drains[0]} l{drains[0]} held 0
vd{drains[1]} l{drains[1]} held 0
vheld held 0 {corner['vddd'] - 0.45}
hp np 0 vd{drains[0]} 1
hn nn 0 vd{drains[1]} 1
{devices_text.replace(' lINP ', ' linp ').replace(' lINN ', ' linn ')}
.control
noise v(op, on) vin dec 20 1k 100g
setplot noise2
let preamp_noise = onoise_total
echo "preamp_output_noise = $&preamp_noise"
setplot noise1
ac lin 1 1k 1k
let gain = abs(v(op) - v(on))
echo "preamp_gain = $&gain"
noise v(np, nn) vlinp dec 5 1k 1g
setplot noise3
let latch_density = inoise_spectrum[30]
echo "latch_density = $&latch_density"
.endc
"""
    found, _ = run("noise", body, corner, ["preamp_output_noise", "preamp_gain", "latch_density"])
    return {"preamp": found["preamp_output_noise"] / found["preamp_gain"],
            "latch": found["latch_density"] * np.sqrt(1 / (2 * integration))}
