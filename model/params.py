# ============================================================================
# params.py  loop gains and the sequencer's constants
# ============================================================================

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]

RTL_PACKAGE = "logic/pll_ctrl_pkg.sv"
RTL_LINE = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(-?\d+)\s*;\s*$")
RTL_NAMES = ("START_WAIT_CYCLES", "COUNT_WINDOW_CYCLES", "COUNT_TARGET", "COUNT_TOLERANCE",
             "LOCK_WINDOW_CYCLES", "HANDOVER_QUIET_WINDOWS", "LOCKED_QUIET_WINDOWS",
             "LOSS_FLAGGED_WINDOWS", "SAR_BIT_CYCLES", "WATCHDOG_CYCLES", "ACQUIRE_LIMIT_CYCLES")


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------

class BandTable:
    """VCO frequency against band code and VCTRL, fitted in tank capacitance.

    Every point obeys 1/f^2 = a0 + a1 band + a2 band^2 + g(VCTRL), with g a natural cubic spline
    through the VCTRL levels of the table (values within 20 mV count as one level), zero at the first
    of them and straight beyond the last. The bank adds capacitance by code and the varactor by
    voltage, so two or three measured bands carry the others. The loop's gain is the slope of g at
    the lock point, which chords between levels 0.5 V apart read 20 % low.

    A pin (band, VCTRL, frequency, slope) is a point measured on the band in use: the table is moved
    and g is scaled about that VCTRL so that the band runs at that frequency with that slope there.
    A curve carried over from another band and read before the VCO settled came out 5 to 16 % under
    the band's own settled slope, so away from the pin the table is trusted only for its shape.
    """

    def __init__(self, points, pin=None):
        points = np.array(points, dtype=float)
        if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
            raise ParameterError("a band table needs rows of (band, vctrl, frequency), three or more")
        if not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
            raise ParameterError("band table frequencies must be finite and positive")
        self.points = points
        bands, volts, hertz = points.T
        self.grid = self._levels(volts)
        order = min(2, np.unique(bands).size - 1)
        columns = [bands ** power for power in range(order + 1)]
        for volt in self.grid[1:]:
            columns.append(self._hat(volts, volt))
        matrix = np.column_stack(columns)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ParameterError("the band table does not fix every coefficient of its fit")
        solution = np.linalg.lstsq(matrix, 1.0 / hertz ** 2, rcond=None)[0]
        self.band_coefficients = solution[:order + 1]
        self.varactor = np.concatenate([[0.0], solution[order + 1:]])
        self.offset_hz = 0.0
        self.pin = None
        self._curve = self._spline(self.varactor)
        self.residual_hz = float(np.max(np.abs(self.frequency(bands, volts) - hertz)))
        if pin is not None:
            self._pin(*pin)

    def _pin(self, band, vctrl, hertz, slope):
        """Scales g about vctrl to the slope, then moves every band so that band meets hertz there."""
        carried = float(self.kvco(band, vctrl))
        if not (np.isfinite(slope) and slope > 0 and carried > 0):
            raise ParameterError(f"band table: a pin slope of {slope / 1e6:.1f} MHz/V against "
                                 f"{carried / 1e6:.1f} MHz/V carried over cannot be applied")
        centre = float(self._evaluate(self._curve, np.asarray(vctrl, dtype=float)))
        self.varactor = centre + slope / carried * (self.varactor - centre)
        self._curve = self._spline(self.varactor)
        self.offset_hz = hertz - float(self.frequency(band, vctrl))
        self.pin = (band, vctrl, hertz, slope)

    @staticmethod
    def _levels(volts, merge=0.02):
        """VCTRL levels of the table, with values closer than merge volts taken as one."""
        levels = []
        for volt in np.sort(volts):
            if levels and volt - levels[-1][-1] < merge:
                levels[-1].append(volt)
            else:
                levels.append([volt])
        return np.array([np.mean(group) for group in levels])

    def _hat(self, volts, node):
        """Spline weight of one grid node."""
        values = np.zeros(self.grid.size)
        values[np.flatnonzero(self.grid == node)[0]] = 1.0
        return self._interpolate(volts, values)

    def _spline(self, values):
        """Cubic pieces (c3, c2, c1, c0) in volts from each level, with a straight piece either side."""
        grid = self.grid
        if grid.size == 1:
            pieces = np.array([[0.0, 0.0, 0.0, values[0]]])
        elif grid.size == 2:
            slope = (values[1] - values[0]) / (grid[1] - grid[0])
            pieces = np.array([[0.0, 0.0, slope, values[0]]])
        else:
            spline = CubicSpline(grid, values, bc_type="natural")
            pieces = spline.c.T
        first = [0.0, 0.0, pieces[0, 2], values[0]]
        last = [0.0, 0.0, float(np.polyval(np.polyder(pieces[-1]), grid[-1] - grid[max(grid.size - 2, 0)]))
                if grid.size > 1 else 0.0, values[-1]]
        starts = np.concatenate([[-np.inf], grid[:max(grid.size - 1, 1)], [grid[-1]]])
        origins = np.concatenate([[grid[0]], grid[:max(grid.size - 1, 1)], [grid[-1]]])
        return starts, origins, np.vstack([first, pieces, last])

    def _evaluate(self, curve, volts):
        starts, origins, pieces = curve
        index = np.searchsorted(starts, volts, side="right") - 1
        x = volts - origins[index]
        c3, c2, c1, c0 = pieces[index].T
        return ((c3 * x + c2) * x + c1) * x + c0

    def _interpolate(self, volts, values):
        return self._evaluate(self._spline(values), np.asarray(volts, dtype=float))

    def frequency(self, band, vctrl):
        band = np.asarray(band, dtype=float)
        inverse_square = sum(coefficient * band ** power for power, coefficient in enumerate(self.band_coefficients))
        inverse_square = inverse_square + self._evaluate(self._curve, np.asarray(vctrl, dtype=float))
        return 1.0 / np.sqrt(inverse_square) + self.offset_hz

    def kvco(self, band, vctrl, step=1e-3):
        return (self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step)

    def shifted(self, offset_hz):
        """The same table with every frequency moved by offset_hz."""
        moved = self.points.copy()
        moved[:, 2] += offset_hz
        if self.pin is None:
            return BandTable(moved)
        band, vctrl, hertz, slope = self.pin
        return BandTable(moved, pin=(band, vctrl, hertz + offset_hz, slope))

    def pinned(self, band, vctrl, hertz, slope):
        """The same points pinned at (band, vctrl) to a measured frequency and slope."""
        return BandTable(self.points, pin=(band, vctrl, hertz, slope))


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParams:
    f_ref: float                 # Hz
    ratio: int                   # VCO periods per reference period (helper divider)
    bands: BandTable
    amplitude_v: float           # sampler's held differential amplitude A
    pump_charge_per_volt: float  # gm times pump pulse width, C/V
    pump_charge_max: float       # charge per cycle where the gm pair runs out of tail, C
    # The helper's pulse is the UPD or DND width at half swing, as pfd_dz drives the pump. The pump
    # takes its current from the bias block, and each figure is taken at the lock point's VCTRL.
    icp_up: float                # helper pump currents, A, from the charge between two pulse widths
    icp_down: float
    dead_zone_s: float           # half-width D of the no-pulse window
    helper_offset_s: float       # helper error o at the sampler's lock point
    r_ohm: float
    c1_f: float
    c2_f: float
    vmid: float
    vdd: float
    min_pulse_up_s: float = 0.0  # narrower helper pulses move no charge through the pump
    min_pulse_down_s: float = 0.0
    lost_up_s: float = 0.0       # pulse width less the pump's charge over its current; negative where
    lost_down_s: float = 0.0     # the up pump's stretch after UPD falls gives more than it loses
    flag_margin_up_s: float = 0.0    # error past the dead zone at which HELPER_FLAG sets, UP and DN
    flag_margin_down_s: float = 0.0
    # The sampler's switching pulls the tank by an amount that depends on where it samples, the
    # varactor's channels make part of K_vco follow VCTRL late, and the pump's mirrors carry part of
    # the previous period's held voltage into this period's charge.
    pull_per_s: float = 0.0          # fractional VCO frequency per second of sampler lag at the lock point
    kvco_lag_fraction: float = 0.0   # share of the settled K_vco that follows VCTRL through a lag
    kvco_lag_s: float = 0.0          # time constant of that lag
    pump_memory: float = 0.0         # share of the previous period's held voltage in the pump's charge
    vctrl_min: float = 0.4       # guaranteed VCTRL window
    vctrl_max: float = 1.4
    source: str = "typed-in design values"
    corner: str = "tt"
    extra: dict = field(default_factory=dict)

    @property
    def f_target(self):
        return self.ratio * self.f_ref

    def shifted(self, offset_hz):
        """A copy whose VCO runs offset_hz faster in every band, for start-error sweeps."""
        return replace(self, bands=self.bands.shifted(offset_hz))

    def kvco(self, band, vctrl=None):
        return float(self.bands.kvco(band, self.vmid if vctrl is None else vctrl))

    def nearest_band(self, f_ref=None, vctrl=None):
        """Band whose frequency at vctrl (VMID by default) is nearest ratio times f_ref."""
        target = self.ratio * (f_ref or self.f_ref)
        hertz = self.bands.frequency(np.arange(16), self.vmid if vctrl is None else vctrl)
        return int(np.argmin(np.abs(hertz - target)))


def nominal():
    """Typical-corner gains typed in from the design's first-cut targets.

    The band table is a 2 nH tank with 26 fF a band step and a varactor of -62 fF/V, which puts band 7.5
    at 3.2 GHz at VMID with about 34 MHz a band and 80 MHz/V. The flag trips where the least pulse
    leaves the PFD.
    """
    inductance, centre, step, varactor = 2e-9, 1.2368e-12, 26.3e-15, -61.9e-15
    points = []
    for band in (0, 5, 10, 15):
        for vctrl in (0.4, 0.9, 1.4):
            capacitance = centre + (band - 7.5) * step + (vctrl - 0.9) * varactor
            points.append((band, vctrl, 1 / (2 * np.pi * np.sqrt(inductance * capacitance))))
    return LoopParams(
        f_ref=200e6, ratio=16, bands=BandTable(points),
        amplitude_v=0.6, pump_charge_per_volt=0.2e-3 * 0.5e-9, pump_charge_max=30e-6 * 0.5e-9,
        icp_up=0.8e-3, icp_down=0.8e-3, dead_zone_s=80e-12, helper_offset_s=10e-12,
        min_pulse_up_s=20e-12, min_pulse_down_s=20e-12, flag_margin_up_s=20e-12, flag_margin_down_s=20e-12,
        r_ohm=4e3, c1_f=40e-12, c2_f=2.5e-12, vmid=0.9, vdd=1.8)


def typical():
    """Typical-corner gains of the design, typed in from the model bench's printed figures at tt.

    Every value comes from the model bench run lead/model_tt of the work on the loop at 4 MHz
    (commit b23feb6, schematic, 2026-12-23) at tt, with the degenerated gm pump at 20.5 kOhm and C1 of
    35 pF. The resistor was raised to 25 kOhm after that run, so the set's pump gain is about a fifth
    above the design's and its crossover 4.9 MHz. The
    band table is pinned at the settled lock point of band 6, and the pump's and helper's figures are
    taken at its VCTRL of 0.910 V, as the bench itself does. The flag trips at the margins that the
    bench's flag fixture measured beyond D.
    """
    # Band table
    points = [
        (7,  0.412, 3.1239e9),
        (7,  0.655, 3.1366e9),
        (7,  0.900, 3.1650e9),
        (7,  1.143, 3.1859e9),
        (7,  1.388, 3.2084e9),
        (0,  0.900, 3.4201e9),
        (3,  0.900, 3.3017e9),
        (11, 0.900, 3.0412e9),
        (15, 0.900, 2.9315e9),
    ]
    bands = BandTable(points).pinned(6, 0.90992, 3.2e9, 118.37e6)
    return LoopParams(
        f_ref=200e6, ratio=16, bands=bands,

        # Sampler and gm pump
        amplitude_v          = 1.6264,
        pump_charge_per_volt = 0.034742e-12,
        pump_charge_max      = 40.599e-15,

        # Helper PFD and pump
        icp_up               = 0.79136e-3,
        icp_down             = 0.82319e-3,
        dead_zone_s          = 40.756e-12,
        helper_offset_s      = 9.381e-12,
        min_pulse_up_s       = 74.875e-12,
        min_pulse_down_s     = 26.918e-12,
        lost_up_s            = -9.208e-12,
        lost_down_s          = -32.798e-12,
        flag_margin_up_s     = 30.963e-12,
        flag_margin_down_s   = 33.0e-12,

        # Filter
        r_ohm                = 3.9992e3,
        c1_f                 = 35.541e-12,
        c2_f                 = 2.476e-12,

        vmid=0.9, vdd=1.8, source="model bench at tt, run lead/model_tt of the work on the loop at 4 MHz",
        corner="tt")


# ----------------------------------------------------------------------------
# Sequencer constants from the RTL package
# ----------------------------------------------------------------------------

def rtl_constants(path=RTL_PACKAGE):
    """Every 'localparam int NAME = VALUE;' of the package, as {NAME: VALUE}.

    A line that names a localparam in any other form is an error rather than a silent skip.
    """
    path = Path(path)
    if not path.is_absolute() and not path.is_file():
        path = ROOT / path
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    constants = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        code = line.split("//")[0]
        if "localparam" not in code:
            continue
        found = RTL_LINE.match(code)
        if not found:
            raise ParameterError(f"{path}:{number}: unreadable localparam line {line.strip()!r}")
        name, value = found[1], int(found[2])
        if name in constants:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        constants[name] = value
    missing = [name for name in RTL_NAMES if name not in constants]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return constants
