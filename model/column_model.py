"""Crossing time, code, gain error, residual FPN and sense-node noise of the Salpix column."""

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK = 1e-6
FULL_SCALE = 256
LAST_EDGE = 255  # the row's last look sees edges up to 255 us into the count; a later one reads 255
NO_EDGE = 255


class ModelError(Exception):
    pass


# PARAMETERS
def scaled(figures, scale, prefix=""):
    """Each field's value from its printed figure, scale giving the figure's name and unit by field."""
    values = {}
    for field, (name, unit) in scale.items():
        key = prefix + name
        if key not in figures:
            raise ModelError(f"no figure {key}")
        try:
            values[field] = float(figures[key]) * unit
        except (TypeError, ValueError):
            raise ModelError(f"figure {key} is {figures[key]!r}, not a number") from None
    return values


@dataclass(frozen=True)
class Parameters:
    k: float  # C_ramp / C_SN
    a: float  # ramp step at the count start (V)
    s: float  # ramp slope at the count start (V/s)
    c_sn: float  # sense-node capacitance over the count (F)
    i_leak: float = 0.0  # mean sense-node leakage over the count (A)
    v_inj: float = 0.0  # SN below V_T after the reset opens (V)
    dv_trip: float = 0.0  # SN below V_T where col reaches V_inv, (V_inv - V_T) / A_v (V)
    dv_miller: float = 0.0  # M_cmp's drain swing from release to trip through C_gd, referred to SN (V)
    droop: float = 0.0  # the slope's loss per volt of ramp fall, s(V) = s (1 - droop (A - V)) (1/V)
    lead: float = 1e-6  # photocurrent integrates from the reset release, this long before the count start (s)

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
        for name in ("k", "a", "s", "c_sn"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)}")
        if self.lead < 0 or self.i_leak < 0:
            raise ModelError("lead and i_leak can't be negative")

    @classmethod
    def from_figures(cls, figures, prefix=""):
        """Parameters from printed figures, in the bench's units (fF, pA, mV, V/s, us)."""
        scale = {"k": ("k", 1), "a": ("ramp_step_v", 1), "s": ("slope_v_per_s", 1), "c_sn": ("c_sn_ff", 1e-15),
                 "i_leak": ("i_leak_pa", 1e-12), "v_inj": ("v_inj_mv", 1e-3), "dv_trip": ("dv_trip_mv", 1e-3),
                 "dv_miller": ("dv_miller_mv", 1e-3), "droop": ("droop_per_v", 1)}
        return cls(**scaled(figures, scale, prefix))

    def figures(self, prefix=""):
        return {prefix + "k": self.k, prefix + "ramp_step_v": self.a, prefix + "slope_v_per_s": self.s,
                prefix + "c_sn_ff": self.c_sn * 1e15, prefix + "i_leak_pa": self.i_leak * 1e12,
                prefix + "v_inj_mv": self.v_inj * 1e3, prefix + "dv_trip_mv": self.dv_trip * 1e3,
                prefix + "dv_miller_mv": self.dv_miller * 1e3, prefix + "droop_per_v": self.droop}


def plan_parameters():
    """The plan's column: C_ramp 10 fF on 23 fF, a 0.6 V ramp over 256 us, no injection, infinite gain."""
    return Parameters(k=10 / 23, a=0.6, s=0.6 / 256e-6, c_sn=23e-15, lead=0.0)


# CROSSING AND CODE
HORIZON = 300e-6  # latest crossing searched for, past the row's last look
BISECTIONS = 60


def fall(tau, s, droop):
    """Ramp fall tau after the count start, for a slope that loses droop per volt of fall."""
    tau = np.asarray(tau, dtype=float)
    rate = s * droop
    small = np.abs(rate * tau) < 1e-9
    safe = np.where(small, 1.0, droop)
    return np.where(small, s * tau, -np.expm1(-rate * tau) / safe)


def margin(tau, light, k, a, s, droop, c_sn, i_leak, v_inj, dv_trip, dv_miller, lead):
    """SN above its trip level tau after the count start (V)."""
    discharge = (light + i_leak) / c_sn
    return k * (a - fall(tau, s, droop)) - v_inj + dv_trip + dv_miller - discharge * (tau + lead)


def solve(light, **values):
    """Crossing times by bisection, element by element; inf where SN is still above its trip level at HORIZON."""
    light = np.asarray(light, dtype=float)
    if np.any(~np.isfinite(light)) or np.any(light < 0):
        raise ModelError("light must be finite and not negative")
    shape = np.broadcast(light, *values.values()).shape
    low, high = np.zeros(shape), np.full(shape, HORIZON)
    start = margin(low, light, **values)
    end = margin(high, light, **values)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = margin(middle, light, **values) > 0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    # already high at the count start: how long before it, on the slope at the start
    speed = values["k"] * values["s"] + (light + values["i_leak"]) / values["c_sn"]
    result = np.where(start <= 0, start / speed, (low + high) / 2)
    return np.where(end > 0, np.inf, result)


def crossing(params, light):
    """Time from the count start to pwm's rising edge (s); negative when pwm is already high at the start."""
    return solve(light, k=params.k, a=params.a, s=params.s, droop=params.droop, c_sn=params.c_sn, i_leak=params.i_leak,
                 v_inj=params.v_inj, dv_trip=params.dv_trip, dv_miller=params.dv_miller, lead=params.lead)


def code(crossing_time):
    """The sequencer's code for pwm rising crossing_time after the count start.

    pwm is sampled on each clock edge and the synchroniser latency is taken off, so an edge
    between n and n + 1 us reads n. A pixel already high at the count start reads 0."""
    t = np.asarray(crossing_time, dtype=float) / CLOCK
    if np.any(np.isnan(t)):
        raise ModelError("crossing time is not a number")
    clocks = np.ceil(np.clip(t, -1, LAST_EDGE + 1)) - 1
    result = np.where(t <= 0, 0, np.where(t > LAST_EDGE, NO_EDGE, clocks))
    return result.astype(int)


def codes(params, light):
    return code(crossing(params, light))


def ideal_crossing(light, params=None):
    """The ideal law t_x = k A / (k s + I / C_SN) with the plan's values."""
    plan = params or plan_parameters()
    return plan.k * plan.a / (plan.k * plan.s + np.asarray(light, dtype=float) / plan.c_sn)


def gain_error_pct_fs(params, light):
    """Crossing time against the ideal law, in % of the 256 us full scale."""
    return 100 * (crossing(params, light) - ideal_crossing(light)) / (FULL_SCALE * CLOCK)


def agreement_pct_fs(model_codes, column_codes):
    """Largest code difference over the levels, in % of full scale."""
    model_codes, column_codes = np.asarray(model_codes), np.asarray(column_codes)
    if model_codes.shape != column_codes.shape or model_codes.size == 0:
        raise ModelError(f"{model_codes.size} model codes against {column_codes.size} column codes")
    return 100 * float(np.max(np.abs(model_codes - column_codes))) / FULL_SCALE


# RESIDUAL FPN
# The kit's mismatch (sg13g2_moslv_mod_mismatch.lib, capacitors_mod_mismatch.lib): delvto and factuo
# of each lv MOS instance over sqrt(m W L in um2), and cap_cmim's C over sqrt(W L in um2).
NMOS_VTH, PMOS_VTH = 3.9e-3, 2.2e-3  # V um
NMOS_BETA, PMOS_BETA = 0.005, 0.0033  # um
CMIM_C = 0.01  # um
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9  # F/m2, the lv nMOS's toxo in sg13g2_moslv_mod.lib


@dataclass(frozen=True)
class Sizes:
    """Drawn sizes that the kit's mismatch figures are applied to: gate areas m W L summed over a
    group's devices and cap_cmim plate areas in um2, and col_out's coupling capacitor in F."""
    c_ramp: float  # the pixel's cap_cmim from ramp to SN
    c_r: float  # ramp_gen's ramp capacitor
    reset: float  # M_rst1, the pixel's reset device on SN
    comparator: float  # M_cmp
    vbp_diode: float  # col_bias's diode on vbp
    branch: float  # col_bias's branch from vbp to vbn, every string
    vbn_diode: float  # col_bias's diode on vbn
    sink: float  # ramp_gen's sink, every device of its stack
    switch: float  # col_out's auto-zero switch on x
    c_couple: float  # col_out's coupling capacitor from col to x (F)

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"drawn size {field.name} is {value!r}, not a positive number")

    def figures(self):
        return {f"drawn_{field.name}_um2": getattr(self, field.name) for field in fields(self) if field.name != "c_couple"} \
            | {"drawn_c_couple_ff": self.c_couple * 1e15}


@dataclass(frozen=True)
class Spreads:
    """Sigma of each parameter: per pixel, and per column for the ramp slope and col_out.

    col_out stores col while the pixel is in reset and trips when col is back there, so M_cmp's
    threshold leaves the trip level and acts through the leakage alone."""
    k_rel: float  # C_ramp, per pixel
    v_inj: float  # V, per pixel
    i_leak: float  # A, per pixel, for a threshold one sigma up
    dv_trip_column: float  # V, col_out's switch charge on x, referred to SN
    s_rel: float  # per column

    SCALE = {"k_rel": ("sigma_k_pct", 1e-2), "v_inj": ("sigma_v_inj_mv", 1e-3), "i_leak": ("sigma_i_leak_pa", 1e-12),
             "dv_trip_column": ("sigma_dv_trip_column_mv", 1e-3), "s_rel": ("sigma_slope_pct", 1e-2)}

    @classmethod
    def from_figures(cls, figures):
        """Spreads from the model bench's printed sigmas; a sign is not printed, so a spread comes back positive."""
        values = scaled(figures, cls.SCALE)
        for field, (name, _) in cls.SCALE.items():
            if not math.isfinite(values[field]) or values[field] < 0:
                raise ModelError(f"figure {name} is {figures[name]!r}, not a spread")
        return cls(**values)

    def figures(self):
        return {name: abs(getattr(self, field)) / unit for field, (name, unit) in self.SCALE.items()}


def nmos_vth(area):
    return NMOS_VTH / math.sqrt(area)


def pmos_vth(area):
    return PMOS_VTH / math.sqrt(area)


def mirror_current(gm_over_id, vth_sigma, beta_sigma):
    """Current mismatch of a mirror device: its threshold through gm/I, and its current factor."""
    return math.hypot(gm_over_id * vth_sigma, beta_sigma)


def kit_spreads(params, sizes, gm_over_id_sink, gm_over_id_mirror, gain_trip, leak_per_volt):
    """Spreads from the kit's mismatch figures on the drawn sizes.

    The gm/I of the mirror devices, col's gain at the trip and the leakage's slope against V_SN come
    from block runs."""
    k_rel = CMIM_C / math.sqrt(sizes.c_ramp)

    # injection: half of M_rst1's channel charge follows its threshold
    v_inj = 0.5 * sizes.reset * 1e-12 * OXIDE / params.c_sn * nmos_vth(sizes.reset)

    # M_cmp's threshold moves the leakage
    i_leak = leak_per_volt * nmos_vth(sizes.comparator)

    # col_out's switch: half its channel charge lands on x, and col must move that charge over Cc to
    # bring x back, whatever x's own capacitance; SN follows through the comparator's gain
    x_charge = 0.5 * sizes.switch * 1e-12 * OXIDE * nmos_vth(sizes.switch)
    dv_trip_column = x_charge / sizes.c_couple / gain_trip

    # slope: the vbp diode against the vbn branch, then the vbn diode against the sink
    pmos = lambda area: mirror_current(gm_over_id_mirror, pmos_vth(area), PMOS_BETA / math.sqrt(area))
    nmos = lambda area: mirror_current(gm_over_id_sink, nmos_vth(area), NMOS_BETA / math.sqrt(area))
    branch = math.hypot(pmos(sizes.vbp_diode), pmos(sizes.branch))
    sink = math.hypot(nmos(sizes.vbn_diode), nmos(sizes.sink))
    capacitor = CMIM_C / math.sqrt(sizes.c_r)
    s_rel = math.sqrt(branch ** 2 + sink ** 2 + capacitor ** 2)
    return Spreads(k_rel, v_inj, i_leak, dv_trip_column, s_rel)


def draw(params, spreads, pixels, columns, seed):
    """Parameters of a pixels by columns array with fixed-seed mismatch: arrays of shape (pixels, columns)."""
    rng = np.random.default_rng(seed)
    shape = (pixels, columns)
    pixel = lambda: rng.standard_normal(shape)
    column = lambda: np.broadcast_to(rng.standard_normal((1, columns)), shape)
    return {
        "k": params.k * (1 + spreads.k_rel * pixel()),
        "v_inj": params.v_inj + spreads.v_inj * pixel(),
        "i_leak": np.maximum(params.i_leak + spreads.i_leak * pixel(), 0.0),
        "dv_trip": params.dv_trip + spreads.dv_trip_column * column(),
        "s": params.s * (1 + spreads.s_rel * column()),
    }


def array_crossing(params, sample, light):
    return solve(light, k=sample["k"], a=params.a, s=sample["s"], droop=params.droop, c_sn=params.c_sn,
                 i_leak=sample["i_leak"], v_inj=sample["v_inj"], dv_trip=sample["dv_trip"], dv_miller=params.dv_miller,
                 lead=params.lead)


def fpn_pct_fs(params, spreads, light, samples=2000, seed=1):
    """Sigma of the crossing time over columns of one pixel each, in % of full scale."""
    times = array_crossing(params, draw(params, spreads, 1, samples, seed), light)
    return 100 * float(np.std(times)) / (FULL_SCALE * CLOCK)


# NOISE
def noise(params, temp_c, gm_cmp, gm_pol, c_col, a_v, gamma=2 / 3):
    """Sense-node noise (V rms): reset kT/C, and the comparator's thermal noise referred to SN.

    The reset part is kT/C_SN. The comparator's channel noise, (gm_cmp + gm_pol) at col, is
    integrated over col's own pole and divided by the gain squared."""
    if min(gm_cmp, c_col, a_v) <= 0 or gm_pol < 0:
        raise ModelError("gm_cmp, c_col and a_v must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    v_reset = math.sqrt(kt / params.c_sn)
    v_cmp = math.sqrt(gamma * kt * (1 + gm_pol / gm_cmp) / (a_v * c_col))
    return {"v_reset": v_reset, "v_cmp": v_cmp, "v_sense": math.hypot(v_reset, v_cmp)}
