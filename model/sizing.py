#!/usr/bin/env python3
# Flow of "Toward a Minimum-Operating-Voltage Design of DC-DC Charge Pump Circuits for Energy
# Harvesting" (Tokuda and Tanzawa), sections II and III. n V_T stands in for V_T of the MOS diode, and
# the clock is fixed by the ring, so C follows from the solved fC.

import argparse
import math
import pathlib
import sys
import tomllib

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
STARTUP_STEP = 1.02  # S_F growth per start-up iteration
STARTUP_TRIES = 400
ALPHA_TRIES = 100

# INPUT SCHEMA
REQUIRED = {
    "supply": ["vdd", "vpp", "ipp_target"],
    "clock": ["frequency"],
    "device": ["is_per_um", "slope_n", "temp_c", "c_top_per_um", "alpha_b"],
    "capacitor": ["density", "low_factor"],
    "design": ["vth_eff", "width_um"],
    "startup": ["c_load", "i_load", "v_target", "t_max", "frequency", "transfer_fraction"],
}
POSITIVE = {"vdd", "vpp", "ipp_target", "frequency", "is_per_um", "slope_n", "density",
            "low_factor", "width_um", "c_load", "v_target", "t_max", "transfer_fraction"}


class SizingError(ValueError):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"input file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"input file {path} is not valid TOML: {error}") from None
    return check(data)


def check(data):
    params = {}
    for table, keys in REQUIRED.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise SizingError(f"missing table [{table}]")
        for key in keys:
            name = f"{table}.{key}"
            if key not in section:
                raise SizingError(f"missing input {name}")
            value = section[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"input {name} is not a number: {value!r}")
            if key in POSITIVE and value <= 0:
                raise SizingError(f"input {name} must be positive: {value!r}")
            params[name] = float(value)
    if params["device.c_top_per_um"] < 0 or params["device.alpha_b"] < 0:
        raise SizingError("inputs device.c_top_per_um and device.alpha_b must not be negative")
    if params["supply.vpp"] <= params["supply.vdd"]:
        raise SizingError("input supply.vpp must be above supply.vdd")
    if params["startup.transfer_fraction"] > 1:
        raise SizingError("input startup.transfer_fraction must not exceed 1")
    return params


# MODEL EQUATIONS
def thermal_voltage(temp_c, slope_n):
    return slope_n * BOLTZMANN_OVER_Q * (temp_c + 273.15)


def vth_eff(fc, n_stages, alpha_t, i_s, nvt):
    """Equation (5)."""
    first = nvt * math.log(4 ** (1 / (n_stages + 1)) * (1 + alpha_t) * fc * nvt / i_s)
    return first + i_s / (2 * fc * (1 + alpha_t))


def n_min(vdd, vpp, vth, alpha_t):
    """Equation (8)."""
    headroom = vdd / (1 + alpha_t) - vth
    if headroom <= 0:
        raise SizingError(f"no stage count reaches vpp: vth_eff {vth:.3f} V is above vdd/(1+alpha_t)")
    return (vpp - vdd + vth) / headroom


def n_opt(vdd, vpp, vth, alpha_t):
    """Equation (9), rounded up."""
    return math.ceil(1.6 * n_min(vdd, vpp, vth, alpha_t) - 1e-9)


def solve_fc(vth, n_stages, alpha_t, i_s, nvt):
    """fC on the rising branch of equation (5), by bisection on a log scale."""
    low = i_s / ((1 + alpha_t) * nvt)  # near the minimum of equation (5)
    high = low * 1e12
    if vth_eff(high, n_stages, alpha_t, i_s, nvt) < vth:
        raise SizingError("vth_eff is out of reach of equation (5)")
    if vth_eff(low, n_stages, alpha_t, i_s, nvt) > vth:
        raise SizingError("vth_eff is below the minimum of equation (5)")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if vth_eff(middle, n_stages, alpha_t, i_s, nvt) < vth:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def v_max(vdd, n_stages, alpha_t, vth):
    """Equation (4)."""
    return (n_stages / (1 + alpha_t) + 1) * vdd - (n_stages + 1) * vth


def r_pump(n_stages, alpha_t, c, f):
    """Equation (3)."""
    return n_stages / ((1 + alpha_t) * c * f)


def i_out(vout, vdd, n_stages, alpha_t, vth, c, f):
    """Equation (2)."""
    return (v_max(vdd, n_stages, alpha_t, vth) - vout) / r_pump(n_stages, alpha_t, c, f)


def i_in(ipp, vdd, n_stages, alpha_t, alpha_b, c, f, i_s):
    """Equation (6)."""
    return ((n_stages / (1 + alpha_t) + 1) * ipp
            + (alpha_t / (1 + alpha_t) + alpha_b) * f * n_stages * c * vdd
            + n_stages * i_s / 2)


def rise_time(vdd, n_stages, alpha_t, c, f, i_s, nvt, c_load, i_load, v_target, transfer=1.0):
    """Thevenin estimate of the time to reach v_target from 0 V; inf if never.

    `transfer` is the real clock chain's output current over that with ideal
    edges, which scales the pump's output resistance and not its open-circuit level.
    """
    vth = vth_eff(c * f, n_stages, alpha_t, i_s, nvt)
    resistance = r_pump(n_stages, alpha_t, c, f) / transfer
    final = v_max(vdd, n_stages, alpha_t, vth) - resistance * i_load
    if final <= v_target:
        return math.inf
    tau = resistance * (c_load + n_stages * c / 3)
    return tau * math.log(final / (final - v_target))


# FLOW
def size(p):
    vdd, vpp = p["supply.vdd"], p["supply.vpp"]
    f = p["clock.frequency"]
    nvt = thermal_voltage(p["device.temp_c"], p["device.slope_n"])
    vth = p["design.vth_eff"]
    width = p["design.width_um"]
    i_s = p["device.is_per_um"] * width

    # first pass, no parasitics
    n_first = n_opt(vdd, vpp, vth, 0.0)
    fc = solve_fc(vth, n_first, 0.0, i_s, nvt)

    # second pass with the diode's own top-plate load, equation (11)
    n_stages = n_first
    alpha_t = 0.0
    for _ in range(ALPHA_TRIES):
        alpha_next = p["device.c_top_per_um"] * width / (fc / f)
        if abs(alpha_next - alpha_t) < 1e-6:
            break
        alpha_t = alpha_next
        n_stages = n_opt(vdd, vpp, vth, alpha_t)
        fc = solve_fc(vth, n_stages, alpha_t, i_s, nvt)
    else:
        raise SizingError("alpha_t did not settle")
    c = fc / f
    ipp = i_out(vpp, vdd, n_stages, alpha_t, vth, c, f)
    if ipp <= 0:
        raise SizingError("the sized pump gives no current at vpp")

    # scale to the target current; fC/I_S and so vth_eff stay put
    scale = p["supply.ipp_target"] / ipp
    c *= scale
    width *= scale
    i_s *= scale

    # start-up at the low capacitor value and the slow clock
    c_low_factor = p["capacitor.low_factor"]
    f_slow = p["startup.frequency"]
    startup = dict(c_load=p["startup.c_load"], i_load=p["startup.i_load"], v_target=p["startup.v_target"],
                   transfer=p["startup.transfer_fraction"])
    rise = rise_time(vdd, n_stages, alpha_t, c * c_low_factor, f_slow, i_s, nvt, **startup)
    rise_first = rise
    startup_scale = 1.0
    for _ in range(STARTUP_TRIES):
        if rise <= p["startup.t_max"]:
            break
        startup_scale *= STARTUP_STEP
        rise = rise_time(vdd, n_stages, alpha_t, c * c_low_factor * startup_scale, f_slow,
                         i_s * startup_scale, nvt, **startup)
    else:
        raise SizingError("start-up time not reached within the allowed S_F steps")
    c *= startup_scale
    width *= startup_scale
    i_s *= startup_scale

    ipp_final = i_out(vpp, vdd, n_stages, alpha_t, vth, c, f)
    idd = i_in(ipp_final, vdd, n_stages, alpha_t, p["device.alpha_b"], c, f, i_s)
    return {
        "n_first_pass": n_first,
        "n_min": n_min(vdd, vpp, vth, alpha_t),
        "n_opt": n_stages,
        "alpha_t": alpha_t,
        "fc_solved": fc,
        "s_f": scale * startup_scale,
        "startup_scale": startup_scale,
        "c_stage_pf": c * 1e12,
        "mim_area_um2": c / p["capacitor.density"],
        "mim_density_ff_um2": p["capacitor.density"] * 1e15,
        "width_um": width,
        "rise_first_us": rise_first * 1e6,
        "rise_us": rise * 1e6,
        "ipp_ua": ipp_final * 1e6,
        "efficiency_pct": 100 * ipp_final * vpp / (idd * vdd),
    }


def write_tcl(result, path):
    """Stage count, stage capacitance, diode width and MIM density for the layout script."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# Written by model/sizing.py\n"
                    f"set stages {result['n_opt']}\n"
                    f"set stage_cap_pf {result['c_stage_pf']:.4f}\n"
                    f"set diode_width_um {result['width_um']:.2f}\n"
                    f"set mim_density_ff_um2 {result['mim_density_ff_um2']:.4f}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="sizing.py")
    parser.add_argument("input")
    parser.add_argument("--tcl", help="also write the layout's sizes to this Tcl file")
    args = parser.parse_args(argv[1:])
    try:
        result = size(load(args.input))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.tcl:
        write_tcl(result, args.tcl)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
