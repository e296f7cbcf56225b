import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import TS, cli, model, resonance, wrdata

FULL_SCALE_POWER = 0.18  # 0.6 V peak sine
BAND_HZ = 1e6

# The lumped half circuit holds to about 0.1 % up to the band edge. Above it
# the poly resistors act as RC lines and the switched bank units fall away
# behind their switches, so the fit up to the clock frequency adds a
# capacitance at the midpoint of each resistor and a series resistance to the
# switched part of each bank. Those elements enter the equations nonlinearly,
# so the lumped fit in the band starts a Levenberg-Marquardt fit from a few
# switch resistances, and the best end wins.
LUMPED_FIT_MAX_HZ = 1e6
NETWORK_FIT_MAX_HZ = 64e6
NETWORK_BANDS_HZ = ((0, 1e6), (1e6, 8e6), (8e6, 32e6), (32e6, 64e6))
SWITCH_STARTS_OHM = (1e3, 3e4, 1e6)
LOG_FITTED = ("rin", "rdac", "r1", "r2", "r3", "r3s", "r2s")
SIGNED_FITTED = ("cgx",)
WIDE_ELEMENTS = ("rin", "rdac", "r1", "r2", "r3", "c3", "cg", "cgx", "cvx", "c2",
                 "cm_in", "cm_dac", "cm1", "cm2", "cm3", "c3s", "r3s", "c2s", "r2s")

# Near the resonance the current that vo drives into vg through C3 and through
# the R1-R2-C2 network nearly cancels, so a KCL fit that is good to 0.1 % can
# still leave the model's resonance several percent off (5 % at ss_cold). The
# fitted C3 and C2 are therefore scaled until the model resonates at the f0
# and Q that the transistors show in the gain run. A scale further than this
# from 1 means the fit itself is wrong.
CALIBRATION_LIMIT = 0.05
CALIBRATION_TOLERANCE = 1e-5


class Deck:
    def __init__(self, name, includes, outputs):
        self.name = name
        self.includes = includes
        self.outputs = outputs


DECKS = (
    Deck("network", ["top/bank_codes.spice"],
         ["network_vg.txt", "network_vo.txt", "network_in.txt", "network_dac.txt"]),
    Deck("gain", ["top/ctdsm.spice", "top/bank_codes.spice"], ["gain.txt"]),
    Deck("noise", ["top/ctdsm.spice", "top/bank_codes.spice"], ["noise_gain.txt", "noise.txt"]),
    Deck("comparator_offset", [], ["comparator_offset.txt"]),
    Deck("comparator_delay", [], ["comparator_delay.txt"]),
    Deck("dac", [], ["dac_path_p.txt", "dac_path_n.txt", "dac.txt"]),
)


# READING

def read(path, scale):
    table = wrdata.read(path)
    if table.scale_name.strip().lower() != scale:
        raise wrdata.DataError(f"{path}: the first column is '{table.scale_name}', not {scale}")
    return table


def half(table, positive, negative):
    """Half-circuit value of a differential pair of columns, (p - n) / 2."""
    return (table.get(positive) - table.get(negative)) / 2


def read_network(path, vx=("v(xcore.vxp)", "v(xcore.vxn)"), dac=False):
    """Half-circuit node voltages and the vg drive current of one network run.

    The drive current is taken into the circuit, so it is the negative of
    ngspice's branch current of the drive source. With dac set the run drives
    the DAC outputs, whose voltage is then read. Otherwise the deck holds them
    at AC ground, and vdac is zero.
    """
    table = read(path, "frequency")
    vg = half(table, "v(vgp)", "v(vgn)")
    return {
        "frequency": table.scale,
        "vin": half(table, "v(inp)", "v(inn)"),
        "vg": vg,
        "vx": half(table, *vx),
        "vo": half(table, "v(vop)", "v(von)"),
        "ig": -half(table, "i(vdrvgp)", "i(vdrvgn)"),
        "vdac": half(table, "v(dacp)", "v(dacn)") if dac else np.zeros_like(vg),
    }


# PASSIVE NETWORK

def network_equations(run):
    """Coefficients of the vg and vx node equations in the unknowns
    1/rin, 1/rdac, 1/r1, 1/r2, 1/r3, c3, cg, cvx, c2, cgx, and their right sides.

    At vg:  ig = gin (vg - vin) + gdac (vg - vdac) + g1 (vg - vx) + s c3 (vg - vo) + s cg vg + s cgx (vg - vx)
    At vx:  0  = g1 (vg - vx) + g2 (vo - vx) - g3 vx - s cvx vx - s c2 vo + s cgx (vg - vx)
    """
    s = 2j * np.pi * np.asarray(run["frequency"])
    vin, vg, vx, vo, vdac = (np.asarray(run[name]) for name in ("vin", "vg", "vx", "vo", "vdac"))
    zero = np.zeros_like(vg)
    at_vg = np.stack([vg - vin, vg - vdac, vg - vx, zero, zero, s * (vg - vo), s * vg, zero, zero, s * (vg - vx)], axis=1)
    at_vx = np.stack([zero, zero, vg - vx, vo - vx, -vx, zero, zero, -s * vx, -s * vo, s * (vg - vx)], axis=1)
    rows = np.concatenate([at_vg, at_vx])
    right = np.concatenate([np.asarray(run["ig"]), zero])
    return rows, right


def _weighted_solve(rows, right, scale):
    real_rows = np.concatenate([rows.real, rows.imag]) / np.concatenate([scale, scale])[:, None]
    real_right = np.concatenate([right.real, right.imag]) / np.concatenate([scale, scale])
    columns = np.linalg.norm(real_rows, axis=0)
    if np.any(columns == 0):
        raise ValueError("an element of the network is not excited by any run")
    solution, _, rank, _ = np.linalg.lstsq(real_rows / columns, real_right, rcond=None)
    if rank < rows.shape[1]:
        raise ValueError("the network runs do not determine every element")
    return solution / columns


def _current_scale(pieces, x):
    # largest current of a run at each frequency, shared by its two node equations
    scales = []
    for rows, right in pieces:
        terms = np.maximum(np.abs(rows * x).max(axis=1), np.abs(right))
        count = len(terms) // 2
        largest = np.maximum(terms[:count], terms[count:])
        scales.append(np.concatenate([largest, largest]))
    scale = np.concatenate(scales)
    if np.any(scale == 0):
        raise ValueError("a network run carries no current")
    return scale


def fit_network(runs):
    """Element values of the half circuit from runs driven at different ports.

    Both node equations of a run are weighted by the largest current in either
    at that frequency, so the fit minimises the KCL error relative to the
    currents that the run carries. The first pass uses the size of the
    coefficients alone.
    """
    pieces = [network_equations(run) for run in runs]
    rows = np.concatenate([piece[0] for piece in pieces])
    right = np.concatenate([piece[1] for piece in pieces])

    scale = np.linalg.norm(rows, axis=1)
    scale = np.where(scale > 0, scale, 1.0)
    for _ in range(3):
        x = _weighted_solve(rows, right, scale)
        scale = _current_scale(pieces, x)
    residual = np.abs(rows @ x - right) / scale

    values = dict(zip(("gin", "gdac", "g1", "g2", "g3", "c3", "cg", "cvx", "c2", "cgx"), x))
    for name in ("gin", "gdac", "g1", "g2", "g3", "c3", "cvx"):
        if values[name] <= 0:
            raise ValueError(f"the network fit gives {name} = {values[name]:.4g}, which is not positive; "
                             "check the signs of the drive currents")
    fitted = {
        "rin": 1 / values["gin"],
        "rdac": 1 / values["gdac"],
        "r1": 1 / values["g1"],
        "r2": 1 / values["g2"],
        "r3": 1 / values["g3"],
        "c3": values["c3"],
        "cg": values["cg"],
        "cgx": values["cgx"],
        "cvx": values["cvx"],
        "c2": values["c2"],
    }
    errors = {"rms": float(np.sqrt(np.mean(residual**2))), "max": float(residual.max())}
    return fitted, errors


def tee(end_a, end_b, r_a, r_b, capacitance, s):
    """Current into end_b through r_a and r_b in series with capacitance to ground at their joint."""
    g_a, g_b = 1 / r_a, 1 / r_b
    joint = (end_a * g_a + end_b * g_b) / (g_a + g_b + s * capacitance)
    return (joint - end_b) * g_b


def switched_excess(capacitance, resistance, s):
    """Admittance of a switched capacitor behind its switch, less that of the capacitor alone."""
    return s * capacitance / (1 + s * resistance * capacitance) - s * capacitance


def inflow(values, s, vin, vg, vx, vo, rsource=0.0, vdac=0.0):
    """Currents that the network drives into vg and into vx for the given node voltages.

    Each resistor is an RC line of capacitance cm, with 2/3 of cm at its
    midpoint and 1/6 at each end. The end at the input pin is left out. c3 and
    c2 hold their switched parts c3s and c2s, and cvx holds the whole of C2, so
    with no line capacitance and no switched part this is the lumped network of
    network_equations.
    """
    v = values
    share = 2 / 3
    end_g = (v["cm_in"] + v["cm_dac"] + v["cm1"]) / 6
    end_x = (v["cm1"] + v["cm2"] + v["cm3"]) / 6
    into_g = (tee(vin, vg, rsource + v["rin"] / 2, v["rin"] / 2, share * v["cm_in"], s)
              + tee(vdac + 0 * vg, vg, v["rdac"] / 2, v["rdac"] / 2, share * v["cm_dac"], s)
              + tee(vx, vg, v["r1"] / 2, v["r1"] / 2, share * v["cm1"], s)
              + (s * v["c3"] + switched_excess(v["c3s"], v["r3s"], s)) * (vo - vg)
              - s * (v["cg"] + end_g) * vg + s * v["cgx"] * (vx - vg))
    into_x = (tee(vg, vx, v["r1"] / 2, v["r1"] / 2, share * v["cm1"], s)
              + tee(vo, vx, v["r2"] / 2, v["r2"] / 2, share * v["cm2"], s)
              + tee(0 * vx, vx, v["r3"] / 2, v["r3"] / 2, share * v["cm3"], s)
              - s * (v["cvx"] + end_x) * vx - s * v["c2"] * vo + switched_excess(v["c2s"], v["r2s"], s) * (-vo - vx)
              + s * v["cgx"] * (vg - vx))
    return into_g, into_x


def lumped(values):
    """values with no midpoint capacitance and no switched part."""
    return {**values, "cm_in": 0.0, "cm_dac": 0.0, "cm1": 0.0, "cm2": 0.0, "cm3": 0.0,
            "c3s": 0.0, "r3s": 1e3, "c2s": 0.0, "r2s": 1e3}


def kcl_errors(values, runs, scales):
    """KCL errors of every run at vg and at vx over frequency, each relative to
    the run's scale at that frequency."""
    errors = []
    for run, scale in zip(runs, scales):
        s = 2j * np.pi * np.asarray(run["frequency"])
        into_g, into_x = inflow(values, s, *(np.asarray(run[name]) for name in ("vin", "vg", "vx", "vo")),
                                vdac=np.asarray(run["vdac"]))
        errors.append(np.stack([(np.asarray(run["ig"]) + into_g) / scale, into_x / scale]))
    return errors


def run_scales(values, runs):
    """Largest current of the lumped network of each run at each frequency."""
    pieces = [network_equations(run) for run in runs]
    x = np.array([1 / values["rin"], 1 / values["rdac"], 1 / values["r1"], 1 / values["r2"], 1 / values["r3"],
                  values["c3"], values["cg"], values["cvx"], values["c2"], values["cgx"]])
    scale = _current_scale(pieces, x)
    scales, offset = [], 0
    for run in runs:
        count = len(run["frequency"])
        scales.append(scale[offset:offset + count])
        offset += 2 * count
    return scales


def network_residual(values, runs, scales=None):
    """Largest KCL error of the network over every run and frequency,
    relative to the largest current of the run at that frequency."""
    scales = run_scales(values, runs) if scales is None else scales
    return float(max(np.max(np.abs(error)) for error in kcl_errors(values, runs, scales)))


def residual_bands(values, runs, scales, bands=NETWORK_BANDS_HZ):
    """Largest relative KCL error in each frequency band (low, high]."""
    found = {}
    for low, high in bands:
        largest = 0.0
        for run, error in zip(runs, kcl_errors(values, runs, scales)):
            inside = (run["frequency"] > low * 1.001) & (run["frequency"] <= high * 1.001)
            if np.any(inside):
                largest = max(largest, float(np.max(np.abs(error[:, inside]))))
        found[(low, high)] = largest
    return found


def fit_wide(start, runs, scales, switch_starts=SWITCH_STARTS_OHM):
    """Every element of the network with the resistors' midpoint capacitances and the
    switched bank parts, from the lumped values in start, by Levenberg-Marquardt on
    the relative KCL errors. Each pair of switch resistances in switch_starts starts
    one fit, and the fit with the least squared error wins."""
    lower = np.array([-np.inf if name in LOG_FITTED or name in SIGNED_FITTED else 0.0 for name in WIDE_ELEMENTS])

    def unpack(parameters):
        values = dict(start)
        for name, parameter in zip(WIDE_ELEMENTS, parameters):
            values[name] = float(np.exp(parameter)) if name in LOG_FITTED else parameter * 1e-15
        return values

    def pack(values):
        return np.array([math.log(values[name]) if name in LOG_FITTED else values[name] / 1e-15
                         for name in WIDE_ELEMENTS])

    def error_of(parameters):
        with np.errstate(all="ignore"):
            errors = np.concatenate([error.ravel() for error in kcl_errors(unpack(parameters), runs, scales)])
        return np.concatenate([errors.real, errors.imag])

    best = None
    for r3s in switch_starts:
        for r2s in switch_starts:
            trial = {**start, "cm_in": 10e-15, "cm_dac": 10e-15, "cm1": 10e-15, "cm2": 10e-15, "cm3": 10e-15,
                     "c3s": 0.1 * start["c3"], "r3s": r3s, "c2s": 0.1 * start["c2"], "r2s": r2s}
            parameters, cost = _levenberg_marquardt(error_of, pack(trial), lower)
            if best is None or cost < best[1]:
                best = (parameters, cost)
    values = unpack(best[0])
    # A C2 fitted with the wrong sign (C2 on its own half) stays in c2, so the
    # model still runs it, and the switched part is left at zero.
    for name in ("c3s", "c2s"):
        limit = name[:2]
        values[name] = max(0.0, min(values[name], values[limit]))
    return values


def _levenberg_marquardt(error_of, parameters, lower, iterations=200):
    error = error_of(parameters)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            step = np.zeros_like(parameters)
            step[index] = 1e-6
            jacobian[:, index] = (error_of(parameters + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        update = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(parameters.size),
                                 -jacobian.T @ error)
        trial_parameters = np.maximum(parameters + update, lower)
        trial = error_of(trial_parameters)
        if np.all(np.isfinite(trial)) and trial @ trial < error @ error:
            moved = np.max(np.abs(trial_parameters - parameters))
            parameters, error = trial_parameters, trial
            damping = max(damping / 10, 1e-12)
            if moved < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return parameters, float(error @ error)


def network_response(values, frequency, drive):
    """Node voltages and the vg current of the half circuit for one drive
    ('vg', 'vo', 'vin' or 'vdac', the others held at zero); the inverse of the fit."""
    values = {**lumped({}), **values}
    s = 2j * np.pi * np.asarray(frequency)
    one = np.ones_like(s)
    vg, vo, vin, vdac = (one * (drive == name) for name in ("vg", "vo", "vin", "vdac"))
    # the current into vx is affine in vx
    at_zero = inflow(values, s, vin, vg, 0 * one, vo, vdac=vdac)[1]
    at_one = inflow(values, s, vin, vg, one, vo, vdac=vdac)[1]
    vx = -at_zero / (at_one - at_zero)
    ig = -inflow(values, s, vin, vg, vx, vo, vdac=vdac)[0]
    return {"frequency": np.asarray(frequency), "vin": vin, "vg": vg, "vx": vx, "vo": vo, "ig": ig, "vdac": vdac}


# OPAMP GAIN
# The loaded opamp has a pole-zero doublet near the band edge and its unity
# gain near 250 MHz, so A(s) is fitted with four sections (1 + s/wz)/(1 + s/wp)
# up to GAIN_FIT_MAX_HZ, a few times past both loops' crossings. Zeros may lie
# in either half plane. Poles above GAIN_POLE_MAX_HZ are held there because the
# model gains nothing from them and its discretisation would need more squarings.
GAIN_FIT_MAX_HZ = 1e9
GAIN_POLE_MAX_HZ = 20e9
GAIN_BANDS_HZ = ((0, 1e6), (1e6, 8e6), (8e6, 64e6), (64e6, 300e6), (300e6, 1e9))
GAIN_POLE_STARTS = ((1.0, 2.5, 12.0, 2000.0), (1.0, 3.0, 10.0, 300.0), (1.0, 5.0, 20.0, 1000.0))
GAIN_ZERO_STARTS = ((3.0, 60.0, -700.0, 1500.0), (4.0, 60.0, 300.0, -600.0), (3.0, 50.0, -1000.0, 0.0))


def gain_model(frequency, **opamp):
    return model.opamp_gain({**{name: 0.0 for name in model.POLES + model.ZEROS}, **opamp}, frequency)


def _opamp_values(parameters):
    """Opamp parameters from log a0, log pole time constants and signed zero time constants (ns)."""
    count = len(model.POLES)
    values = {"a0": float(np.exp(parameters[0]))}
    for name, log_tau in zip(model.POLES, parameters[1:1 + count]):
        values[name] = float(1 / (2 * np.pi * np.exp(log_tau)))
    for name, tau in zip(model.ZEROS, parameters[1 + count:]):
        values[name] = float(1 / (2 * np.pi * tau * 1e-9)) if tau != 0 else 0.0
    return values


def gain_bands_of(opamp, frequency, gain, bands=GAIN_BANDS_HZ):
    """Largest relative error |A_model/A - 1| of the fit in each band (low, high]."""
    relative = np.abs(gain_model(frequency, **opamp) / gain - 1)
    found = {}
    for low, high in bands:
        inside = (frequency > low * 1.001) & (frequency <= high * 1.001)
        if not np.any(inside):
            raise ValueError(f"the gain run holds no frequency between {low:g} and {high:g} Hz")
        found[(low, high)] = float(relative[inside].max())
    return found


def fit_gain(frequency, gain, highest=GAIN_FIT_MAX_HZ):
    """a0 and the four sections of A(s) = a0 prod (1 + s/wz_k) / (1 + s/wp_k) up to highest.

    Levenberg-Marquardt on the complex logarithm of the ratio of model and
    data, so that every frequency counts by its relative error in magnitude
    and phase. Each start places the poles at multiples of the 3 dB point,
    and the start with the least squared error wins.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if len(frequency) < 16:
        raise ValueError("the gain fit needs at least 16 frequencies")
    if frequency[-1] < highest / 1.3:
        raise ValueError(f"the gain run ends at {frequency[-1] / 1e6:.3g} MHz, below the "
                         f"{highest / 1e6:g} MHz of the fit")
    inside = frequency <= highest * 1.001
    fitted_frequency, fitted_gain = frequency[inside], gain[inside]
    a0 = abs(gain[0])
    below = np.nonzero(np.abs(gain) < a0 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the gain does not fall by 3 dB within the sweep")
    p1 = frequency[below[0]]
    count = len(model.POLES)
    lower = np.concatenate([[-np.inf], np.full(count, math.log(1 / (2 * np.pi * GAIN_POLE_MAX_HZ))),
                            np.full(count, -np.inf)])

    def error_of(parameters):
        with np.errstate(all="ignore"):
            ratio = np.log(gain_model(fitted_frequency, **_opamp_values(parameters)) / fitted_gain)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for poles in GAIN_POLE_STARTS:
        for zeros in GAIN_ZERO_STARTS:
            start = np.concatenate([[math.log(a0)], [math.log(1 / (2 * np.pi * p1 * ratio)) for ratio in poles],
                                    [1e9 / (2 * np.pi * p1 * ratio) if ratio else 0.0 for ratio in zeros]])
            parameters, cost = _levenberg_marquardt(error_of, start, lower)
            if np.isfinite(cost) and (best is None or cost < best[1]):
                best = (parameters, cost)
    if best is None:
        raise ValueError("the gain fit does not converge from any start")

    values = _opamp_values(best[0])
    sections = sorted(zip((values[name] for name in model.POLES), (values[name] for name in model.ZEROS)))
    fitted = {"a0": values["a0"]}
    for (pole, zero), pole_name, zero_name in zip(sections, model.POLES, model.ZEROS):
        fitted[pole_name], fitted[zero_name] = pole, zero
    relative = np.abs(gain_model(fitted_frequency, **fitted) / fitted_gain - 1)
    return fitted, {"rms": float(np.sqrt(np.mean(relative**2))), "max": float(relative.max())}


def read_gain(path):
    table = read(path, "frequency")
    vg = table.get("v(xdut.xcore.vgp) - v(xdut.xcore.vgn)")
    vo = table.get("v(xdut.vop) - v(xdut.von)")
    return table.scale, -vo / vg


def loop_response(values, frequency, rsource=100.0):
    """vq/vin of the model with the DAC held, from its half-circuit equations."""
    values = {**lumped({}), **values}
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = model.opamp_gain(values, frequency)
    one = np.ones_like(s)

    # Both currents are affine in vg and vx with vo = -A vg and a unit source
    def currents(vg, vx):
        return np.stack(inflow(values, s, one, vg * one, vx * one, -gain * vg, rsource))

    constant = currents(0, 0)
    column_g = currents(1, 0) - constant
    column_x = currents(0, 1) - constant
    determinant = column_g[0] * column_x[1] - column_x[0] * column_g[1]
    vg = (-constant[0] * column_x[1] + column_x[0] * constant[1]) / determinant
    return gain * vg


def calibrate_resonance(values, frequency, target):
    """values with c3 and c3s scaled by a and c2 and c2s by a*b, so that the model's f0 and 1/Q
    equal the target's. Newton's method on (log f0, 1/Q) over (log a, log b)."""
    def resonance_of(log_scales):
        a, b = np.exp(log_scales)
        trial = {**values, "c3": a * values["c3"], "c3s": a * values["c3s"],
                 "c2": a * b * values["c2"], "c2s": a * b * values["c2s"]}
        found = resonance.fit_resonance(frequency, loop_response(trial, frequency), unstable=True)
        return np.array([math.log(found["f0"]), 1 / found["q"]]), trial

    values = {**lumped({}), **values}
    wanted = np.array([math.log(target["f0"]), 1 / target["q"]])
    log_scales = np.zeros(2)
    for _ in range(20):
        reached, trial = resonance_of(log_scales)
        miss = reached - wanted
        if abs(miss[0]) < CALIBRATION_TOLERANCE and abs(miss[1]) < CALIBRATION_TOLERANCE:
            break
        jacobian = np.empty((2, 2))
        for index in range(2):
            step = np.zeros(2)
            step[index] = 1e-4
            jacobian[:, index] = (resonance_of(log_scales + step)[0] - reached) / 1e-4
        log_scales = log_scales - np.linalg.solve(jacobian, miss)
    else:
        raise ValueError("the calibration of C3 and C2 to the transistors' resonance does not converge")
    scales = np.exp(log_scales)
    if np.any(np.abs(np.array([scales[0], scales[0] * scales[1]]) - 1) > CALIBRATION_LIMIT):
        raise ValueError(f"the resonance needs C3 x {scales[0]:.4f} and C2 x {scales[0] * scales[1]:.4f}, "
                         f"more than {100 * CALIBRATION_LIMIT:g} % from the network fit")
    return trial, scales


def read_resonance(path):
    table = read(path, "frequency")
    return table.scale, table.get("v(xdut.von) - v(xdut.vop)") / table.get("v(sigp) - v(sign)")


# NOISE

def input_noise(frequency, output_noise, gain):
    """White input-referred density (V^2/Hz): the output density over |gain|^2,
    averaged over the band in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    output_noise = np.asarray(output_noise, dtype=float)
    if np.any(~np.isfinite(output_noise)) or np.any(output_noise <= 0):
        raise ValueError("the output noise holds a zero, negative or non-finite value; was .noise run with KLU?")
    density = output_noise**2 / np.abs(gain) ** 2
    return float(np.trapezoid(density, frequency) / (frequency[-1] - frequency[0]))


def read_noise(noise_path, gain_path):
    noise = read(noise_path, "frequency")
    gain = read(gain_path, "frequency")
    if len(noise) != len(gain) or not np.allclose(noise.scale, gain.scale, rtol=1e-9):
        raise wrdata.DataError(f"{noise_path} and {gain_path} have different frequencies")
    response = gain.get("v(xdut.von) - v(xdut.vop)") / gain.get("v(sigp) - v(sign)")
    return noise.scale, noise.real("onoise_spectrum"), response


# TRANSIENTS

def crossings(time_axis, values, level, rising):
    values = np.asarray(values)
    if rising:
        found = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        found = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time_axis[found] + fraction * (time_axis[found + 1] - time_axis[found])


def clock_edges(table):
    half_supply = 0.5 * float(np.mean(table.real("v(vdd)")))
    edges = crossings(table.scale, table.real("v(clk)"), half_supply, True)
    if len(edges) < 2:
        raise ValueError(f"{table.path}: fewer than two rising clock edges")
    return edges, half_supply


def comparator_delay(table, rising_edges, falling_edges):
    """Mean delay from a rising clock edge to the output that it moves, both
    at half the supply, over the edges that should move up or dn.

    rising_edges and falling_edges map an output name to the indices of the
    clock edges that should raise or lower it.
    """
    edges, level = clock_edges(table)
    delays = {}
    for output in ("up", "dn"):
        values = table.real(f"v({output})")
        for direction, wanted in (("rise", rising_edges[output]), ("fall", falling_edges[output])):
            moves = crossings(table.scale, values, level, direction == "rise")
            for index in wanted:
                if index >= len(edges):
                    raise ValueError(f"{table.path}: no clock edge {index}")
                after = moves[(moves > edges[index]) & (moves < edges[index] + TS / 2)]
                if len(after) != 1:
                    raise ValueError(f"{table.path}: {output} does not {direction} once within "
                                     f"half a clock of edge {index}")
                delays[f"{output}_{direction}_{index}"] = after[0] - edges[index]
    return float(np.mean(list(delays.values()))), delays


def decisions(table, settle=5e-9):
    """vq at each rising clock edge and the up and dn that the edge produced,
    read settle after it."""
    edges, level = clock_edges(table)
    edges = edges[edges + settle <= table.scale[-1]]
    vq = np.interp(edges, table.scale, table.real("v(vq)"))
    up = np.interp(edges + settle, table.scale, table.real("v(up)")) > level
    dn = np.interp(edges + settle, table.scale, table.real("v(dn)")) > level
    return vq, up, dn


def trip_points(vq, decided):
    """Trip points of one output on a ramp that crosses it once and comes back:
    the midpoints between the last vq at one decision and the first at the other."""
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    if len(changes) != 2:
        raise ValueError(f"the output changes {len(changes)} times on the ramp, twice expected")
    first, second = changes
    return (vq[first] + vq[first + 1]) / 2, (vq[second] + vq[second + 1]) / 2


def comparator_offset(table):
    """comp_offset of the model (vq + comp_offset is compared with +-vth) and
    the hysteresis, from ramps that cross +vth and -vth and return."""
    vq, up, dn = decisions(table)
    positive = vq > 0
    up_on, up_off = trip_points(vq[positive], up[positive])
    dn_on, dn_off = trip_points(vq[~positive], dn[~positive])
    if not (up[positive][0] == 0 and dn[~positive][0] == 0):
        raise ValueError("the ramps do not start inside the thresholds")
    trip_up = (up_on + up_off) / 2
    trip_dn = (dn_on + dn_off) / 2
    return {
        "comp_offset": -(trip_up + trip_dn) / 2,
        "trip_up": trip_up,
        "trip_dn": trip_dn,
        "hysteresis_up": up_on - up_off,
        "hysteresis_dn": dn_off - dn_on,
    }


def path_resistance(path, current):
    table = read(path, "v-sweep")
    slope = np.polyfit(table.scale, table.real(current), 1)[0]
    if slope >= 0:
        raise ValueError(f"{path}: the held DAC path has no positive resistance")
    return -1 / slope


def _pulse_edges(times, level, middle, what):
    plateau = float(np.mean(level[middle]))
    if plateau <= 0:
        raise ValueError(f"{what} has the wrong sign")
    starts = crossings(times, level, plateau / 2, True)
    ends = crossings(times, level, plateau / 2, False)
    if len(starts) != 1 or len(ends) != 1:
        raise ValueError(f"{what} crosses half its height {len(starts)} and {len(ends)} times")
    return starts[0], ends[0], plateau


def dac_pulses(table, resistance, codes):
    """Start, end and area (V s) of each differential DAC pulse at the DAC outputs.

    The model drives the pulse into its own Rdac line at the DAC outputs, so
    its start, end and area are those of the output voltage, less its held
    level. The line brings its delay, and the DAC's switches sit outside the
    fitted rdac. The current into the virtual grounds times the resistance of
    the held path is kept for comparison: its crossings (current_start,
    current_end) and its area (current_area). codes maps a clock edge index to
    the sign of the pulse that it starts (-1 for up, +1 for dn).
    """
    edges, _ = clock_edges(table)
    voltage = (table.real("i(vvgp)") - table.real("i(vvgn)")) * resistance
    outputs = table.real("v(dacp)") - table.real("v(dacn)")
    quiet_edge = max(codes) + 1
    if quiet_edge + 1 >= len(edges):
        raise ValueError(f"{table.path}: the run ends before the held clock after the last pulse")
    quiet = (table.scale > edges[quiet_edge] + TS / 4) & (table.scale < edges[quiet_edge + 1] + TS / 4)
    held = np.trapezoid(voltage[quiet], table.scale[quiet]) / (np.ptp(table.scale[quiet]))
    held_outputs = np.trapezoid(outputs[quiet], table.scale[quiet]) / (np.ptp(table.scale[quiet]))

    pulses = []
    for index, sign in codes.items():
        window = (table.scale >= edges[index] + TS / 4) & (table.scale <= edges[index + 1] + TS / 4)
        times = table.scale[window]
        level = (voltage[window] - held) * sign
        middle = (times > edges[index] + 0.65 * TS) & (times < edges[index] + 0.95 * TS)
        what = f"{table.path}: the pulse after edge {index}"
        output_level = (outputs[window] - held_outputs) * sign
        current_start, current_end, _ = _pulse_edges(times, level, middle, what)
        start, end, plateau = _pulse_edges(times, output_level, middle, what + " at the DAC outputs")
        pulses.append({
            "start": start - edges[index],
            "end": end - edges[index],
            "area": float(np.trapezoid(output_level, times)),
            "plateau": plateau,
            "current_start": current_start - edges[index],
            "current_end": current_end - edges[index],
            "current_area": float(np.trapezoid(level, times)),
        })
    return pulses


def dac_parameters(pulses):
    start = float(np.mean([pulse["start"] for pulse in pulses]))
    end = float(np.mean([pulse["end"] for pulse in pulses]))
    area = float(np.mean([pulse["area"] for pulse in pulses]))
    return {"dac_start": start, "dac_end": end, "dac_volts": area / (end - start)}


# RUNS

def below(run, highest):
    return {name: value[run["frequency"] <= highest * 1.001] for name, value in run.items()}


def build_deck(root, body, header, netlist, includes, code=None):
    lines = (root / body).read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [f".include {root / name}" for name in includes]
    if code is not None:
        deck.append(f".param code = {code}")  # the last definition wins over the table's
    deck += lines[1:]
    return "\n".join(deck) + "\n"


def run_decks(root, folder, header, netlist, decks, parallel=2, code=None):
    """Run every deck in folder, at most parallel at a time, and return the
    wall time of each. A deck fails on a non-zero exit, an 'Error' line in its
    log or a missing output."""
    for deck in decks:
        (folder / f"{deck.name}.sp").write_text(
            build_deck(root, Path("benches/model") / f"{deck.name}.sp", header, netlist, deck.includes, code))
        for output in deck.outputs:
            (folder / output).unlink(missing_ok=True)

    waiting = list(decks)
    running = {}
    seconds = {}
    failures = []
    while waiting or running:
        while waiting and len(running) < parallel:
            deck = waiting.pop(0)
            log = open(folder / f"{deck.name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{deck.name}.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running[deck.name] = (deck, process, log, time.monotonic())
        time.sleep(0.2)
        for name in list(running):
            deck, process, log, started = running[name]
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            seconds[name] = time.monotonic() - started
            text = (folder / f"{name}.log").read_text(errors="replace")
            errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
            missing = [output for output in deck.outputs if not (folder / output).is_file()]
            if process.returncode != 0 or errors or missing:
                failures.append(f"{name}: exit {process.returncode}, "
                                f"{errors[0] if errors else 'no error line'}, missing {missing or 'nothing'}")
    if failures:
        raise ValueError("ngspice failed in " + "; ".join(failures) + f" (logs in {folder})")
    return seconds


# DELAY DECK EDGES
# Edge k decides the vq that the deck applies before it: 0.11 at 1 and 3,
# 0.09 at 2, -0.11 at 5 and 7, -0.09 at 6.
DELAY_RISING = {"up": [1, 3], "dn": [5, 7]}
DELAY_FALLING = {"up": [2], "dn": [6]}

# DAC DECK CODES
# Pulses follow edges 1 to 6: up dn up dn both up, then none.
DAC_CODES = {1: -1, 2: 1, 3: -1, 4: 1, 6: -1}


def characterise(folder):
    network_runs = [read_network(folder / name) for name in ("network_vg.txt", "network_vo.txt", "network_in.txt")]
    network_runs.append(read_network(folder / "network_dac.txt", dac=True))
    in_band = [below(run, LUMPED_FIT_MAX_HZ) for run in network_runs]
    start, lumped_error = fit_network(in_band)
    wide_runs = [below(run, NETWORK_FIT_MAX_HZ) for run in network_runs]
    if wide_runs[0]["frequency"][-1] < NETWORK_FIT_MAX_HZ / 1.3:
        raise ValueError(f"the network runs end at {wide_runs[0]['frequency'][-1] / 1e6:.3g} MHz, "
                         f"below the {NETWORK_FIT_MAX_HZ / 1e6:g} MHz of the fit")
    scales = run_scales(start, wide_runs)
    network = fit_wide(lumped(start), wide_runs, scales)
    wide_errors = np.concatenate([np.abs(error).ravel() for error in kcl_errors(network, wide_runs, scales)])
    network_error = {"rms": float(np.sqrt(np.mean(wide_errors**2))), "max": float(wide_errors.max())}
    bands = residual_bands(network, wide_runs, scales)
    lumped_wide = network_residual(lumped(start), wide_runs, scales)
    sweep_error = network_residual(network, network_runs)

    frequency, gain = read_gain(folder / "gain.txt")
    opamp, gain_error = fit_gain(frequency, gain)
    gain_bands = gain_bands_of(opamp, frequency, gain)

    frequency, output_noise, response = read_noise(folder / "noise.txt", folder / "noise_gain.txt")
    noise = input_noise(frequency, output_noise, response)

    delay, _ = comparator_delay(read(folder / "comparator_delay.txt", "time"), DELAY_RISING, DELAY_FALLING)
    offset = comparator_offset(read(folder / "comparator_offset.txt", "time"))

    resistance = np.mean([path_resistance(folder / "dac_path_p.txt", "i(vvgp)"),
                          path_resistance(folder / "dac_path_n.txt", "i(vvgn)")])
    pulses = dac_pulses(read(folder / "dac.txt", "time"), resistance, DAC_CODES)
    dac = dac_parameters(pulses)

    # The comparators trip a little beyond VTHP - VTHN, because the signal and
    # threshold pairs do not have exactly equal gain, so vth is the measured trip.
    vth = (offset["trip_up"] - offset["trip_dn"]) / 2
    values = {"ts": TS, "vth": vth, "noise_v2_hz": noise, "comp_delay": delay,
              "comp_offset": offset["comp_offset"], **network, **opamp, **dac}

    # A circuit whose resonator is broken shows no resonance to calibrate to.
    # Its model then keeps the network as fitted, and the run says so.
    frequency, transistor = read_resonance(folder / "gain.txt")
    try:
        measured = resonance.fit_resonance(frequency, transistor)
    except ValueError as error:
        print(f"note: no resonance in the transistors' vq/vin ({error}); C3 and C2 stay as fitted")
        measured = None
    if measured is not None:
        fitted = resonance.fit_resonance(frequency, loop_response(values, frequency), unstable=True)
        values, scales = calibrate_resonance(values, frequency, measured)
        modelled = resonance.fit_resonance(frequency, loop_response(values, frequency), unstable=True)

    areas = [pulse["area"] for pulse in pulses]
    figures = {
        "network_error_rms_pct": 100 * network_error["rms"],
        "network_error_max_pct": 100 * network_error["max"],
        **{f"network_error_{high / 1e6:g}mhz_pct": 100 * value for (_, high), value in bands.items()},
        "network_lumped_error_rms_1mhz_pct": 100 * lumped_error["rms"],
        "network_lumped_error_max_pct": 100 * lumped_wide,
        "network_sweep_error_max_pct": 100 * sweep_error,
        "gain_error_rms_pct": 100 * gain_error["rms"],
        "gain_error_max_pct": 100 * gain_error["max"],
        **{f"gain_error_{high / 1e6:g}mhz_pct": 100 * value for (_, high), value in gain_bands.items()},
        "noise_nv_rthz": 1e9 * math.sqrt(noise),
        "noise_dbfs": 10 * math.log10(noise * BAND_HZ / FULL_SCALE_POWER),
        "comp_trip_mv": 1e3 * (offset["trip_up"] - offset["trip_dn"]) / 2,
        "dac_path_ohm": resistance,
        "dac_area_spread_pct": 100 * np.ptp(areas) / np.mean(areas),
        "dac_current_area_pct": 100 * (np.mean([pulse["current_area"] for pulse in pulses]) / np.mean(areas) - 1),
        "dac_current_start_ns": 1e9 * float(np.mean([pulse["current_start"] for pulse in pulses])),
        "dac_current_end_ns": 1e9 * float(np.mean([pulse["current_end"] for pulse in pulses])),
        "transistor_resonance": 0 if measured is None else 1,
    }
    if measured is not None:
        figures.update({
            "transistor_f0_mhz": measured["f0"] / 1e6,
            "transistor_q": measured["q"],
            "fitted_f0_mhz": fitted["f0"] / 1e6,
            "fitted_q": fitted["q"],
            "model_f0_mhz": modelled["f0"] / 1e6,
            "model_q": modelled["q"],
            "c3_calibration_pct": 100 * (scales[0] - 1),
            "c2_calibration_pct": 100 * (scales[0] * scales[1] - 1),
        })
    return values, figures


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m ctdsm.characterise",
                                description="Model parameters of the modulator at the corner that signoff sets.")
    p.add_argument("--out", required=True, help="parameter file to write")
    p.add_argument("--reuse", action="store_true", help="fit the outputs already in the run folder")
    p.add_argument("--code", type=int, choices=range(16), help="bank code in place of the table's (sweeps only)")
    args = p.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cell netlist")

    seconds = {}
    if not args.reuse:
        seconds = run_decks(Path.cwd(), folder, header, netlist, DECKS, code=args.code)
    values, figures = characterise(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    model.write_params(args.out, values, f"ctdsm model parameters at corner {corner}, "
                                   "from the extracted core by python -m ctdsm.characterise")
    cli.emit({**figures, **{f"{name}_s": value for name, value in seconds.items()}})


if __name__ == "__main__":
    sys.exit(cli.run(main))
