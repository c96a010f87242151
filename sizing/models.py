"""Models of the sizing study."""

import math


class ModelError(ValueError):
    """Inputs a model cannot use."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} is not a positive number")


# offset

def sample_error(samples):
    """Relative standard error of a sigma estimated from SAMPLES normal samples."""
    if samples < 2:
        raise ModelError(f"a sigma needs at least 2 samples, got {samples}")
    return 1 / math.sqrt(2 * (samples - 1))


def pair_sigma_limit(total_mv, latch_share):
    """The input pair's part of the offset sigma when the latch takes LATCH_SHARE of the variance."""
    _positive(total_mv=total_mv)
    if not 0 <= latch_share < 1:
        raise ModelError(f"latch share {latch_share} is not in 0 .. 1")
    return total_mv * math.sqrt(1 - latch_share)


def latch_sigma_limit(total_mv, latch_share, gain):
    """The latch input pair's own offset sigma allowed, at the latch, for a pre-amp GAIN."""
    _positive(total_mv=total_mv, gain=gain)
    if not 0 < latch_share < 1:
        raise ModelError(f"latch share {latch_share} is not in 0 .. 1")
    return gain * total_mv * math.sqrt(latch_share)


def design_sigma(limit_mv, samples):
    """The sigma to size for, one standard error of a SAMPLES estimate under LIMIT_MV."""
    _positive(limit_mv=limit_mv)
    return limit_mv / (1 + sample_error(samples))


def gate_area(avt_mv_um, sigma_mv):
    """W L of one device for a pair whose threshold mismatch has the given sigma."""
    _positive(avt_mv_um=avt_mv_um, sigma_mv=sigma_mv)
    return (avt_mv_um / sigma_mv) ** 2


def finger_width(area_um2, l_um, fingers, grid_um=0.005):
    """The finger width, rounded up onto the grid, that gives AREA_UM2 over FINGERS fingers."""
    _positive(area_um2=area_um2, l_um=l_um, fingers=fingers, grid_um=grid_um)
    steps = math.ceil(area_um2 / (fingers * l_um) / grid_um - 1e-9)
    return round(steps * grid_um, 6)


def pelgrom_sigma(avt_mv_um, area_um2):
    _positive(avt_mv_um=avt_mv_um, area_um2=area_um2)
    return avt_mv_um / math.sqrt(area_um2)


# supply floor and headroom

def supply_floor(vthp, vthn, vdd):
    """VDD_min = |Vthp| + 1.5 Vthn of the paper, and the margin to VDD."""
    _positive(vthp=vthp, vthn=vthn, vdd=vdd)
    vdd_min = vthp + 1.5 * vthn
    return {"vdd_min": vdd_min, "margin_v": vdd - vdd_min, "margin_pct": 100 * (vdd - vdd_min) / vdd}


def headroom(vdd, vcm, vthp_in, tail_drop):
    """VDD - Vcm - |Vthp,in| - the drop across M5 and the limiters: the pair's overdrive."""
    _positive(vdd=vdd, vcm=vcm, vthp_in=vthp_in)
    if tail_drop < 0:
        raise ModelError(f"tail drop {tail_drop} V is negative")
    return vdd - vcm - vthp_in - tail_drop


# energy: the paper's eq. 5, 6 and 7

def eq5(c_f, vdd, vthp):
    """Energy of the limited pre-amp per comparison: 2 C VDD (VDD - |Vthp|)."""
    _positive(c_f=c_f, vdd=vdd, vthp=vthp)
    return 2 * c_f * vdd * (vdd - vthp)


def eq6(c_f, vdd):
    """Energy of the conventional pre-amp per comparison: 2 C VDD^2."""
    _positive(c_f=c_f, vdd=vdd)
    return 2 * c_f * vdd ** 2


def eq7(vthp, vdd):
    """The pre-amp's saving in percent: 100 |Vthp| / VDD."""
    _positive(vthp=vthp, vdd=vdd)
    return 100 * vthp / vdd


def model_ratio(energy_conv, energy_lim, c_f, vdd, vthp):
    """The simulated saving over eq. 6 minus eq. 5, that is over 2 C VDD |Vthp|."""
    _positive(c_f=c_f, vdd=vdd, vthp=vthp)
    return (energy_conv - energy_lim) / (2 * c_f * vdd * vthp)


def predicted_saving(e5, e6, other):
    """The whole block's saving in percent, when both tails spend OTHER outside the pre-amp."""
    _positive(e5=e5, e6=e6)
    if not (isinstance(other, (int, float)) and math.isfinite(other) and other >= 0):
        raise ModelError(f"energy outside the pre-amp {other!r} is not zero or a positive number")
    return 100 * (e6 - e5) / (e6 + other)


# delay: t0 + t_latch, re-derived for the latch inputs in series below the latch

def delay(c_o1, c_latch, i_tail, gm_in, vthn, i_latch, gm_lin, gm_latch, vthp_latch, vdd, vid,
          c_clock, i_clock, c_out, i_out):
    """Seconds from the clock edge to the outputs VDD/2 apart, with its parts.

    t_clock: the clock inverter pulls the tail's gate half way down. t_charge: O1 rises
    to Vthn on half the tail current. t_fall: O1 goes on rising at that rate and the latch
    inputs, in saturation from Vthn, take the latch nodes down by the cross-coupled PMOS's
    |Vth|; their current grows with the square of O1 - Vthn, so the charge with the cube
    of the time. t_latch: regeneration from the imbalance the O1 difference has set up by
    then. t_out: the output inverter takes its load half way up."""
    _positive(c_o1=c_o1, c_latch=c_latch, i_tail=i_tail, gm_in=gm_in, vthn=vthn, i_latch=i_latch,
              gm_lin=gm_lin, gm_latch=gm_latch, vthp_latch=vthp_latch, vdd=vdd, vid=vid,
              c_clock=c_clock, i_clock=i_clock, c_out=c_out, i_out=i_out)
    t_clock = c_clock * vdd / 2 / i_clock
    rate = i_tail / 2 / c_o1
    t_charge = vthn / rate
    k_latch = gm_lin ** 2 / (4 * i_latch)
    t_fall = (3 * c_latch * vthp_latch / (k_latch * rate ** 2)) ** (1 / 3)
    dv_o1 = gm_in * vid * (t_charge + t_fall) / c_o1
    dv0 = vthp_latch * gm_lin * dv_o1 / i_latch
    t_latch = 0.0 if dv0 >= vdd / 2 else c_latch / gm_latch * math.log(vdd / 2 / dv0)
    t_out = c_out * vdd / 2 / i_out
    total = t_clock + t_charge + t_fall + t_latch + t_out
    return {"t_clock": t_clock, "t_charge": t_charge, "t_fall": t_fall, "t_latch": t_latch, "t_out": t_out,
            "total": total, "dv_o1": dv_o1, "dv0": dv0, "gain": dv_o1 / vid}


# latch primitive's limits

def latch_tau_limit(delay_limit_ns, delay_ns, tau_ns, vdd, dv0):
    """The latch's regeneration time constant, ns, that spends the whole of the delay's
    margin at a corner: t_latch = tau ln((VDD/2) / dV0) may grow by the limit less the delay."""
    _positive(delay_limit_ns=delay_limit_ns, delay_ns=delay_ns, tau_ns=tau_ns, vdd=vdd, dv0=dv0)
    if delay_ns > delay_limit_ns:
        raise ModelError(f"the delay {delay_ns} ns is over its limit {delay_limit_ns} ns already")
    if dv0 >= vdd / 2:
        raise ModelError(f"an imbalance of {dv0} V needs no regeneration at VDD {vdd} V")
    return tau_ns + (delay_limit_ns - delay_ns) / math.log(vdd / 2 / dv0)


# picks

def worst(values, key, highest=True):
    """The entry of VALUES (name -> dict) whose KEY is highest (or lowest)."""
    if not values:
        raise ModelError("nothing to pick from")
    pick = max if highest else min
    name = pick(values, key=lambda n: values[n][key])
    return name, values[name][key]


def margins(delay_ns, delay_limit_ns, energy_fj, energy_limit_fj):
    """Relative margins of the delay and the energy to their limits."""
    _positive(delay_ns=delay_ns, delay_limit_ns=delay_limit_ns, energy_fj=energy_fj,
              energy_limit_fj=energy_limit_fj)
    return {"delay": 1 - delay_ns / delay_limit_ns, "energy": 1 - energy_fj / energy_limit_fj}


def pick_tail(candidates, aim=0.15):
    """The tail width X and the rows it was picked for. CANDIDATES maps X to its margins
    {"delay": m, "energy": m}. A row that no X meets is left out of the pick; the least X
    that meets AIM on every other row is taken, else the X whose smallest margin on them
    is largest."""
    if not candidates:
        raise ModelError("no tail width to pick from")
    rows = sorted({row for margins in candidates.values() for row in margins})
    reachable = [row for row in rows if any(candidates[x][row] >= 0 for x in candidates)]
    if not reachable:
        raise ModelError("no tail width meets any row")

    def least(x):
        return min(candidates[x][row] for row in reachable)

    meeting = [x for x in candidates if least(x) >= aim]
    if meeting:
        return min(meeting), reachable, True
    return max(candidates, key=lambda x: (least(x), -x)), reachable, False
