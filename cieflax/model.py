"""The converter's behavioural model: its thresholds, its track-and-hold and its codes.

A comparator's threshold is the input at which its latch line flips. The preamp units drive an averaging
network, so node k's differential voltage is

    v_k(x) = sum_j Z_kj f(x - r_j - o_j)

with f the unit's short-circuit differential output current, r_j its reference (the ladder's RP_j - RN_j),
o_j its input-referred offset and Z the inverse of the network's nodal matrix (each node's own
conductance to ground, the links between neighbours). Latch k decides when v_k exceeds its own offset
l_k less what the decided neighbours' kick puts on node k:

    v_k(x) = l_k - sum_(j != k) Z_kj s_j K / Z_jj,    s_j = +1 below k, -1 above,

K being the kick that a decided latch leaves on its own input through the node's driving-point resistance
Z_jj. The track-and-hold follows its input with one time constant over the track window, and what the
latches see is a cubic of the tracked value (gain, offset, distortion and hold drift together). The
units' gates kick the ladder as the held value steps from one sample to the next, and what is left of
that kick when the latches fire moves every reference by a quadratic in the step. Clock
jitter moves each sampling instant; the hold capacitor's kT/C and the preamps' own noise add to each
decision.
"""

import dataclasses

import numpy as np

from cieflax import encoding, spectrum
from cieflax import trim as production

LSB = 0.0125
UNITS = 65
LINES = 63
BOLTZMANN = 1.380649e-23
NEWTON_STEPS = 30
HISTOGRAM_SAMPLES = 8192
HISTOGRAM_SPAN = 0.45


@dataclasses.dataclass
class Ladder:
    rp: np.ndarray            # nominal taps (V) of units 0..64 at the mid codes
    rn: np.ndarray
    heights_p: np.ndarray     # tap heights of the units in segments above VREFN
    heights_n: np.ndarray
    segments: int             # string segments between VREFN and the trim section
    segment_volts: float      # nominal drop across one segment
    path_segments: float      # the string with its trim path and references, in segments
    segment_sigma: float      # relative sigma of one segment's resistance


@dataclasses.dataclass
class Array:
    x: np.ndarray             # unit input (V) of the transfer table
    current: np.ndarray       # unit short-circuit differential output current (A)
    node_conductance: float   # one output node's own conductance (S): load and devices
    links: np.ndarray         # conductance (S) of each link between units k and k + 1
    unit_sigma: float         # input-referred offset sigma of one unit (V)


@dataclasses.dataclass
class Latch:
    sigma: float              # offset sigma at the latch input (V)
    kick: float               # differential kick a decided-high latch leaves on its own input (V)


@dataclasses.dataclass
class TrackHold:
    tau: float                # tracking time constant (s)
    aperture: float           # sampling instant after the clock edge (s)
    coefficients: np.ndarray  # c0..c3 of the held difference at the latch against the tracked input
    static_offset: float      # held difference at zero dc input (V)
    static_gain: float
    capacitance: float        # hold capacitance of one side (F), for kT/C
    track_delay: float        # CLK falling to the start of tracking (s)
    kick_level: np.ndarray = None    # each unit's reference shift when the latches fire, per volt held
    kick_linear: np.ndarray = None   # per volt of step from the sample before
    kick_square: np.ndarray = None   # per volt squared of that step


@dataclasses.dataclass
class Parameters:
    ladder: Ladder
    array: Array
    latch: Latch
    hold: TrackHold
    noise: float              # rms temporal noise of one decision at the input (V)
    temperature: float        # kelvin
    jitter: float             # rms sampling jitter (s)
    steps: production.StepTable


# ---- the averaging network

def impedance(array):
    """Z, the inverse of the network's nodal matrix (ohm), for one side of the differential array"""
    links = np.asarray(array.links, dtype=float)
    if links.shape != (UNITS - 1,) or not np.all(links > 0) or not array.node_conductance > 0:
        raise ValueError("the network needs 64 positive link conductances and a positive node conductance")
    nodal = np.diag(np.full(UNITS, array.node_conductance))
    for k, link in enumerate(links):
        nodal[k, k] += link
        nodal[k + 1, k + 1] += link
        nodal[k, k + 1] -= link
        nodal[k + 1, k] -= link
    return np.linalg.inv(nodal)


def unit_current(array, x):
    """f(x) and f'(x) of the unit, from its table; beyond the table the current stays at its ends"""
    slope = np.gradient(array.current, array.x)
    return np.interp(x, array.x, array.current), np.interp(x, array.x, slope, left=0.0, right=0.0)


def kick_shift(parameters):
    """v_kick at each latched node (V): the sum of the decided neighbours' kicks through the network"""
    z = impedance(parameters.array)
    shift = np.zeros(LINES)
    for k in range(1, UNITS - 1):
        signs = np.where(np.arange(UNITS) < k, 1.0, -1.0)
        signs[k] = 0.0
        shift[k - 1] = np.sum(z[k] * signs * parameters.latch.kick / np.diag(z))
    return shift


def thresholds(parameters, references, unit_offsets=None, latch_offsets=None):
    """thresholds (V, at the preamp input) of lines 1..63 for each instance.

    references: (n, 65) unit references r_j (V); unit_offsets (n, 65) and latch_offsets (n, 63) in V"""
    references = np.atleast_2d(np.asarray(references, dtype=float))
    count = references.shape[0]
    units = np.zeros((count, UNITS)) if unit_offsets is None else np.atleast_2d(unit_offsets)
    latches = np.zeros((count, LINES)) if latch_offsets is None else np.atleast_2d(latch_offsets)
    z = impedance(parameters.array)[1:UNITS - 1]  # rows of the latched nodes
    target = latches - kick_shift(parameters)[None, :]
    centres = references + units
    x = references[:, 1:UNITS - 1].copy()
    for _ in range(NEWTON_STEPS):
        current, slope = unit_current(parameters.array, x[:, :, None] - centres[:, None, :])
        value = np.einsum("kj,nkj->nk", z, current) - target
        gain = np.einsum("kj,nkj->nk", z, slope)
        if np.any(gain <= 0):
            raise ValueError("a node's gain is not positive at its threshold: the units are out of range")
        step = value / gain
        x -= np.clip(step, -LSB, LSB)
        if np.max(np.abs(step)) < 1e-9:
            break
    else:
        raise ValueError("the thresholds did not converge")
    return x


def node_gain(parameters, references, at):
    """dv_k/dx at the given inputs (n, 63): the array's gain from the preamp input to each latch"""
    z = impedance(parameters.array)[1:UNITS - 1]
    _, slope = unit_current(parameters.array, at[:, :, None] - references[:, None, :])
    return np.einsum("kj,nkj->nk", z, slope)


def weights(parameters, unit=32):
    """how node k's threshold moves with each unit's offset, at its nominal threshold: w_kj, summing to 1"""
    references = (parameters.ladder.rp - parameters.ladder.rn)[None, :]
    at = thresholds(parameters, references)
    z = impedance(parameters.array)[unit]
    _, slope = unit_current(parameters.array, at[0, unit - 1] - references[0])
    share = z * slope
    return share / share.sum()


def averaged_sigma(parameters, unit=32):
    """input-referred sigma (V) of node k's threshold from the units' own offsets"""
    return parameters.array.unit_sigma * float(np.sqrt(np.sum(weights(parameters, unit) ** 2)))


def nominal_gain(parameters, unit=32):
    """gain from the preamp input to node k at its nominal threshold"""
    references = (parameters.ladder.rp - parameters.ladder.rn)[None, :]
    at = thresholds(parameters, references)
    return float(node_gain(parameters, references, at)[0, unit - 1])


# ---- the ladder

def ladder_references(parameters, generator, count):
    """(count, 65) unit references (V) with the strings' segment mismatch, and the nominal ones"""
    ladder = parameters.ladder
    nominal = ladder.rp - ladder.rn
    if generator is None:
        return np.tile(nominal, (count, 1))
    references = []
    for heights in (ladder.heights_p, ladder.heights_n):
        errors = generator.normal(0.0, ladder.segment_sigma, (count, ladder.segments))
        below = np.concatenate([np.zeros((count, 1)), np.cumsum(errors, axis=1)], axis=1)
        # a tap moves by the error below it, less its share of the string current's change
        moved = ladder.segment_volts * (below[:, heights] - heights[None, :] * below[:, -1:] / ladder.path_segments)
        references.append(moved)
    return nominal[None, :] + references[0] - references[1]


# ---- the track-and-hold

def tracked(hold, amplitude, frequency, instants, period, start=0.0):
    """the hold capacitor's value at each sampling instant, tracking a sine with one time constant over the
    window before it (from a fixed delay after CLK falls to the sampling edge, at 50 % duty) from its
    previous held value; the sine is amplitude * sin(2 pi f (t - start))"""
    omega = 2 * np.pi * frequency
    magnitude = 1 / np.hypot(1.0, omega * hold.tau)
    lag = np.arctan(omega * hold.tau)
    window = period / 2 - hold.track_delay
    if not window > 0:
        raise ValueError(f"no track window at a {period * 1e9:.2f} ns period")

    def steady(t):
        return amplitude * magnitude * np.sin(omega * (t - start) - lag)

    decay = np.exp(-window / hold.tau)
    instants = np.asarray(instants, dtype=float)
    value = np.empty(instants.shape)
    previous = steady(instants[..., 0])
    for n in range(instants.shape[-1]):
        now = instants[..., n]
        previous = steady(now) + (previous - steady(now - window)) * decay
        value[..., n] = previous
    return value


def held(hold, values):
    """what the latches see: the cubic of the tracked value"""
    c0, c1, c2, c3 = hold.coefficients
    return c0 + c1 * values + c2 * values ** 2 + c3 * values ** 3


def reference_kick(hold, values):
    """shift (V) of lines 1..63's references when the latches fire, for each held value (N,): the charge
    that the units' gates and drains push into the ladder each cycle, in proportion to the held value and
    to its step from the sample before, not yet gone when the latches fire"""
    if hold.kick_level is None:
        return np.zeros((np.size(values), LINES))
    values = np.asarray(values, dtype=float)
    step = np.diff(values, prepend=values[0])[:, None]
    inner = slice(1, UNITS - 1)
    return (hold.kick_level[None, inner] * values[:, None] + hold.kick_linear[None, inner] * step
            + hold.kick_square[None, inner] * step ** 2)


def static_levels(hold, line_thresholds):
    """held value (V) at each line's threshold with the input standing still: the reference moves with it"""
    if hold.kick_level is None:
        return np.asarray(line_thresholds, dtype=float)
    return np.asarray(line_thresholds, dtype=float) / (1 - hold.kick_level[1:UNITS - 1])


def static_inputs(hold, levels):
    """input (V) that puts the static held difference at each level (V)"""
    return (np.asarray(levels) - hold.static_offset) / hold.static_gain


# ---- the production trim on one instance

def histogram(inputs_at_thresholds):
    """a tester histogram of a slow ramp from -0.45 to +0.45 V over the static thresholds (V, 63)"""
    ramp = np.linspace(-HISTOGRAM_SPAN, HISTOGRAM_SPAN, HISTOGRAM_SAMPLES)
    codes = np.searchsorted(np.sort(inputs_at_thresholds), ramp, side="right")
    counts = np.bincount(codes, minlength=UNITS - 1)
    return production.Histogram("ramp", -HISTOGRAM_SPAN, HISTOGRAM_SPAN, HISTOGRAM_SAMPLES, counts)


def trim_codes(parameters, inputs_at_thresholds):
    """the codes that the production procedure picks from this instance's histogram"""
    levels = production.transition_levels(histogram(inputs_at_thresholds))
    return production.best(*production.predict(levels, parameters.steps))


def trimmed(parameters, levels, top, bottom):
    """levels (V) moved by the ladder's trim codes, as the step table gives them"""
    return levels + production.moves(parameters.steps, top, bottom) * LSB


# ---- static linearity

def linearity(inputs_at_thresholds):
    """largest |DNL| and |INL| (LSB) of the transitions (V), against the ideal line k - 32 LSB"""
    levels = np.asarray(inputs_at_thresholds) / LSB
    dnl = np.diff(levels, axis=-1) - 1
    inl = levels - (np.arange(1, UNITS - 1) - 32)
    return np.max(np.abs(dnl), axis=-1), np.max(np.abs(inl), axis=-1)


# ---- codes

def codes(levels, line_thresholds, noise=None):
    """output codes of the encoder for the held values (N,) against the thresholds of one instance, (63,)
    or for each sample (N, 63); noise (N, 63) adds to each decision"""
    line_thresholds = np.asarray(line_thresholds, dtype=float)
    if line_thresholds.shape[-1] != LINES:
        raise ValueError(f"{line_thresholds.shape[-1]} thresholds, not {LINES}")
    decisions = levels[:, None] - np.broadcast_to(line_thresholds, (np.size(levels), LINES))
    if noise is not None:
        decisions = decisions + noise
    return encoding.encode((decisions > 0).astype(np.uint8))


def hold_noise(parameters):
    """differential kT/C noise (V rms) of the two hold capacitors"""
    return np.sqrt(2 * BOLTZMANN * parameters.temperature / parameters.hold.capacitance)


# ---- instances

@dataclasses.dataclass
class Instances:
    thresholds: np.ndarray        # trimmed, at the preamp input (V), (n, 63)
    inputs: np.ndarray            # trimmed, static, at the converter input (V), (n, 63)
    untrimmed: np.ndarray         # static, at the converter input (V), (n, 63)
    codes: np.ndarray             # (n, 2) trim codes
    dnl: np.ndarray
    inl: np.ndarray


def instances(parameters, count, seed):
    """count mismatch instances, each trimmed by the production procedure on its own histogram"""
    generator = np.random.default_rng(seed)
    references = ladder_references(parameters, generator, count)
    units = generator.normal(0.0, parameters.array.unit_sigma, (count, UNITS))
    latches = generator.normal(0.0, parameters.latch.sigma, (count, LINES))
    raw = thresholds(parameters, references, units, latches)
    static = static_inputs(parameters.hold, static_levels(parameters.hold, raw))
    chosen = np.array([trim_codes(parameters, row) for row in static])
    moved = np.array([trimmed(parameters, row, top, bottom) for row, (top, bottom) in zip(raw, chosen)])
    inputs = static_inputs(parameters.hold, static_levels(parameters.hold, moved))
    dnl, inl = linearity(inputs)
    return Instances(moved, inputs, static, chosen, dnl, inl)


def sndr(parameters, line_thresholds, amplitude, signal_bin, samples, period, seed, noisy=True, chunk=50):
    """SNDR (dB) of each instance on a coherent record with jittered sampling instants"""
    generator = np.random.default_rng(seed)
    frequency = signal_bin / samples / period
    ideal = period * np.arange(samples)
    rows = np.atleast_2d(line_thresholds)
    results = []
    for first in range(0, rows.shape[0], chunk):
        block = rows[first:first + chunk]
        count = block.shape[0]
        instants = ideal[None, :] + parameters.hold.aperture + generator.normal(0.0, parameters.jitter, (count, samples))
        values = held(parameters.hold, tracked(parameters.hold, amplitude, frequency, instants, period))
        decisions = values[:, :, None] - block[:, None, :]
        if noisy:
            values = values + generator.normal(0.0, hold_noise(parameters), (count, samples))
            decisions = values[:, :, None] - block[:, None, :]
            decisions += generator.normal(0.0, parameters.noise, (count, samples, LINES))
        for index in range(count):
            decisions[index] -= reference_kick(parameters.hold, values[index])
        words = encoding.encode(decisions > 0)
        results += [spectrum.analyse(word, signal_bin).sndr_db for word in words]
    return np.array(results)


def record(parameters, line_thresholds, edges, amplitude, frequency, start):
    """codes of one instance, no noise, for sampling edges given in absolute time and a sine of
    amplitude * sin(2 pi f (t - start)): the transistor converter's own record"""
    edges = np.asarray(edges, dtype=float)
    period = float(np.median(np.diff(edges)))
    instants = edges + parameters.hold.aperture
    values = held(parameters.hold, tracked(parameters.hold, amplitude, frequency, instants, period, start))
    moved = np.asarray(line_thresholds, dtype=float)[None, :] + reference_kick(parameters.hold, values)
    return codes(values, moved)
