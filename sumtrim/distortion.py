"""Third-harmonic distortion of the first OTA's gain curve."""

import math
from dataclasses import dataclass

import numpy as np

from sumtrim.model import ModelError, simulate, tone
from sumtrim.spectrum import power_spectrum

CLOCK_HZ = 8e6
POINTS = 2 ** 17
# 197 is prime and 3 x 197 = 591 lies on the resonator's zero, 8 MHz / (128 sqrt 3),
# where the shaped quantization noise is lowest; the tone sits at 12.02 kHz.
TONE_BIN = 197
AMPLITUDE_DBFS = -6.0
NEIGHBOURS = 16
COUNT_MARGIN_DB = 10.0
TOLERANCE_DB = 6.0
SLOPE_SCALES = (1, 10, 100)


class DistortionError(ValueError):
    pass


def _checked(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise DistortionError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise DistortionError(f"{name} = {value!r} is not finite")
    if positive and value <= 0:
        raise DistortionError(f"{name} = {value!r} must be positive")
    return value


@dataclass(frozen=True)
class ClosedForm:
    """Harmonics of the nonlinear term, in volts at the first integrator's output."""
    sin3: float
    cos3: float
    sin5: float
    cos5: float
    a1: float
    amplitude: float
    swing: float

    def thesis_db(self, order=3):
        """Equation 4.22 or 4.23 as the thesis writes it: the harmonic's power in dB re 1 V^2."""
        power = math.hypot(*self._pair(order)) ** 2 / 2
        return 10 * math.log10(power) if power > 0 else -math.inf

    def dbc(self, order=3):
        """The harmonic referred to the modulator input, in dB below the tone."""
        ratio = math.hypot(*self._pair(order)) / (self.a1 * self.amplitude)
        return 20 * math.log10(ratio) if ratio > 0 else -math.inf

    def _pair(self, order):
        if order == 3:
            return self.sin3, self.cos3
        if order == 5:
            return self.sin5, self.cos5
        raise DistortionError(f"no closed form for harmonic {order!r}")


def closed_form(a1, a0, q2, q4, amplitude, tone_cycles):
    """Equations 4.18 to 4.21 of Modeling Harmonic Distortion by the Effect of Finite and
    Nonlinear DC-Gain of the Op-Amp for Switched-Capacitor Sigma-Delta Modulators, chapter 4.

    a1 is Cs1/Ci1, a0 the first OTA's gain at zero output, q2 [1/V^2] and q4 [1/V^4] its
    curve in this project's sign, A(Vo) = a0 (1 - q2 Vo^2 - q4 Vo^4), so the thesis's
    coefficients are -q2 and -q4. amplitude is the tone's differential amplitude in volts
    at the input of the first integrator (full scale times full_scale_v). tone_cycles is
    f / fs. The thesis's band-edge angles 1.5708/OSR and 2 pi/OSR become the tone's own
    omega T / 2 and 2 omega T.

    Two signs differ from the printed equations. The q4 term of 4.19 is added, not
    subtracted, and 4.21 uses the polynomial of 4.20. Both follow from expanding 4.16,
    and the first is also what the thesis's own tables 5.1 to 5.3 were computed with.
    """
    a1 = _checked("a1", a1)
    a0 = _checked("a0", a0)
    q2 = _checked("q2", q2, positive=False)
    q4 = _checked("q4", q4, positive=False)
    amplitude = _checked("amplitude", amplitude)
    tone_cycles = _checked("tone_cycles", tone_cycles)
    if tone_cycles >= 0.5:
        raise DistortionError(f"tone_cycles = {tone_cycles!r} must lie below 0.5")

    # thesis sign and angles
    thesis_q2, thesis_q4 = -q2, -q4
    omega_t = 2 * math.pi * tone_cycles
    cot2 = 1 / math.tan(omega_t / 2) ** 2
    cot4 = cot2 * cot2
    in_phase = 1 - math.cos(2 * omega_t)
    quadrature = math.sin(2 * omega_t)
    scale = a1 / a0

    # third harmonic, 4.18 and 4.19
    cubic = (3 * cot2 - 1) * a1 ** 2 * amplitude ** 3 * thesis_q2 / 16
    fifth_sin = (0.9375 * cot4 + 0.625 * cot2 - 0.3125) * a1 ** 4 * amplitude ** 5 * thesis_q4 / 16
    fifth_cos = (1.5625 * cot4 - 0.625 * cot2 - 0.1875) * a1 ** 4 * amplitude ** 5 * thesis_q4 / 16
    sin3 = scale * (cubic + fifth_sin) * in_phase
    cos3 = scale * (cubic + fifth_cos) * quadrature

    # fifth harmonic, 4.20 and 4.21
    fifth = (0.3125 * cot4 - 0.625 * cot2 + 0.0625) * a1 ** 4 * amplitude ** 5 * thesis_q4 / 16
    sin5 = scale * fifth * in_phase
    cos5 = scale * fifth * quadrature

    # the integrator swing that 4.14 assumes
    swing = a1 * amplitude / (2 * math.sin(omega_t / 2))
    return ClosedForm(sin3=sin3, cos3=cos3, sin5=sin5, cos5=cos5, a1=a1, amplitude=amplitude, swing=swing)


def hd3_closed_form(a1, a0, q2, q4, amplitude, tone_cycles):
    """HD3 in dBc: the thesis's third harmonic divided by a1 and by the tone's amplitude.

    The nonlinear term is a step of the first integrator's output, a1 times an error at
    its input, x - y. In band the loop passes its input with unit gain (z^-2), so the
    harmonic reaches the bitstream at sqrt(A_sin3^2 + A_cos3^2) / a1 volts beside the
    tone's amplitude volts.
    """
    return closed_form(a1, a0, q2, q4, amplitude, tone_cycles).dbc(3)


def hd5_closed_form(a1, a0, q2, q4, amplitude, tone_cycles):
    return closed_form(a1, a0, q2, q4, amplitude, tone_cycles).dbc(5)


@dataclass(frozen=True)
class Harmonic:
    dbc: float
    margin_db: float
    counted: bool
    harmonic_bin: int
    floor_dbfs: float


def harmonic_in_spectrum(power, tone_bin, order=3):
    """Rate one harmonic of a coherent tone in a Hann power spectrum (power_spectrum).

    The tone and the harmonic are each the sum of their bin and its two neighbours.
    The floor is the median bin over NEIGHBOURS bins on each side of the harmonic,
    outside its three bins, and the margin is the harmonic's mean bin over that floor.
    The harmonic is counted when the margin is at least COUNT_MARGIN_DB.
    """
    power = np.asarray(power, dtype=float)
    if power.ndim != 1:
        raise DistortionError(f"power spectrum must be one-dimensional, got shape {power.shape}")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise DistortionError("power spectrum holds negative, NaN or infinite values")
    if int(tone_bin) != tone_bin or tone_bin < 2:
        raise DistortionError(f"tone bin {tone_bin!r} must be an integer of at least 2")
    harmonic_bin = order * int(tone_bin)
    if harmonic_bin + NEIGHBOURS + 1 >= power.size:
        raise DistortionError(
            f"harmonic bin {harmonic_bin} and its {NEIGHBOURS} neighbours do not fit "
            f"a spectrum of {power.size} bins")

    # sum the tone and the harmonic
    tone = float(np.sum(power[tone_bin - 1:tone_bin + 2]))
    harmonic = float(np.sum(power[harmonic_bin - 1:harmonic_bin + 2]))
    if tone <= 0:
        raise DistortionError(f"no tone at bin {tone_bin}")

    # compare with the neighbours' median
    below = power[harmonic_bin - 1 - NEIGHBOURS:harmonic_bin - 1]
    above = power[harmonic_bin + 2:harmonic_bin + 2 + NEIGHBOURS]
    floor = float(np.median(np.concatenate([below, above])))
    if floor <= 0:
        raise DistortionError(f"the bins beside bin {harmonic_bin} hold no power")
    margin = 10 * math.log10(harmonic / 3 / floor) if harmonic > 0 else -math.inf
    dbc = 10 * math.log10(harmonic / tone) if harmonic > 0 else -math.inf
    return Harmonic(dbc=dbc, margin_db=margin, counted=margin >= COUNT_MARGIN_DB,
                    harmonic_bin=harmonic_bin, floor_dbfs=10 * math.log10(floor / 0.5))


def model_hd3(params, *, n=POINTS, tone_bin=TONE_BIN, amplitude_dbfs=AMPLITUDE_DBFS):
    """The model's own HD3 with its noise sources off (Harmonic)."""
    if int(n) != n or n < 1024 or int(n) & (int(n) - 1):
        raise DistortionError(f"{n!r} points is not a power of two of at least 1024")
    if int(tone_bin) != tone_bin or math.gcd(int(tone_bin), int(n)) != 1:
        raise DistortionError(f"tone bin {tone_bin!r} is not an odd integer, so the tone is not coherent")
    run = simulate(params, tone(int(n), int(tone_bin), amplitude_dbfs), noise=False)
    return harmonic_in_spectrum(power_spectrum(run.bits.astype(float)), int(tone_bin), 3)


def closed_form_of(params, *, q2=None, q4=None, n=POINTS, tone_bin=TONE_BIN,
                   amplitude_dbfs=AMPLITUDE_DBFS):
    """The closed form at a parameter set's values, for the same tone as model_hd3.

    q2 and q4 replace the set's own curve when given, so that a curve the model
    refuses can still be predicted.
    """
    a1 = (params["cs1_p"] + params["cs1_n"]) / (params["ci1_p"] + params["ci1_n"])
    amplitude = 10 ** (amplitude_dbfs / 20) * params["full_scale_v"]
    return closed_form(a1, params["a0_1"], params["q2_1"] if q2 is None else q2,
                       params["q4_1"] if q4 is None else q4, amplitude, tone_bin / n)


@dataclass(frozen=True)
class Comparison:
    closed_form_dbc: float
    model_dbc: float
    counted: bool
    margin_db: float
    tolerance_db: float
    miss: bool
    linear_dbc: float
    swing_v: float

    @property
    def verdict(self):
        if self.miss:
            return "miss"
        return "agrees" if self.counted else "not resolved"


def compare_hd3(params, *, tolerance_db=TOLERANCE_DB, n=POINTS, tone_bin=TONE_BIN,
                amplitude_dbfs=AMPLITUDE_DBFS):
    """The closed form against the model's spectrum at one parameter set.

    A counted harmonic misses when the two differ by more than tolerance_db. An
    uncounted one bounds the model's HD3 from above, so the closed form misses only
    when it lies more than tolerance_db over it; otherwise nothing is resolved.
    linear_dbc is the model's reading with q2 and q4 at zero, the part that the loop
    makes without the curve.
    """
    tolerance_db = _checked("tolerance_db", tolerance_db)
    predicted = closed_form_of(params, n=n, tone_bin=tone_bin, amplitude_dbfs=amplitude_dbfs)
    measured = model_hd3(params, n=n, tone_bin=tone_bin, amplitude_dbfs=amplitude_dbfs)
    linear = model_hd3(params.replace(q2_1=0.0, q4_1=0.0), n=n, tone_bin=tone_bin,
                       amplitude_dbfs=amplitude_dbfs)
    closed = predicted.dbc(3)
    if measured.counted:
        miss = abs(closed - measured.dbc) > tolerance_db
    else:
        miss = closed > measured.dbc + tolerance_db
    return Comparison(closed_form_dbc=closed, model_dbc=measured.dbc, counted=measured.counted,
                      margin_db=measured.margin_db, tolerance_db=tolerance_db, miss=miss,
                      linear_dbc=linear.dbc, swing_v=predicted.swing)


@dataclass(frozen=True)
class SlopePoint:
    scale: float
    q2: float
    closed_form_dbc: float
    closed_form_q2_dbc: float
    model: Harmonic | None
    refused: str


def rise_verdict(base, point, tolerance_db=TOLERANCE_DB):
    """Compare the model's rise from base to point with the closed form's.

    An uncounted model reading is an upper bound, so a rise from an uncounted base is
    a lower bound and a rise to an uncounted point an upper bound. Returns "agrees",
    "miss", "not resolved", or "cannot run" when the model refused either point.
    """
    if base.model is None or point.model is None:
        return "cannot run"
    closed = point.closed_form_dbc - base.closed_form_dbc
    model = point.model.dbc - base.model.dbc
    if base.model.counted and point.model.counted:
        return "agrees" if abs(model - closed) <= tolerance_db else "miss"
    if point.model.counted and closed < model - tolerance_db:
        return "miss"
    if base.model.counted and closed > model + tolerance_db:
        return "miss"
    return "not resolved"


def slope_check(params, scales=SLOPE_SCALES, *, n=POINTS, tone_bin=TONE_BIN,
                amplitude_dbfs=AMPLITUDE_DBFS):
    """The closed form and the model at q2 times each scale, q4 as fitted.

    closed_form_q2_dbc is the closed form with q4 at zero, which rises exactly 20 dB a
    decade of q2. A scale that the model refuses (its gain curve reaching zero inside
    the fitted span) keeps the model's reason in refused and no model figure.
    """
    options = {"n": n, "tone_bin": tone_bin, "amplitude_dbfs": amplitude_dbfs}
    points = []
    for scale in scales:
        q2 = params["q2_1"] * scale
        closed = closed_form_of(params, q2=q2, **options).dbc(3)
        closed_q2 = closed_form_of(params, q2=q2, q4=0.0, **options).dbc(3)
        try:
            scaled = params.replace(q2_1=q2)
        except ModelError as error:
            points.append(SlopePoint(scale, q2, closed, closed_q2, None, str(error)))
            continue
        points.append(SlopePoint(scale, q2, closed, closed_q2, model_hd3(scaled, **options), ""))
    return points
