"""Error model of the channel, with its parameters taken from block runs.

A window of interval T puts a charge Q(T) on the top plate: the zero window's
own charge, then the cell's current along the ramp for T,

    dQ/dt = I(code, V) * C(V) / (C(V) + Cout(V)),    V = V(Q),

where I(code, V) is the cell's current into a plate held at V, C(V) the top
plate's capacitance as the window sees it, and Cout(V) the cell's own
output capacitance, which takes its share of the current as the plate ramps.
Once the window closes, the switched-off cell's drain hangs on the plate as
Coff(V), so the search sees the window's charge less what Coff takes from the
window's end level Vend to VCM,

    Qnet = Q - Qoff(VCM) + Qoff(Vend).

The SAR search then moves charge Wk onto the plate for each bit k at VREFP,
starting from mid-scale, and keeps a bit where the plate stays below the
comparator's threshold. The comparator's input is off the plate through the
window and joins it for the search, taking a charge Qj from it by the time the
plate is back at VCM. The threshold is the charge Qcm that takes the plate
from reset to VCM, plus Qj, plus the offset times the plate's capacitance at
VCM with the comparator joined, Cs. The code is the complement of
the register, so with binary weights of one step q

    code = floor((Qnet + (511 q - Qcm - Qj) - Voff Cs) / q) + 1, within 0 and 1023.

The comparator's threshold need not be the same at every strobe: a kick on
VCM that has not recovered, or a preamplifier that has not settled from the
last decision, moves it. The decision on bit k is taken against its own
threshold

    Qth(k) = Qcm + Qj + Voff Cs + d(k) q,

where d(k) is zero by default, so that the edge of code e, decided by the
lowest set bit k of e, lies at Qth(k) + (e - 512) q. A raised d(9) moves the
edge of 512 up, which widens code 511 and narrows 512 by the same amount.
The code-edge bench measures d(k) against d(9) at the major transitions.

Time noise adds the cell's, the reset's kT/C, the kT/C of the comparator's
held VCM, the comparator's and the window's in power.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from .trim import TARGET, Point, ratio, trim
from .waves import SimulationError

PERIOD = 31.25e-9
BITS = 10
MID_SCALE = 1 << (BITS - 1)
FULL_SCALE = (1 << BITS) - 1

# points of the charge grid on which the window law is integrated
LAW_POINTS = 4000


def _rising(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{name}: not a finite record of three points or more")
    if np.any(np.diff(values) <= 0):
        raise SimulationError(f"{name}: does not rise throughout")
    return values


def trim_share(codes, code):
    """The two codes run on either side of a trim code, and the code's share
    of the way between them in the trim ratio."""
    codes = sorted(codes)
    upper = next((k for k in codes[1:] if k >= code), codes[-1])
    lower = codes[codes.index(upper) - 1]
    return lower, upper, (ratio(code) - ratio(lower)) / (ratio(upper) - ratio(lower))


def deciding_bit(code):
    """Bit whose decision separates code - 1 from code: the lowest set bit."""
    if not 0 < code <= FULL_SCALE:
        raise SimulationError(f"code {code} has no lower edge")
    return (code & -code).bit_length() - 1


def bit_terms(thresholds):
    """Per-bit thresholds d(k) in codes, bit 0 first, zero when not given."""
    if thresholds is None:
        return np.zeros(BITS)
    terms = np.asarray(thresholds, dtype=float)
    if terms.shape != (BITS,) or not np.all(np.isfinite(terms)):
        raise SimulationError("per-bit thresholds: not ten finite values")
    return terms


def edge_thresholds(positions):
    """Thresholds against bit 9's that a set of code edges resolve.

    positions maps codes to their lower edges in any unit of charge. One code
    is the mean width between the lowest and highest edges decided by bit 0,
    and the threshold behind the edge of code e, in codes, is how far it
    stands from the edge of 512 moved by e - 512 codes. Returns the code's
    width and the threshold of every edge but 512's.
    """
    if MID_SCALE not in positions:
        raise SimulationError("the edges leave out code 512, the reference")
    codes = sorted(positions)
    values = np.array([positions[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError("an edge is not a finite number")
    if np.any(np.diff(values) < 0):
        raise SimulationError("edges fall as the code rises")
    lowest = [code for code in codes if deciding_bit(code) == 0]
    if len(lowest) < 2:
        raise SimulationError("fewer than two edges decided by bit 0")
    step = (positions[lowest[-1]] - positions[lowest[0]]) / (lowest[-1] - lowest[0])
    if not step > 0:
        raise SimulationError("the edges decided by bit 0 have no spread")
    reference = positions[MID_SCALE]
    return step, {code: (positions[code] - reference) / step - (code - MID_SCALE)
                  for code in codes if code != MID_SCALE}


def measured_bit_terms(measured, array=None):
    """Per-bit thresholds d(k), bit 0 first, from the code-edge bench's.

    measured maps codes to the thresholds that their edges resolve, as
    edge_thresholds gives them. With the array's model, the thresholds its
    own edges would show are taken off first, so that its weights are not
    counted twice. Bits with several edges take their mean, and a bit
    without one is interpolated in bit order between its neighbours; bit 9
    is the reference and stays at zero.
    """
    if not measured:
        raise SimulationError("no measured thresholds")
    measured = {int(code): float(value) for code, value in measured.items()}
    if not all(np.isfinite(value) for value in measured.values()):
        raise SimulationError("a measured threshold is not a finite number")
    if MID_SCALE in measured:
        raise SimulationError("code 512 is the reference and has no threshold of its own")
    if array is not None:
        _, own = edge_thresholds({code: array.edge(code) for code in [*measured, MID_SCALE]})
        measured = {code: value - own[code] for code, value in measured.items()}
    by_bit = {BITS - 1: 0.0}
    for bit in {deciding_bit(code) for code in measured}:
        if bit == BITS - 1:
            raise SimulationError("an edge other than 512's is decided by bit 9")
        by_bit[bit] = float(np.mean([value for code, value in measured.items() if deciding_bit(code) == bit]))
    known = sorted(by_bit)
    return np.interp(np.arange(BITS), known, [by_bit[bit] for bit in known])


@dataclass
class Cell:
    """Cell current into a plate held at each level, at the trim codes run,
    its output capacitance switched on and its drain's switched off."""
    levels: np.ndarray
    currents: dict
    output_capacitance: np.ndarray
    off_capacitance: np.ndarray = None

    def __post_init__(self):
        self.levels = _rising(self.levels, "cell levels")
        if len(self.currents) < 2:
            raise SimulationError("the cell was run at fewer than two trim codes")
        for code, current in self.currents.items():
            current = np.asarray(current, dtype=float)
            if current.shape != self.levels.shape or np.any(current <= 0):
                raise SimulationError(f"cell current at trim code {code}: missing or not positive")
            self.currents[code] = current
        self.output_capacitance = np.asarray(self.output_capacitance, dtype=float)
        if self.output_capacitance.shape != self.levels.shape or np.any(self.output_capacitance < 0):
            raise SimulationError("cell output capacitance: missing or negative")
        if self.off_capacitance is None:
            self.off_capacitance = np.zeros(self.levels.shape)
        self.off_capacitance = np.asarray(self.off_capacitance, dtype=float)
        if self.off_capacitance.shape != self.levels.shape or np.any(self.off_capacitance < 0):
            raise SimulationError("switched-off cell capacitance: missing or negative")
        steps = 0.5 * (self.off_capacitance[1:] + self.off_capacitance[:-1]) * np.diff(self.levels)
        self._off_charge = np.concatenate(([0.0], np.cumsum(steps)))

    def current(self, code, level):
        """Current at any trim code, linear in the trim ratio between the codes run."""
        lower, upper, share = trim_share(self.currents, code)
        at_lower = np.interp(level, self.levels, self.currents[lower])
        at_upper = np.interp(level, self.levels, self.currents[upper])
        return at_lower + share * (at_upper - at_lower)

    def capacitance(self, level):
        return np.interp(level, self.levels, self.output_capacitance)

    def off_charge(self, level):
        """Charge the switched-off cell holds against its lowest level."""
        return np.interp(level, self.levels, self._off_charge)


@dataclass
class Array:
    """Top plate's charge against its level from reset, the charge each bit
    moves from VREFN to VREFP, and the charge and capacitance that the
    comparator's input adds at VCM once it joins the plate."""
    levels: np.ndarray
    charges: np.ndarray
    weights: np.ndarray
    vcm: float
    joined: float = 0.0
    joined_capacitance: float = 0.0

    def __post_init__(self):
        self.levels = _rising(self.levels, "array levels")
        self.charges = _rising(self.charges, "array charges")
        if self.levels.shape != self.charges.shape:
            raise SimulationError("array levels and charges differ in length")
        self.weights = np.asarray(self.weights, dtype=float)
        if self.weights.shape != (BITS,) or np.any(self.weights <= 0):
            raise SimulationError("array weights: not ten positive charges")
        if not self.levels[0] < self.vcm < self.levels[-1]:
            raise SimulationError(f"the charge run does not reach vcm ({self.vcm} V)")

    def charge_at(self, level):
        return np.interp(level, self.levels, self.charges)

    def level_at(self, charge):
        return np.interp(charge, self.charges, self.levels)

    def capacitance(self, level):
        return np.interp(level, self.levels, np.gradient(self.charges, self.levels))

    @property
    def step(self):
        """Charge of one code, the full scale over 1023."""
        return float(self.weights.sum()) / FULL_SCALE

    @property
    def threshold(self):
        return float(self.charge_at(self.vcm)) + self.joined

    def search_capacitance(self):
        """The plate's capacitance at VCM with the comparator joined."""
        return float(self.capacitance(self.vcm)) + self.joined_capacitance

    def dac(self, register):
        """Charge of a register's bits at VREFP, bit 9 first in weights."""
        register = np.asarray(register)
        total = np.zeros(register.shape)
        for position, weight in enumerate(self.weights):
            total = total + weight * ((register >> (BITS - 1 - position)) & 1)
        return total

    def convert(self, charge, offset=0.0, thresholds=None):
        """Codes of the search for window charges, with the comparator's
        offset in V and the per-bit thresholds d(k) in codes, bit 0 first."""
        charge = np.atleast_1d(np.asarray(charge, dtype=float))
        threshold = self.threshold + offset * self.search_capacitance()
        terms = bit_terms(thresholds) * self.step
        start = float(self.dac(MID_SCALE))
        register = np.full(charge.shape, MID_SCALE, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            above = charge + self.dac(register) - start > threshold + terms[bit]
            register = np.where(above, register & ~(1 << bit), register)
            if bit:
                register = register | (1 << (bit - 1))
        return (~register) & FULL_SCALE

    def edge(self, code, offset=0.0, thresholds=None):
        """Charge at which the search goes from code - 1 to code."""
        if not 0 < code <= FULL_SCALE:
            raise SimulationError(f"code {code} has no lower edge")
        threshold = self.threshold + offset * self.search_capacitance()
        term = bit_terms(thresholds)[deciding_bit(code)] * self.step
        return threshold + term + float(self.dac(MID_SCALE) - self.dac((1 << BITS) - code))

    def placement_codes(self):
        """Codes that VCM's place adds to a zero charge."""
        return (float(self.weights.sum() - self.weights[0]) - self.threshold) / self.step

    def lsb_half_error(self):
        """Weight of the lsb half against 31/32 of one msb unit, in codes;
        zero when the bridge carries Cu + CpL/31."""
        unit = self.weights[BITS - 6]
        return (float(self.weights[BITS - 5:].sum()) - 31 * unit / 32) / self.step


@dataclass
class Window:
    """A zero window's charge into the array and its width, at the trim codes
    run. The stop path's excess follows the cell's current, so both are taken
    linear in the trim ratio between codes, not scaled with the current."""
    charges: dict
    widths: dict

    def __post_init__(self):
        if len(self.charges) < 2 or set(self.charges) != set(self.widths):
            raise SimulationError("zero window: run at fewer than two trim codes")
        for code in self.charges:
            if not self.charges[code] > 0 or not 0 < self.widths[code] < PERIOD:
                raise SimulationError(f"zero window at trim code {code}: no charge, or a width outside one period")

    @staticmethod
    def _between(table, code):
        lower, upper, share = trim_share(table, code)
        return table[lower] + share * (table[upper] - table[lower])

    def charge(self, code):
        return self._between(self.charges, code)

    def width(self, code):
        return self._between(self.widths, code)


@dataclass
class Noise:
    """Time noise of each part, in seconds rms."""
    cell: float
    reset: float
    hold: float
    comparator: float
    window: float

    @property
    def total(self):
        return math.sqrt(self.cell ** 2 + self.reset ** 2 + self.hold ** 2 + self.comparator ** 2 + self.window ** 2)


@dataclass
class Channel:
    """The whole law. Without a window, a zero interval puts no charge on the
    plate, which shifts every code of a period by the zero window's charge
    and leaves their widths as they are."""
    cell: Cell
    array: Array
    window: Window = None
    offset: float = 0.0
    noise: Noise = None
    thresholds: np.ndarray = None
    _laws: dict = field(default_factory=dict, repr=False)

    def law(self, code):
        """Interval against window charge at a trim code, on a fine charge grid."""
        if code not in self._laws:
            start = 0.0 if self.window is None else self.window.charge(code)
            stop = float(self.array.charges[-1])
            if not start < stop:
                raise SimulationError("the zero window's charge is beyond the charge run")
            charge = np.linspace(start, stop, LAW_POINTS)
            level = self.array.level_at(charge)
            plate = self.array.capacitance(level)
            rate = self.cell.current(code, level) * plate / (plate + self.cell.capacitance(level))
            inverse = 1.0 / rate
            interval = np.concatenate(([0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(charge))))
            self._laws[code] = (interval, charge)
        return self._laws[code]

    def charge(self, interval, code):
        times, charges = self.law(code)
        interval = np.asarray(interval, dtype=float)
        if np.any(interval < 0) or np.any(interval > times[-1]):
            raise SimulationError(f"an interval is outside the charge run's reach ({times[-1]:.4g} s)")
        return np.interp(interval, times, charges)

    def net(self, charge):
        """A window's charge as the search sees it, with the switched-off
        cell's drain taken from the window's end level to VCM."""
        end = self.array.level_at(charge)
        return charge - self.cell.off_charge(self.array.vcm) + self.cell.off_charge(end)

    def code(self, interval, code):
        return self.array.convert(self.net(self.charge(interval, code)), self.offset, self.thresholds)

    def point(self, code):
        zero, full = self.code([0.0, PERIOD], code)
        return Point(code, int(zero), int(full))

    def trim(self, target=TARGET):
        """The production procedure run on the model."""
        return trim(self.point, target)

    def noise_codes(self, code):
        """Time noise in codes of the span at a trim code."""
        if self.noise is None:
            raise SimulationError("the model has no noise parts")
        return self.noise.total * self.point(code).span / PERIOD
