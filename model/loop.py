# ============================================================================
# loop.py  sampled loop model, one step per reference period
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

# Gauss-Legendre nodes on [0, 1] for the VCO phase over one period
GAUSS_NODES = (1 - np.array([0.8611363116, 0.3399810436, -0.3399810436, -0.8611363116])) / 2
GAUSS_WEIGHTS = np.array([0.3478548451, 0.6521451549, 0.6521451549, 0.3478548451]) / 2


@dataclass(frozen=True)
class Cycle:
    time_s: float          # reference edge that opens the period
    f_vco_hz: float        # mean VCO frequency over the period
    phase_error_s: float   # VCO zero crossing after the hold instant, wrapped to +-T_vco/2
    helper_error_s: float  # DIV after REFP as the PFD sees it
    helper_pulse: bool     # UPD or DND left the PFD
    helper_flag: bool      # HELPER_FLAG set, by a pulse or a runt
    vctrl_v: float         # at the reference edge, before this period's charge
    sampler_charge_c: float
    helper_charge_c: float


def wrap(value, period):
    """value reduced to [-period/2, period/2)."""
    return value - period * math.floor(value / period + 0.5)


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------

def held_voltage(params, lag_cycles):
    """Sampler output for a VCO lagging the hold instant by lag_cycles VCO periods.

    The sign is the one the pump sees: a late VCO gives a positive voltage, which raises VCTRL.
    """
    return params.amplitude_v * math.sin(2 * math.pi * lag_cycles)


def pump_drive(params, held, previous):
    """Held voltage that the pump acts on, with the share of the previous period's that its mirrors keep."""
    return (1 - params.pump_memory) * held + params.pump_memory * previous


def pull_share(params, lag_cycles):
    """Fractional VCO frequency change from the sampler's pull on the tank at this sampling lag.

    The pull is measured as a slope about the lock point. It is carried as a sine of the lag, which
    has that slope at the lock point and stays bounded over the whole VCO period.
    """
    return params.pull_per_s * math.sin(2 * math.pi * lag_cycles) / (2 * math.pi * params.f_target)


def lagged(times, start, final, drive, tau_filter, tau_lag):
    """First-order lag (tau_lag) of final + drive exp(-t / tau_filter), starting from start."""
    if abs(tau_filter - tau_lag) < 1e-6 * tau_lag:
        return final + np.exp(-times / tau_lag) * (start - final + drive * times / tau_lag)
    share = drive * tau_filter / (tau_filter - tau_lag)
    return final + share * np.exp(-times / tau_filter) + (start - final - share) * np.exp(-times / tau_lag)


def pump_charge(params, volts):
    """Charge per cycle of the gated gm pump, limited by its tail current."""
    limit = params.pump_charge_max
    return limit * math.tanh(params.pump_charge_per_volt * volts / limit)


def helper_pulse_width(params, error_s):
    """Signed width of the helper pump pulse left after the dead zone (positive is UP).

    A pulse narrower than the least one that moves charge through the pump's chains does not pump.
    """
    excess = abs(error_s) - params.dead_zone_s
    smallest = params.min_pulse_up_s if error_s > 0 else params.min_pulse_down_s
    if excess <= 0 or excess < smallest:
        return 0.0
    return math.copysign(excess, error_s)


def helper_flagged(params, error_s):
    """HELPER_FLAG after a period with this error, whether or not a pulse reaches UPD or DND.

    The flag is set from copies of the pump's input chains, and its margins past D come from the flag
    fixture.
    """
    if error_s > 0:
        return error_s > params.dead_zone_s + params.flag_margin_up_s
    return -error_s > params.dead_zone_s + params.flag_margin_down_s


def helper_charge(params, width_s):
    """Charge of one helper pulse: the pump's current over the width it keeps after turning on.

    A negative lost width is a pump that delivers more than its current times the width.
    """
    if width_s > 0:
        return params.icp_up * max(width_s - params.lost_up_s, 0.0)
    if width_s < 0:
        return -params.icp_down * max(-width_s - params.lost_down_s, 0.0)
    return 0.0


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    """VCO, sampler, helper PFD and pumps, and the R-C1 || C2 filter, stepped once a reference period.

    The pump charges arrive as impulses at the hold instant, and the filter is then solved exactly over
    the period. The VCO's lag behind ratio periods per reference period is kept in VCO cycles and is
    never wrapped, so it holds the helper's error as well as the sampler's. The lagging part of K_vco
    follows its own copy of VCTRL, and the pump keeps the previous period's held voltage, which by
    default is the one of the starting lag (previous_phase_s, in seconds, sets another).
    """

    def __init__(self, params, band, vctrl=None, phase_s=0.0, f_ref=None, previous_phase_s=None):
        self.params = params
        self.f_ref = f_ref or params.f_ref
        self.t_ref = 1.0 / self.f_ref
        self.band = band
        start = params.vmid if vctrl is None else vctrl
        self.v1 = start
        self.v2 = start
        self.time_s = 0.0
        self.lag_cycles = phase_s * self.frequency(start)
        self.pfd_slips = 0
        self.v_lagged = start
        previous = self.lag_cycles if previous_phase_s is None else previous_phase_s * self.frequency(start)
        self.previous_held = held_voltage(params, previous)

        total = params.c1_f + params.c2_f
        self.total_c = total
        self.tau = params.r_ohm * params.c1_f * params.c2_f / total

    def frequency(self, vctrl, band=None):
        return float(self.params.bands.frequency(self.band if band is None else band, vctrl))

    def phase_error_s(self):
        f_vco = self.frequency(self.v2)
        return wrap(self.lag_cycles, 1.0) / f_vco

    def helper_error_s(self):
        """Helper error with the PFD's own lost periods taken out, as the tri-state PFD reports it.

        The lost periods come out in VCO cycles (ratio each) before the division by f_vco: after a long
        preset the lag holds about a thousand cycles, and dividing it first would move the error by
        nanoseconds with every percent of f_vco.
        """
        f_vco = self.frequency(self.v2)
        return (self.lag_cycles - self.pfd_slips * self.params.ratio) / f_vco + self.params.helper_offset_s

    def kick(self, phase_s):
        """Delays the VCO by phase_s (a cycle slip is kick(T_vco))."""
        self.lag_cycles += phase_s * self.frequency(self.v2)

    def step(self, band, fll_en, sspd_en, vctrl_preset):
        params = self.params
        self.band = band
        vctrl_edge = self.v2
        phase_error = self.phase_error_s()

        # PFD, which loses one reference period each time the error leaves +-T_ref
        helper_error = self.helper_error_s()
        while abs(helper_error) >= self.t_ref:
            step = math.copysign(1, helper_error)
            self.pfd_slips += step
            helper_error = self.helper_error_s()
        width = helper_pulse_width(params, helper_error)
        flag = width != 0.0 or helper_flagged(params, helper_error)

        # Pump charges at the hold instant
        held = held_voltage(params, self.lag_cycles)
        sampler_q = pump_charge(params, pump_drive(params, held, self.previous_held)) if sspd_en else 0.0
        self.previous_held = held
        helper_q = helper_charge(params, width) if fll_en else 0.0

        if vctrl_preset:
            self.v1 = self.v2 = params.vmid
        else:
            self.v2 = min(max(self.v2 + (sampler_q + helper_q) / params.c2_f, 0.0), params.vdd)

        # Filter relaxes towards the charge-weighted mean, VCO phase over the period
        final = (params.c1_f * self.v1 + params.c2_f * self.v2) / self.total_c
        times = GAUSS_NODES * self.t_ref
        vctrl = final + (self.v2 - final) * np.exp(-times / self.tau)
        hertz = params.bands.frequency(band, vctrl)
        if params.kvco_lag_fraction and params.kvco_lag_s > 0:
            late = lagged(times, self.v_lagged, final, self.v2 - final, self.tau, params.kvco_lag_s)
            hertz = hertz + params.kvco_lag_fraction * (params.bands.frequency(band, late) - hertz)
            self.v_lagged = float(lagged(self.t_ref, self.v_lagged, final, self.v2 - final, self.tau,
                                         params.kvco_lag_s))
        else:
            self.v_lagged = final + (self.v2 - final) * math.exp(-self.t_ref / self.tau)
        cycles = self.t_ref * float(np.sum(GAUSS_WEIGHTS * hertz)) * (1 + pull_share(params, self.lag_cycles))
        decay = math.exp(-self.t_ref / self.tau)
        self.v2 = final + (self.v2 - final) * decay
        self.v1 = final - params.c2_f / params.c1_f * (self.v2 - final)

        self.lag_cycles += params.ratio - cycles
        cycle = Cycle(time_s=self.time_s, f_vco_hz=cycles / self.t_ref, phase_error_s=phase_error,
                      helper_error_s=helper_error, helper_pulse=width != 0.0, helper_flag=flag,
                      vctrl_v=vctrl_edge, sampler_charge_c=sampler_q, helper_charge_c=helper_q)
        self.time_s += self.t_ref
        return cycle
