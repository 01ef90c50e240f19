"""Fits of the Verilog-A model's parameters to the block admittance runs."""

import numpy as np
from scipy.optimize import least_squares

from . import blockruns

BANDS = {"narrow": (2.0e9, 2.9e9), "wide": (0.5e9, 5e9)}
Z0 = 50.0

VGA_INPUTS = ("in_p", "in_n", "gate_bias")
VGA_ENTRIES = ("pp", "pn", "np", "nn")


class FitError(ValueError):
    """A fit that could not be made, or whose residual is too large to use."""


# Element admittances, as the Verilog-A model writes them

def element(g, c, omega):
    return g + 1j * omega * c


def coil(l, r, omega):
    return 1 / (r + 1j * omega * l)


def transconductance(gm, tz, tp, omega):
    return gm * (1 + 1j * omega * tz) / (1 + 1j * omega * tp)


def stage_input(p, omega):
    """Gate capacitance, with termination and tuning coil returning through the gate-bias node."""
    shunt = p["g_in"] + coil(p["l_in"], p["r_in"], omega)
    ret = element(p["g_return"], p["c_return"], omega)
    return 1j * omega * p["c_in"] + 1 / (1 / shunt + 1 / ret)


def stage_output(p, omega):
    return element(p["g_out"], p["c_out"], omega) + coil(p["l_out"], p["r_out"], omega)


# Fitting helpers

def _stack(values):
    return np.concatenate([values.real, values.imag])


def fit_element(omega, y):
    """Conductance and capacitance of g + j omega c, by linear least squares."""
    return float(np.mean(y.real)), float(np.sum(omega * y.imag) / np.sum(omega ** 2))


def fit_capacitance(omega, y):
    return float(np.sum(omega * y.imag) / np.sum(omega ** 2))


def fit_coil(omega, y):
    """Inductance and series resistance of a coil from its admittance, linear in its impedance."""
    if np.any(y == 0):
        raise FitError("a coil with zero admittance")
    z = 1 / y
    return float(np.sum(omega * z.imag) / np.sum(omega ** 2)), float(np.mean(z.real))


def refine(form, names, guess, omega, y):
    """Nonlinear least squares of form(parameters, omega) against y, each parameter scaled by its guess."""
    scale = np.array([abs(guess[name]) or 1.0 for name in names])
    weight = np.sqrt(np.mean(np.abs(y) ** 2)) or 1.0

    def residual(x):
        values = dict(zip(names, x * scale))
        return _stack((form(values, omega) - y) / weight)

    start = np.array([guess[name] for name in names]) / scale
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not np.all(np.isfinite(result.x)):
        raise FitError(f"the fit of {', '.join(names)} did not converge")
    return dict(zip(names, (float(value) for value in result.x * scale)))


def fit_transconductance(omega, y):
    """gm (1 + s tz) / (1 + s tp): a linear start on y (1 + s tp) = gm + s gm tz, then refined."""
    s = 1j * omega
    matrix = np.column_stack([_stack(np.ones_like(y)), _stack(s * np.ones_like(y)), _stack(-s * y)])
    (a, b, tp), *_ = np.linalg.lstsq(matrix, _stack(y), rcond=None)
    guess = {"gm": a, "tz": b / a if a else 0.0, "tp": tp}
    if not np.all(np.isfinite(list(guess.values()))):
        raise FitError("the transconductance has no finite start")

    def form(p, w):
        return transconductance(p["gm"], p["tz"], p["tp"], w)

    if abs(a) == 0:
        return guess
    # keep a start whose time constants vanish from being scaled by zero
    for name in ("tz", "tp"):
        if guess[name] == 0:
            guess[name] = 1e-15
    return refine(form, ("gm", "tz", "tp"), guess, omega, y)


def fit_shunt_coil(omega, y, guess):
    """A coil to AC ground with a capacitor across it."""

    def form(p, w):
        return coil(p["l"], p["r"], w) + 1j * w * p["c"]

    return refine(form, ("l", "r", "c"), guess, omega, y)


def branches(matrix):
    """Reciprocal branch admittances (i, j) and the shunt at each node, from a nodal admittance matrix."""
    symmetric = (matrix + np.swapaxes(matrix, 1, 2)) / 2
    ports = matrix.shape[1]
    between = {(i, j): -symmetric[:, i, j] for i in range(ports) for j in range(i + 1, ports)}
    shunt = [symmetric[:, i, :].sum(axis=1) for i in range(ports)]
    return between, shunt


# Nodal admittance matrices of the modules, in the fixture's port order

def _stamp(matrix, i, j, y):
    """A two-terminal admittance between ports i and j, or from i to AC ground where j is None."""
    matrix[:, i, i] += y
    if j is not None:
        matrix[:, j, j] += y
        matrix[:, i, j] -= y
        matrix[:, j, i] -= y


def _empty(omega, ports):
    return np.zeros((len(omega), ports, ports), dtype=complex)


def lumped_inductor_matrix(p, omega):
    matrix = _empty(omega, 2)
    _stamp(matrix, 0, 1, coil(p["l"], p["r"], omega))
    return matrix


LP_ARMS = {"12": (0, 1), "43": (3, 2), "14": (0, 3), "23": (1, 2)}
HP_SHUNTS = ("1", "2", "3", "4")


def hybrid90_lp_matrix(p, omega):
    matrix = _empty(omega, 4)
    for name, (i, j) in LP_ARMS.items():
        _stamp(matrix, i, j, coil(p[f"l{name}"], p[f"r{name}"], omega))
    for index in range(4):
        _stamp(matrix, index, None, 1j * omega * p[f"c{index + 1}"])
    return matrix


def hybrid90_hp_matrix(p, omega):
    matrix = _empty(omega, 4)
    for name, (i, j) in LP_ARMS.items():
        _stamp(matrix, i, j, 1j * omega * p[f"c{name}"])
    for index, name in enumerate(HP_SHUNTS):
        _stamp(matrix, index, None, coil(p[f"l{name}"], p[f"r{name}"], omega) + 1j * omega * p[f"cw{name}"])
    return matrix


# ports diff, sum, out_p, out_n
RING_ARMS = {"1": (0, 2), "2": (2, 1), "3": (1, 3)}
RING_SHUNTS = {"diff": 0, "sum": 1, "out_p": 2, "out_n": 3}


def hybrid180_matrix(p, omega):
    matrix = _empty(omega, 4)
    for name, (i, j) in RING_ARMS.items():
        _stamp(matrix, i, j, coil(p[f"l{name}"], p[f"r{name}"], omega))
    _stamp(matrix, 3, 0, 1j * omega * p["c4"])
    for name, index in RING_SHUNTS.items():
        _stamp(matrix, index, None, 1j * omega * p[f"c_{name}"])
    for name in ("diff", "out_n"):
        _stamp(matrix, RING_SHUNTS[name], None, coil(p[f"l_{name}"], p[f"r_{name}"], omega))
    return matrix


SPDT_BRANCHES = {"common_throw0": (0, 1), "common_throw1": (0, 2), "throw0_throw1": (1, 2),
                 "common": (0, None), "throw0": (1, None), "throw1": (2, None)}


def spdt_matrix(p, omega, level):
    """level is 'low' or 'high', the select pin's rail."""
    matrix = _empty(omega, 3)
    for name, (i, j) in SPDT_BRANCHES.items():
        _stamp(matrix, i, j, element(p[f"g_{name}_{level}"], p[f"c_{name}_{level}"], omega))
    return matrix


def stage_matrix(p, omega):
    matrix = _empty(omega, 2)
    matrix[:, 0, 0] = stage_input(p, omega)
    matrix[:, 1, 0] = transconductance(p["gm"], p["tz"], p["tp"], omega)
    matrix[:, 0, 1] = element(p["g_reverse"], p["c_reverse"], omega)
    matrix[:, 1, 1] = stage_output(p, omega)
    return matrix


# ports in_p, in_n, gate_bias, a_p, a_n, b_p, b_n
VGA_INPUT_BRANCHES = {"in_pn": (0, 1), "in_p_gate_bias": (0, 2), "in_n_gate_bias": (1, 2),
                      "in_p": (0, None), "in_n": (1, None), "gate_bias": (2, None)}
VGA_OUTPUTS = {"a": (3, 4), "b": (5, 6)}


def vga_bit_names(vga):
    return [f"{vga}{bit}" for bit in (3, 2, 1, 0)]


def vga_matrix(p, omega, bits):
    """bits: the set of bit pins (such as wa3) that sit at vdd."""
    matrix = _empty(omega, 7)
    for name, (i, j) in VGA_INPUT_BRANCHES.items():
        _stamp(matrix, i, j, element(p[f"g_{name}"], p[f"c_{name}"], omega))
    for vga, (positive, negative) in VGA_OUTPUTS.items():
        _stamp(matrix, positive, negative, element(p[f"g_{vga}_pn"], p[f"c_{vga}_pn"], omega))
        _stamp(matrix, positive, None, element(p[f"g_{vga}_p"], p[f"c_{vga}_p"], omega))
        _stamp(matrix, negative, None, element(p[f"g_{vga}_n"], p[f"c_{vga}_n"], omega))
        sources = [f"{vga}feed"] + [name for name in vga_bit_names(vga) if f"w{name}" in bits]
        for source in sources:
            for entry in VGA_ENTRIES:
                out = positive if entry[0] == "p" else negative
                into = 0 if entry[1] == "p" else 1
                key = f"{source}_{entry}"
                matrix[:, out, into] += transconductance(p[f"gm_{key}"], p[f"tz_{key}"], p[f"tp_{key}"], omega)
    return matrix


# Block fits

def fit_lumped_inductor(omega, matrix):
    l, r = fit_coil(omega, -(matrix[:, 0, 1] + matrix[:, 1, 0]) / 2)
    return {"l": l, "r": r}


def fit_hybrid90_lp(omega, matrix):
    between, shunt = branches(matrix)
    params = {}
    for name, (i, j) in LP_ARMS.items():
        params[f"l{name}"], params[f"r{name}"] = fit_coil(omega, between[min(i, j), max(i, j)])
    for index in range(4):
        params[f"c{index + 1}"] = fit_capacitance(omega, shunt[index])
    return params


def fit_hybrid90_hp(omega, matrix):
    between, shunt = branches(matrix)
    params = {}
    for name, (i, j) in LP_ARMS.items():
        params[f"c{name}"] = fit_capacitance(omega, between[min(i, j), max(i, j)])
    for index, name in enumerate(HP_SHUNTS):
        l, r = fit_coil(omega, shunt[index])
        fitted = fit_shunt_coil(omega, shunt[index], {"l": l, "r": r, "c": 10e-15})
        params[f"l{name}"], params[f"r{name}"], params[f"cw{name}"] = fitted["l"], fitted["r"], fitted["c"]
    return params


def fit_hybrid180(omega, matrix):
    between, shunt = branches(matrix)
    params = {}
    for name, (i, j) in RING_ARMS.items():
        params[f"l{name}"], params[f"r{name}"] = fit_coil(omega, between[min(i, j), max(i, j)])
    params["c4"] = fit_capacitance(omega, between[0, 3])
    for name, index in RING_SHUNTS.items():
        if name in ("diff", "out_n"):
            fitted = fit_shunt_coil(omega, shunt[index], {"l": 4.6e-9, "r": 4.7, "c": 0.93e-12})
            params[f"l_{name}"], params[f"r_{name}"], params[f"c_{name}"] = fitted["l"], fitted["r"], fitted["c"]
        else:
            params[f"c_{name}"] = fit_capacitance(omega, shunt[index])
    return params


def fit_spdt(omega, low, high):
    params = {}
    for level, matrix in (("low", low), ("high", high)):
        between, shunt = branches(matrix)
        for name, (i, j) in SPDT_BRANCHES.items():
            y = shunt[i] if j is None else between[i, j]
            params[f"g_{name}_{level}"], params[f"c_{name}_{level}"] = fit_element(omega, y)
    return params


def fit_stage(omega, matrix):
    g_out, c_out = fit_element(omega, matrix[:, 1, 1])
    output = refine(stage_output, ("g_out", "c_out", "l_out", "r_out"),
                    {"g_out": g_out, "c_out": c_out, "l_out": 8e-9, "r_out": 8.0}, omega, matrix[:, 1, 1])
    g_in, c_in = fit_element(omega, matrix[:, 0, 0])
    guess = {"c_in": max(c_in, 0.5e-12), "g_in": 0.02, "l_in": 4e-9, "r_in": 4.0, "c_return": 10e-12, "g_return": 1e-3}
    names = ("c_in", "g_in", "l_in", "r_in", "c_return", "g_return")
    inputs = refine(stage_input, names, guess, omega, matrix[:, 0, 0])
    forward = fit_transconductance(omega, matrix[:, 1, 0])
    reverse = dict(zip(("g_reverse", "c_reverse"), fit_element(omega, matrix[:, 0, 1])))
    return {**inputs, **forward, **reverse, **output}


def fit_vga(omega, states):
    """states: {VGA state name: admittance matrix}, as blockruns.VGA_STATES names them.

    The input and output admittances move a little with the number of units switched
    on, so they are fitted halfway between every bit off and every bit on.
    """
    off = states["code0"]
    middle = (off + states["full"]) / 2
    params = {}
    between, shunt = branches(middle[:, :3, :3])
    for name, (i, j) in VGA_INPUT_BRANCHES.items():
        y = shunt[i] if j is None else between[i, j]
        params[f"g_{name}"], params[f"c_{name}"] = fit_element(omega, y)
    for vga, (positive, negative) in VGA_OUTPUTS.items():
        outputs = middle[:, [positive, negative]][:, :, [positive, negative]]
        between, shunt = branches(outputs)
        params[f"g_{vga}_pn"], params[f"c_{vga}_pn"] = fit_element(omega, between[0, 1])
        params[f"g_{vga}_p"], params[f"c_{vga}_p"] = fit_element(omega, shunt[0])
        params[f"g_{vga}_n"], params[f"c_{vga}_n"] = fit_element(omega, shunt[1])
        for source in [f"{vga}feed", *vga_bit_names(vga)]:
            part = off if source.endswith("feed") else states[f"w{source}"] - off
            for entry in VGA_ENTRIES:
                out = positive if entry[0] == "p" else negative
                into = 0 if entry[1] == "p" else 1
                fitted = fit_transconductance(omega, part[:, out, into])
                for name, value in fitted.items():
                    params[f"{name}_{source}_{entry}"] = value
    return params


# Kit devices

def kit_devices(frequency, kit):
    """Sheet resistance and width loss of res_generic_po, area capacitance and edge growth of the MIM.

    res_generic_po follows R = sheet l / (w - loss) and the MIM C = area (w + edge)(l + edge),
    so two sizes of each give both terms.
    """
    index = int(np.argmin(np.abs(frequency - 2.45e9)))
    omega = 2 * np.pi * frequency[index]
    resistances = [1 / kit[f"vd_res_{n}"][index].real for n in range(len(blockruns.RESISTOR_SIZES))]
    (width0, length0), (width1, length1) = blockruns.RESISTOR_SIZES
    sheet, loss = np.linalg.solve(np.array([[length0, resistances[0]], [length1, resistances[1]]]),
                                  np.array([resistances[0] * width0, resistances[1] * width1]))
    capacitances = [kit[f"vd_mim_{n}"][index].imag / omega for n in range(len(blockruns.MIM_SIZES))]
    (side0, other0), (side1, other1) = blockruns.MIM_SIZES
    if side0 != other0 or side1 != other1:
        raise FitError("the MIM test plates must be square")
    root = (np.sqrt(capacitances[1]) - np.sqrt(capacitances[0])) / (side1 - side0)
    edge = np.sqrt(capacitances[0]) / root - side0
    values = {"sheet_ohm": float(sheet), "width_loss_um": float(loss), "area_f_per_um2": float(root ** 2), "edge_um": float(edge)}
    if not all(np.isfinite(list(values.values()))) or sheet <= 0 or root <= 0:
        raise FitError(f"kit devices give no usable terms: {values}")
    return values


def resistance(kit, width, length):
    return kit["sheet_ohm"] * length / (width - kit["width_loss_um"])


def capacitance(kit, width, length):
    return kit["area_f_per_um2"] * (width + kit["edge_um"]) * (length + kit["edge_um"])


# Residuals

def s_matrix(matrix):
    """S-parameters in Z0 of a nodal admittance matrix, at each frequency."""
    identity = np.eye(matrix.shape[1])
    return np.linalg.solve((identity + Z0 * matrix).transpose(0, 2, 1), (identity - Z0 * matrix).transpose(0, 2, 1)).transpose(0, 2, 1)


def residual(model, measured):
    """Largest error of any S-parameter in Z0."""
    return float(np.max(np.abs(s_matrix(model) - s_matrix(measured))))


def fit_all(frequency, blocks, vga, kit, band):
    """Every block's parameters over one band, and each block's residual there.

    Returns {"kit", "lumped_inductor", ..., "vga_pair"} and {block: residual}.
    """
    low, high = BANDS[band]
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 4:
        raise FitError(f"fewer than four frequencies in the {band} band")
    omega = 2 * np.pi * frequency[inside]
    pick = {name: matrix[inside] for name, matrix in blocks.items()}
    vga_states = {name: matrix[inside] for name, matrix in vga.items()}

    params = {"kit": kit_devices(frequency, kit)}
    residuals = {}
    params["lumped_inductor"] = fit_lumped_inductor(omega, pick["lumped_inductor"])
    residuals["lumped_inductor"] = residual(lumped_inductor_matrix(params["lumped_inductor"], omega), pick["lumped_inductor"])
    for name, fit, matrix in (("hybrid90_lp", fit_hybrid90_lp, hybrid90_lp_matrix),
                              ("hybrid90_hp", fit_hybrid90_hp, hybrid90_hp_matrix),
                              ("hybrid180", fit_hybrid180, hybrid180_matrix)):
        params[name] = fit(omega, pick[name])
        residuals[name] = residual(matrix(params[name], omega), pick[name])
    params["spdt"] = fit_spdt(omega, pick["spdt_sel0"], pick["spdt_sel1"])
    residuals["spdt"] = max(residual(spdt_matrix(params["spdt"], omega, "low"), pick["spdt_sel0"]),
                            residual(spdt_matrix(params["spdt"], omega, "high"), pick["spdt_sel1"]))
    for name in ("buffer", "driver"):
        params[name] = fit_stage(omega, pick[name])
        residuals[name] = residual(stage_matrix(params[name], omega), pick[name])
    params["vga_pair"] = fit_vga(omega, vga_states)
    on = {state: ({state} if state in blockruns.BITS else set(blockruns.BITS) if state == "full" else set())
          for state in blockruns.VGA_STATES}
    residuals["vga_pair"] = max(residual(vga_matrix(params["vga_pair"], omega, on[state]), vga_states[state])
                                for state in blockruns.VGA_STATES)
    return params, residuals
