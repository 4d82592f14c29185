"""Cycle-by-cycle model of the modulator."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sumtrim.spectrum import power_spectrum, sndr

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 8e6
OSR = 64
TRIM_BITS = 6
NO_TRIM = 32
NEWTON_LIMIT = 30
LEAD_IN = 48

UNITS = {
    "full_scale_v": "V",
    "temp_k": "K",
    "cs1_p": "F",
    "cs1_n": "F",
    "ci1_p": "F",
    "ci1_n": "F",
    "cr_p": "F",
    "cr_n": "F",
    "cp1": "F",
    "ctrim_p": "F",
    "ctrim_n": "F",
    "trim_swing_v": "V",
    "cs2a_p": "F",
    "cs2a_n": "F",
    "cs2b_p": "F",
    "cs2b_n": "F",
    "ci2_p": "F",
    "ci2_n": "F",
    "a0_1": "V/V",
    "q2_1": "1/V^2",
    "q4_1": "1/V^4",
    "span_1": "V",
    "swing_1": "V",
    "a0_2": "V/V",
    "swing_2": "V",
    "gbw_1": "Hz",
    "slew_1": "V/s",
    "t_int_1": "s",
    "en_white_1": "V^2/Hz",
    "en_flicker_1": "V^2",
    "comp_offset_v": "V",
}
LISTS = {"ctrim_p": TRIM_BITS, "ctrim_n": TRIM_BITS}
SIGNED = {"q2_1", "q4_1", "comp_offset_v"}
NON_NEGATIVE = {"temp_k", "cp1", "ctrim_p", "ctrim_n", "trim_swing_v", "en_white_1", "en_flicker_1"}
ENTRY_KEYS = {"value", "unit", "source"}
BY_HAND = "set by hand"

# Plan values: unit capacitors of the architecture, a gain and a bandwidth that
# leave no error, no noise (0 K), and swings that never clip.
TRIM_LSB_F = 1.107e-15
IDEAL = {
    "full_scale_v": 0.7,
    "temp_k": 0.0,
    "cs1_p": 1e-12,
    "cs1_n": 1e-12,
    "ci1_p": 5e-12,
    "ci1_n": 5e-12,
    "cr_p": 6.4e-15,
    "cr_n": 6.4e-15,
    "cp1": 0.0,
    "ctrim_p": [TRIM_LSB_F * 2 ** bit for bit in range(TRIM_BITS)],
    "ctrim_n": [TRIM_LSB_F * 2 ** bit for bit in range(TRIM_BITS)],
    "trim_swing_v": 0.35,
    "cs2a_p": 0.3125e-12,
    "cs2a_n": 0.3125e-12,
    "cs2b_p": 0.125e-12,
    "cs2b_n": 0.125e-12,
    "ci2_p": 0.5e-12,
    "ci2_n": 0.5e-12,
    "a0_1": 1e12,
    "q2_1": 0.0,
    "q4_1": 0.0,
    "span_1": 1.0,
    "swing_1": 100.0,
    "a0_2": 1e12,
    "swing_2": 100.0,
    "gbw_1": 1e15,
    "slew_1": 1e15,
    "t_int_1": 55e-9,
    "en_white_1": 0.0,
    "en_flicker_1": 0.0,
    "comp_offset_v": 0.0,
}


class ModelError(ValueError):
    pass


def _checked_value(name, value, where):
    """Return value as a float or a tuple of floats, or raise naming the parameter."""
    def number(item):
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise ModelError(f"{where}: parameter {name}: value {item!r} is not a number")
        item = float(item)
        if not math.isfinite(item):
            raise ModelError(f"{where}: parameter {name}: value {item!r} is not finite")
        if name in SIGNED:
            return item
        if name in NON_NEGATIVE:
            if item < 0:
                raise ModelError(f"{where}: parameter {name}: value {item!r} is negative")
        elif item <= 0:
            raise ModelError(f"{where}: parameter {name}: value {item!r} must be positive")
        return item

    if name in LISTS:
        if not isinstance(value, (list, tuple)):
            raise ModelError(f"{where}: parameter {name}: value must be a list of {LISTS[name]} numbers")
        if len(value) != LISTS[name]:
            raise ModelError(
                f"{where}: parameter {name}: list of {len(value)} values, need {LISTS[name]}")
        return tuple(number(item) for item in value)
    if isinstance(value, (list, tuple)):
        raise ModelError(f"{where}: parameter {name}: value must be one number, got a list")
    return number(value)


def _checked_entry(name, entry, where):
    """Return (value, unit, source) of one parameter file entry."""
    if name not in UNITS:
        raise ModelError(f"{where}: unknown parameter {name}")
    if not isinstance(entry, dict):
        raise ModelError(f"{where}: parameter {name}: entry must be an object with value, unit and source")
    extra = sorted(set(entry) - ENTRY_KEYS)
    if extra:
        raise ModelError(f"{where}: parameter {name}: unknown field(s) {', '.join(extra)}")
    for key in ("value", "unit", "source"):
        if key not in entry:
            raise ModelError(f"{where}: parameter {name}: no {key}")
    unit, source = entry["unit"], entry["source"]
    if not isinstance(unit, str) or not unit.strip():
        raise ModelError(f"{where}: parameter {name}: no unit")
    if unit.strip() != UNITS[name]:
        raise ModelError(f"{where}: parameter {name}: unit {unit!r}, expected {UNITS[name]!r}")
    if not isinstance(source, str) or not source.strip():
        raise ModelError(f"{where}: parameter {name}: empty source")
    return _checked_value(name, entry["value"], where), UNITS[name], source.strip()


def _check_gain_curve(values, where):
    """Refuse a gain curve that reaches zero inside the span it was fitted over."""
    span = values["span_1"]
    vo = np.linspace(0.0, span, 1001)
    gain = 1 - values["q2_1"] * vo ** 2 - values["q4_1"] * vo ** 4
    if np.min(gain) <= 0:
        worst = vo[np.argmin(gain)]
        raise ModelError(
            f"{where}: parameters q2_1, q4_1: the gain curve reaches {np.min(gain):.3g} A0 "
            f"at {worst:.3g} V, inside span_1 = {span:g} V")


def _check_names(names, where):
    """Refuse a set of parameters with a name of UNITS missing or a name not in UNITS."""
    missing = [name for name in UNITS if name not in names]
    if missing:
        raise ModelError(f"{where}: missing parameter(s) {', '.join(missing)}")
    unknown = sorted(set(names) - set(UNITS))
    if unknown:
        raise ModelError(f"{where}: unknown parameter(s) {', '.join(unknown)}")


class Parameters:
    """One value, unit and source a parameter, every name of UNITS present."""

    def __init__(self, entries, where="parameters"):
        _check_names(entries, where)
        self._entries = {name: entries[name] for name in UNITS}
        _check_gain_curve({name: entry[0] for name, entry in self._entries.items()}, where)

    @classmethod
    def load(cls, path):
        path = Path(path)
        where = f"parameter file {path}"
        if not path.is_file():
            raise ModelError(f"{where}: no such file")
        try:
            document = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{where}: not valid JSON ({error})") from None
        if not isinstance(document, dict):
            raise ModelError(f"{where}: must hold one JSON object of parameters")

        # check names before values, so that a gap is named first
        _check_names(document, where)
        entries = {name: _checked_entry(name, document[name], where) for name in UNITS}
        return cls(entries, where)

    @classmethod
    def ideal(cls):
        return cls({name: (_checked_value(name, value, "ideal"), UNITS[name], "ideal")
                    for name, value in IDEAL.items()}, "ideal")

    def replace(self, **values):
        entries = dict(self._entries)
        for name, value in values.items():
            if name not in UNITS:
                raise ModelError(f"replace: unknown parameter {name}")
            entries[name] = (_checked_value(name, value, "replace"), UNITS[name], BY_HAND)
        return Parameters(entries, "replace")

    def __getitem__(self, name):
        return self._entries[name][0]

    def unit(self, name):
        return self._entries[name][1]

    def source(self, name):
        return self._entries[name][2]

    def names(self):
        return list(self._entries)

    def lines(self):
        result = []
        for name, (value, unit, source) in self._entries.items():
            if isinstance(value, tuple):
                text = "[" + ", ".join(f"{item:.6g}" for item in value) + "]"
            else:
                text = f"{value:.6g}"
            result.append(f"{name} = {text} {unit}  ({source})")
        return result


@dataclass(frozen=True)
class Coefficients:
    """Loop coefficients and capacitance ratios, each the mean of the two sides' ratios."""
    a1: float
    gr: float
    b2a: float
    b2b: float
    load1: float
    hold1: float
    switched1: float
    load2: float
    weights: tuple

    @property
    def beta1(self):
        return 1.0 / self.load1


def coefficients(params):
    """Loop coefficients from the capacitors of both sides.

    A differential coefficient is the mean of the P and N sides' ratios, which
    holds to first order in the mismatch.
    """
    def mean(ratio):
        return 0.5 * (ratio("p") + ratio("n"))

    def switched(side):
        return params[f"cs1_{side}"] + params[f"cr_{side}"] + sum(params[f"ctrim_{side}"])

    full_scale = params["full_scale_v"]
    weights = tuple(
        mean(lambda side, bit=bit: params[f"ctrim_{side}"][bit] * params["trim_swing_v"]
             / (params[f"cs1_{side}"] * full_scale / 2))
        for bit in range(TRIM_BITS))
    return Coefficients(
        a1=mean(lambda side: params[f"cs1_{side}"] / params[f"ci1_{side}"]),
        gr=mean(lambda side: params[f"cr_{side}"] / params[f"ci1_{side}"]),
        b2a=mean(lambda side: params[f"cs2a_{side}"] / params[f"ci2_{side}"]),
        b2b=mean(lambda side: params[f"cs2b_{side}"] / params[f"ci2_{side}"]),
        load1=mean(lambda side: (params[f"ci1_{side}"] + switched(side) + params["cp1"])
                   / params[f"ci1_{side}"]),
        hold1=mean(lambda side: (params[f"ci1_{side}"] + params["cp1"]) / params[f"ci1_{side}"]),
        switched1=mean(lambda side: switched(side) / params[f"cs1_{side}"]),
        load2=mean(lambda side: (params[f"ci2_{side}"] + params[f"cs2a_{side}"] + params[f"cs2b_{side}"])
                   / params[f"ci2_{side}"]),
        weights=weights,
    )


def code_bits(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < 2 ** TRIM_BITS:
        raise ModelError(f"trim code {code!r} outside 0 .. {2 ** TRIM_BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(TRIM_BITS)]


def trim_of(code, weights):
    """Trim in units of full scale: bits 0 to 4 add, the inverted MSB subtracts when clear."""
    bits = code_bits(code)
    return sum(weights[bit] * bits[bit] for bit in range(TRIM_BITS - 1)) \
        - weights[-1] * (1 - bits[-1])


def ktc_variance(params):
    """Input-referred kT/C variance a cycle, in full scale squared (an estimate).

    Every capacitor whose top plate leaves the summing node (Cs1, Cr and the trim
    array) samples kT C of charge noise in ph1 and again in ph2, on each side.
    """
    per_side = [
        (params[f"cs1_{side}"] + params[f"cr_{side}"] + sum(params[f"ctrim_{side}"]))
        / params[f"cs1_{side}"] ** 2
        for side in ("p", "n")]
    return 2 * BOLTZMANN * params["temp_k"] * sum(per_side) / params["full_scale_v"] ** 2


def ota_white_variance(params):
    """ota1's white noise at the summing node when ph2 ends, in V^2 (an estimate)."""
    return params["en_white_1"] * math.pi / 2 * coefficients(params).beta1 * params["gbw_1"]


def flicker_sequence(rng, n, coefficient, clock_hz=CLOCK_HZ):
    """n samples of noise with one-sided density coefficient / f, bins 1 to n/2 of the run."""
    bins = n // 2 + 1
    frequency = np.arange(bins) * clock_hz / n
    density = np.zeros(bins)
    density[1:] = coefficient / frequency[1:]
    spectrum = (rng.standard_normal(bins) + 1j * rng.standard_normal(bins)) * np.sqrt(n * clock_hz * density / 4)
    if n % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n)


@dataclass
class ModelRun:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    terms: dict
    code: int
    trim: float


def settle(step, tau, slew, time):
    """Part of a step left after slewing and linear settling for the given time."""
    linear = slew * tau
    size = abs(step)
    if size <= linear:
        return step * math.exp(-time / tau)
    slewing = size / slew - tau
    if slewing >= time:
        return step - math.copysign(slew * time, step)
    return math.copysign(linear * math.exp(-(time - slewing) / tau), step)


def simulate(params, x, *, code=NO_TRIM, seed=1, noise=True):
    """Run the loop one clock cycle a sample of x (units of full scale).

    Noise and error models follow Behavioral Analysis of Second Order Sigma-Delta
    Modulator for Low frequency Applications, sections IV (kT/C and OTA noise) and
    V (finite gain, bandwidth, slew rate and saturation). The noise is an estimate,
    because ngspice has no periodic noise analysis to check it against.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ModelError(f"input must be one-dimensional, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ModelError("input holds NaN or infinite values")
    n = x.size
    c = coefficients(params)
    full_scale = params["full_scale_v"]
    trim = trim_of(code, c.weights)

    # draw the noise, input-referred in full scale
    if noise:
        rng = np.random.default_rng(seed)
        ktc = rng.standard_normal(n) * math.sqrt(ktc_variance(params))
        white = rng.standard_normal(n) * math.sqrt(ota_white_variance(params))
        flicker = flicker_sequence(rng, n, params["en_flicker_1"])
        ota = (white + flicker) * c.switched1 / full_scale
    else:
        ktc = np.zeros(n)
        ota = np.zeros(n)

    # first OTA's gain curve, flat beyond the fitted span
    a0, q2, q4, span = params["a0_1"], params["q2_1"], params["q4_1"], params["span_1"]
    gain_at_span = a0 * (1 - q2 * span ** 2 - q4 * span ** 4)

    def gain(vo):
        if abs(vo) >= span:
            return gain_at_span, 0.0
        square = vo * vo
        return a0 * (1 - q2 * square - q4 * square * square), -a0 * vo * (2 * q2 + 4 * q4 * square)

    tau = 1.0 / (2 * math.pi * c.beta1 * params["gbw_1"])
    slew, t_int = params["slew_1"], params["t_int_1"]
    swing_1, swing_2 = params["swing_1"], params["swing_2"]
    a0_2 = params["a0_2"]
    offset = params["comp_offset_v"]
    drive_scale = c.a1 * full_scale
    input_total = (x + trim + ktc + ota).tolist()

    bits = np.empty(n, dtype=np.int8)
    v1_out = np.empty(n)
    v2_out = np.empty(n)
    gain_error = np.empty(n)
    settling_error = np.empty(n)
    clipping_error = np.empty(n)
    v1 = v2 = 0.0
    for k in range(n):
        # decide early in ph1 on the held v2
        y = 1.0 if v2 + offset >= 0 else -1.0

        # second integrator, finite gain, clipped
        v2_next = (v2 * (1 + 1 / a0_2) + c.b2a * v1 - c.b2b * y * full_scale) / (1 + c.load2 / a0_2)
        v2_next = min(max(v2_next, -swing_2), swing_2)

        # first integrator, charge conservation on the summing node
        drive = drive_scale * (input_total[k] - y) - c.gr * v2
        previous_gain, _ = gain(v1)
        held = v1 + c.hold1 * v1 / previous_gain + drive
        target = v1 + drive
        vo = held / (1 + c.load1 / previous_gain)
        for _ in range(NEWTON_LIMIT):
            a, slope = gain(vo)
            residual = vo + c.load1 * vo / a - held
            derivative = 1 + c.load1 * (1 / a - vo * slope / (a * a))
            change = residual / derivative
            vo -= change
            if abs(change) <= 1e-15 * (1 + abs(vo)):
                break
        else:
            raise ModelError(f"cycle {k}: the charge equation of the first integrator did not converge")

        # settle for the rest of ph2, then clip
        reached = vo - settle(vo - v1, tau, slew, t_int)
        clipped = min(max(reached, -swing_1), swing_1)

        gain_error[k] = (vo - target) / drive_scale
        settling_error[k] = (reached - vo) / drive_scale
        clipping_error[k] = (clipped - reached) / drive_scale
        v1, v2 = clipped, v2_next
        bits[k] = int(y)
        v1_out[k] = v1
        v2_out[k] = v2

    terms = {"ktc": ktc, "ota_noise": ota, "gain": gain_error,
             "settling": settling_error, "clipping": clipping_error}
    return ModelRun(bits=bits, v1=v1_out, v2=v2_out, terms=terms, code=int(code), trim=trim)


def tone(n, tone_bin, amplitude_dbfs, lead_in=0):
    """Coherent sine in units of full scale, amplitude_dbfs relative to a full-scale sine.

    lead_in cycles of the same sine go before the n coherent ones.
    """
    if int(n) != n or n <= 0:
        raise ModelError(f"tone length must be a positive integer, got {n!r}")
    if int(tone_bin) != tone_bin or not 0 < tone_bin < n / 2:
        raise ModelError(f"tone bin {tone_bin!r} outside 1 .. {n // 2 - 1}")
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(-lead_in, int(n)) / n)


@dataclass
class SndrRun:
    sndr_db: float
    signal_dbfs: float
    bits: np.ndarray
    term_db: dict
    run: ModelRun
    result: object


def term_power(sequence, noise_bins):
    """In-band power of an injected sequence over the SNDR's own noise bins."""
    return float(np.sum(power_spectrum(sequence)[list(noise_bins)]))


def sndr_run(params, *, seed=1, n=16384, tone_bin=41, amplitude_dbfs=-6.0, noise=True):
    """SNDR of one tone run, and each error term's in-band power below the signal.

    The run starts from reset and drops LEAD_IN cycles before its window, as the
    transistor benches do (RST for 8 cycles and 40 more).
    """
    x = tone(n, tone_bin, amplitude_dbfs, lead_in=LEAD_IN)
    run = simulate(params, x, seed=seed, noise=noise)
    bits = run.bits[LEAD_IN:]
    result = sndr(bits, OSR, tone_bin)

    # rate each term from its own sequence, never from a difference of SNDRs
    term_db = {}
    for name, sequence in run.terms.items():
        power = term_power(sequence[LEAD_IN:], result.noise_bins)
        term_db[name] = 10 * math.log10(result.signal_power / power) if power > 0 else math.inf
    return SndrRun(sndr_db=float(result.sndr_db), signal_dbfs=float(result.signal_dbfs),
                   bits=bits, term_db=term_db, run=run, result=result)
