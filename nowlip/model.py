"""NOWLIP's behavioural model: the two biquads, the tuning DAC, the replica and the calibration loop.

Every parameter comes from block runs at one corner (benches/model.py makes them and fits this
model to them). The terms follow the account of Cs in the calibration loop's documentation:

    gm_rep_ss = Cs * fclk * (1 + chord) * (1 + droop) * (1 + remainder)         (balance)
    gm_main   = 8 * ratio * gm_rep(i_main)                                        (replica to main)
    i_rep     = i_main - u                                                        (half LSB)

and the filter is two identical biquads, each a two-integrator loop of four gm cells:

    (s C1 + G + go1) v1   = G vin - G vout + in1
    (s C2 + go2)     vout = G v1 + in2,          G = gm exp(-s Cx / gm)

The cell's excess delay Cx/gm is that of an inner node whose charging transconductance scales
with the cell's own, so it shrinks as the code raises the tail current.
"""

import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .measure import MeasureError, f3db, group_delay, group_delay_variation

F_CLK = 100e6
# tap difference that drives the replica and charges Cs
DRIVE = 0.050
# one bit's decision integrates eight cycles in this order of drive polarities
DRIVE_ORDER = (+1, -1, -1, +1, +1, -1, -1, +1)
CODES = 64
BITS = 6
# the main cells' Gm is eight replicas
MAIN_TO_REPLICA = 8
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A block result that the model cannot use."""


def _positive(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)) or np.any(np.asarray(value) <= 0):
            raise ModelError(f"{name} must be positive and finite, got {value}")


# The filter

@dataclass(frozen=True)
class Biquad:
    """One biquad, per side: each cell's gm, the node capacitances, the output conductances, the excess-delay capacitance."""

    gm: float
    c1: float
    c2: float
    go1: float = 0.0
    go2: float = 0.0
    cx: float = 0.0

    def __post_init__(self):
        _positive("gm, C1 and C2", self.gm, self.c1, self.c2)
        if min(self.go1, self.go2, self.cx) < 0:
            raise ModelError("output conductances and excess delay cannot be negative")

    @property
    def tau(self):
        return self.cx / self.gm

    def cell_gm(self, s):
        return self.gm * np.exp(-s * self.tau)

    def denominator(self, s):
        g = self.cell_gm(s)
        return (s * self.c1 + g + self.go1) * (s * self.c2 + self.go2) + g * g

    def response(self, frequency):
        """vout/vin."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        g = self.cell_gm(s)
        return g * g / self.denominator(s)

    def noise_gains(self, frequency):
        """vout per unit current injected into node 1 and into node 2."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        d = self.denominator(s)
        return self.cell_gm(s) / d, (s * self.c1 + self.cell_gm(s) + self.go1) / d

    @property
    def f0(self):
        """Natural frequency of the ideal loop (no go, no delay)."""
        return self.gm / (2 * np.pi * np.sqrt(self.c1 * self.c2))

    @property
    def q(self):
        """Quality factor of the ideal loop: the damping cell on node 1 gives omega0/Q = gm/C1."""
        return np.sqrt(self.c1 / self.c2)


def cascade(stages, frequency):
    response = np.ones(np.shape(frequency), dtype=complex)
    for stage in stages:
        response = response * stage.response(frequency)
    return response


# Currents and transconductances

@dataclass(frozen=True)
class Dac:
    """A binary DAC leg: a fixed current and six bit currents, each with its own error."""

    base: float
    bits: tuple

    def __post_init__(self):
        if len(self.bits) != BITS:
            raise ModelError(f"a DAC leg has {BITS} bit currents, got {len(self.bits)}")
        _positive("the DAC's currents", self.base, *self.bits)

    def current(self, code):
        code = np.asarray(code)
        if np.any((code < 0) | (code >= CODES)):
            raise ModelError(f"code outside 0 to {CODES - 1}")
        return self.base + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(self.bits))

    @classmethod
    def fit(cls, codes, currents):
        """Least-squares base and bit currents of a leg from its current at each code."""
        codes = np.asarray(codes, dtype=int)
        currents = np.asarray(currents, dtype=float)
        if codes.size < BITS + 1 or codes.size != currents.size:
            raise ModelError("a DAC fit needs a current at seven codes or more")
        design = np.column_stack([np.ones(codes.size)] + [(codes >> bit) & 1 for bit in range(BITS)])
        solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
        return cls(float(solution[0]), tuple(float(value) for value in solution[1:]))

    def lsb(self):
        return self.bits[0]

    def with_errors(self, unit_sigma, rng):
        """A mismatch draw: each bit of 2^(k+1) half-LSB units, and the base, carry independent unit errors."""
        unit = self.lsb() / 2
        base_units = self.base / unit
        bits = tuple(weight * (1 + rng.normal(0, unit_sigma) / np.sqrt(2 ** (k + 1))) for k, weight in enumerate(self.bits))
        return replace(self, base=self.base * (1 + rng.normal(0, unit_sigma) / np.sqrt(base_units)), bits=bits)


@dataclass(frozen=True)
class GmLaw:
    """gm against tail-leg current: ln gm = a + b ln I + c (ln I)^2, fitted to block runs."""

    coefficients: tuple

    def __call__(self, current):
        _positive("a current", current)
        x = np.log(current)
        a, b, c = self.coefficients
        return np.exp(a + b * x + c * x * x)

    @classmethod
    def fit(cls, currents, gms):
        currents = np.asarray(currents, dtype=float)
        gms = np.asarray(gms, dtype=float)
        if currents.size < 3 or currents.size != gms.size:
            raise ModelError("a gm law needs three points or more")
        _positive("currents and gm", currents, gms)
        c, b, a = np.polyfit(np.log(currents), np.log(gms), 2)
        return cls((float(a), float(b), float(c)))


# The calibration loop

@dataclass(frozen=True)
class Loop:
    """The switched-capacitor reference, the integrator, the comparator and the search.

    droop, remainder and integrator are the account's relative terms (Cs's sampled tap over the
    replica's mean drive; what Cs delivers beyond that, from switches and settling; what the
    integrator and its reset add before the comparator); offset_residue is the share of the
    replica's offset charge that the drive order leaves on the plates (first-order cancelled,
    the rest from charge sharing at each swap).
    """

    cs: float
    cint: float
    droop: float
    remainder: float
    integrator: float = 0.0
    fclk: float = F_CLK
    drive: float = DRIVE
    replica_offset: float = 0.0
    comparator_offset: float = 0.0
    offset_residue: float = 0.0
    order: tuple = DRIVE_ORDER

    def __post_init__(self):
        _positive("Cs, Cint, fclk and the drive", self.cs, self.cint, self.fclk, self.drive)

    @property
    def target(self):
        """The replica's small-signal gm at which the balance holds, with chord compression of zero."""
        return self.cs * self.fclk * (1 + self.droop) * (1 + self.remainder) * (1 + self.integrator)

    def plate_voltage(self, gm_chord):
        """Differential integrator output after one decision's cycles (positive: the replica is slower than Cs)."""
        period = 1 / self.fclk
        charge = 0.0
        for polarity in self.order:
            replica = gm_chord * (polarity * self.drive + self.replica_offset) * period
            capacitor = polarity * self.target * self.drive * period
            # the integrator commutes with the drive, so the signal adds and the offset alternates
            charge += polarity * (capacitor - replica)
        offset = self.offset_residue * gm_chord * self.replica_offset * period * len(self.order)
        return (charge - offset) / self.cint

    def keeps(self, gm_chord):
        """The comparator's decision: keep the trial bit when the replica is still slower."""
        return self.plate_voltage(gm_chord) - self.comparator_offset > 0

    def search(self, gm_chord_at_code):
        """Successive approximation from the top bit; gm_chord_at_code(code) is the replica's chord gm there."""
        code = 0
        for bit in reversed(range(BITS)):
            trial = code + (1 << bit)
            if self.keeps(gm_chord_at_code(trial)):
                code = trial
        return code


# The assembled model

@dataclass(frozen=True)
class Nowlip:
    """NOWLIP at one corner, fitted to block runs there."""

    main_dac: Dac
    replica_dac: Dac
    main_gm: GmLaw          # one main pair's gm against the main leg current (the replica-to-main
                            # ratio is main_gm over eight replica_gm at the same leg current)
    replica_gm: GmLaw       # the replica's small-signal gm against its own leg current
    chord: GmLaw            # the replica's chord gm at the drive against its own leg current
    biquad: Biquad          # the fitted biquad, whose gm is replaced by main_gm at each code
    loop: Loop
    half_lsb: bool = True   # the replica's leg half an LSB low while the search runs
    cell_noise: float = 0.0  # one cell's differential input-referred noise density, V^2/Hz
    tracking_error: float = 0.0  # a mismatch draw's main gm against eight replicas, relative
    replica_in_loop: float = 1.0  # the replica's chord gm in the loop over its lone block's

    def replica_leg(self, code):
        current = self.replica_dac.current(code)
        return current if self.half_lsb else current + self.main_dac.lsb() / 2

    def cell_gm(self, code):
        """One filter cell's gm at a code."""
        return (1 + self.tracking_error) * self.main_gm(self.main_dac.current(code))

    def stage(self, code):
        return replace(self.biquad, gm=float(self.cell_gm(code)))

    def response(self, code, frequency):
        stage = self.stage(code)
        return cascade((stage, stage), frequency)

    def tone(self, code, frequency, amplitude, time):
        """Steady-state differential output for a differential input amplitude sin(2 pi f t)."""
        response = complex(self.response(code, np.array([frequency]))[0])
        return amplitude * abs(response) * np.sin(2 * np.pi * frequency * np.asarray(time) + np.angle(response))

    def calibrate(self):
        return self.loop.search(lambda code: float(self.replica_in_loop * self.chord(self.replica_leg(code))))

    def bandwidth(self, code, frequency):
        return f3db(frequency, self.response(code, frequency))

    def group_delay_variation(self, code, frequency):
        return group_delay_variation(frequency, self.response(code, frequency))

    def output_noise(self, code, frequency):
        """Differential output noise density, V^2/Hz: three cells on each node 1, one on each node 2."""
        if self.cell_noise <= 0:
            raise ModelError("no cell noise density was fitted")
        stage = self.stage(code)
        current = self.cell_noise * stage.gm ** 2
        first, second = stage.noise_gains(frequency)
        own = current * (3 * np.abs(first) ** 2 + np.abs(second) ** 2)
        return own * np.abs(stage.response(frequency)) ** 2 + own


def integrated_noise(frequency, density):
    """rms of a density integrated over the sweep (trapezoids)."""
    return float(np.sqrt(np.trapezoid(density, frequency)))


def fit_biquad(frequency, responses, gms, start=(1e-12, 3e-12, 10e-6, 10e-6, 0.2e-12)):
    """C1, C2, go1, go2 and Cx that fit two-biquad responses at several gm.

    responses holds one measured cascade response per entry of gms, the cell's gm that the block
    runs give at each fit code. Each parameter is fitted as the logarithm of its ratio to start,
    so all stay positive; the error is the log magnitude and the phase over the passband, up to
    the highest -3 dB frequency. Above it the cells' further poles take over, which five
    parameters cannot follow, and a wider band trades passband error for stopband error.
    Returns a Biquad of unit gm holding the rest, and the rms error.
    """
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    if len(responses) != len(gms) or not responses:
        raise ModelError("one response a gm is needed")
    _positive("the fit's start", *start)
    limit = max(f3db(frequency, response) for response in responses)
    band = frequency <= limit
    start = np.asarray(start, dtype=float)

    def residual(logs):
        c1, c2, go1, go2, cx = start * np.exp(logs)
        errors = []
        for gm, response in zip(gms, responses):
            stage = Biquad(gm, c1, c2, go1, go2, cx)
            ratio = cascade((stage, stage), frequency[band]) / response[band]
            errors += [np.log(np.abs(ratio)), np.angle(ratio)]
        return np.concatenate(errors)

    result = least_squares(residual, np.zeros(start.size), method="lm")
    if not result.success:
        raise ModelError(f"the biquad fit did not converge: {result.message}")
    c1, c2, go1, go2, cx = start * np.exp(result.x)
    return Biquad(1.0, float(c1), float(c2), float(go1), float(go2), float(cx)), float(np.sqrt(np.mean(result.fun ** 2)))


# Fitted models on disk

PARTS = {"main_dac": Dac, "replica_dac": Dac, "main_gm": GmLaw, "replica_gm": GmLaw, "chord": GmLaw, "biquad": Biquad,
         "loop": Loop}


def save(nowlip, path, **about):
    """Write a fitted model, and what it was fitted to, as JSON."""
    Path(path).write_text(json.dumps({"about": about, "model": asdict(nowlip)}, indent=1) + "\n")


def load(path):
    """A fitted model written by save, and what it was fitted to."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; make model CORNER=... writes it")
    try:
        data = json.loads(path.read_text())
        fields = dict(data["model"])
        for name, kind in PARTS.items():
            part = dict(fields[name])
            for key, value in part.items():
                if isinstance(value, list):
                    part[key] = tuple(value)
            fields[name] = kind(**part)
        return Nowlip(**fields), data["about"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path} does not hold a fitted model: {error}") from None


__all__ = ["save", "load", "Biquad", "Dac", "GmLaw", "Loop", "Nowlip", "ModelError", "cascade", "fit_biquad", "integrated_noise",
           "group_delay", "group_delay_variation", "f3db", "MeasureError"]
