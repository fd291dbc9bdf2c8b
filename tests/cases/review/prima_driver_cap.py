#!/usr/bin/env python3
import math

import numpy as np

C_DRIVER = 40e-15
RESISTANCE = 1e3
C_SINK = 40e-15
TAU = RESISTANCE * C_SINK

# NODAL NET
conductance = 1.0 / RESISTANCE
g_nodal = np.array([[conductance, -conductance], [-conductance, conductance]])
c_nodal = np.diag([C_DRIVER, C_SINK])


def mna(g_net, c_net):
    size = g_net.shape[0]
    g_full = np.zeros((size + 1, size + 1))
    c_full = np.zeros((size + 1, size + 1))
    g_full[:size, :size] = g_net
    c_full[:size, :size] = c_net
    g_full[0, size] = 1.0
    g_full[size, 0] = -1.0
    b_full = np.zeros((size + 1, 1))
    b_full[size, 0] = -1.0
    return g_full, c_full, b_full


g_mna, c_mna, b_mna = mna(g_nodal, c_nodal)
l_sink = np.array([[0.0], [1.0], [0.0]])
G_SCALE = np.linalg.norm(g_mna, 2)


def arnoldi(g_full, c_full, b_full, order):
    start = np.linalg.solve(g_full, b_full)[:, 0]
    basis = [start / np.linalg.norm(start)]
    while len(basis) < order:
        vector = -np.linalg.solve(g_full, c_full @ basis[-1])
        before = np.linalg.norm(vector)
        # two passes of modified Gram-Schmidt
        for _ in range(2):
            for column in basis:
                vector = vector - (column @ vector) * column
        if np.linalg.norm(vector) < 1e-12 * before:
            break
        basis.append(vector / np.linalg.norm(vector))
    return np.column_stack(basis)


def step_response(g_red, c_red, b_red, l_red, times):
    # backward Euler also copes with a singular Cr and with Gr = 0
    step = times[1] - times[0]
    matrix = c_red / step + g_red
    if singular(matrix):
        return None
    state = np.zeros(g_red.shape[0])
    output = np.zeros(len(times))
    for index in range(1, len(times)):
        state = np.linalg.solve(matrix, c_red @ state / step + b_red[:, 0])
        output[index] = l_red[:, 0] @ state
    return output


def pole_residue_step(g_red, c_red, b_red, l_red, times):
    if np.linalg.matrix_rank(c_red) < c_red.shape[0] or not b_red.any():
        return None
    poles, vectors = np.linalg.eig(-np.linalg.solve(c_red, g_red))
    left = l_red[:, 0] @ vectors
    right = np.linalg.solve(vectors, np.linalg.solve(c_red, b_red[:, 0]))
    residues = left * right
    output = np.zeros(len(times))
    for pole, residue in zip(poles, residues):
        output = output + np.real(residue / pole * (np.exp(pole * times) - 1.0))
    return output


def crossing(times, values, level):
    if values is None:
        return None
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return times[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def transfer(g_red, c_red, b_red, l_red, frequency):
    return (l_red.T @ np.linalg.solve(g_red + frequency * c_red, b_red))[0, 0]


def admittance_capacitance(g_red, c_red, b_red, frequency=1e16):
    # Y(s)/s far above every pole leaves the direct capacitive term
    return transfer(g_red, c_red, b_red, b_red, frequency) / frequency


def singular(matrix, scale=None):
    # Gr is judged against the full G, because a 1 by 1 Gr of rounding size has condition 1
    values = np.linalg.svd(matrix, compute_uv=False)
    reference = values.max() if scale is None else scale
    return values.min() <= 1e-12 * reference


def moments(g_red, c_red, b_red, l_red, count):
    if singular(g_red, G_SCALE):
        return None
    state = np.linalg.solve(g_red, b_red)
    values = []
    for _ in range(count):
        values.append((l_red.T @ state)[0, 0])
        state = -np.linalg.solve(g_red, c_red @ state)
    return values


def poles(g_red, c_red):
    # infinite eigenvalues of a singular Cr drop out as zero reciprocals
    if not singular(g_red, G_SCALE):
        reciprocals = np.linalg.eigvals(-np.linalg.solve(g_red, c_red))
        scale = np.abs(reciprocals).max()
        return np.array([1.0 / value for value in reciprocals if abs(value) > 1e-9 * scale])
    return np.linalg.eigvals(-np.linalg.solve(c_red, g_red))


def show(value, unit_scale, unit):
    if value is None:
        return "none"
    return f"{value * unit_scale:.4g} {unit}"


def report(label, g_red, c_red, b_red, l_red):
    times = np.arange(0.0, 400e-12, 0.01e-12)
    time_domain = crossing(times, step_response(g_red, c_red, b_red, l_red, times), 0.5)
    from_poles = crossing(times, pole_residue_step(g_red, c_red, b_red, l_red, times), 0.5)
    sink_moments = moments(g_red, c_red, b_red, l_red, 2)
    admittance_moments = moments(g_red, c_red, b_red, b_red, 3)
    singular_values = np.linalg.svd(c_red, compute_uv=False)
    rank = np.linalg.matrix_rank(c_red, tol=1e-9 * max(singular_values.max(), 1e-30))
    print(f"{label}")
    print(f"  Gr = {np.array2string(g_red, precision=4)}".replace("\n", " "))
    print(f"  Cr = {np.array2string(c_red, precision=4)}".replace("\n", " "))
    print(f"  Br = {np.array2string(b_red[:, 0], precision=4)}")
    print(f"  Cr rank = {rank} of {c_red.shape[0]}, singular values {np.array2string(singular_values, precision=3)}")
    if sink_moments is None:
        print("  sink moments = none (Gr singular)")
    else:
        print(f"  sink m0 = {sink_moments[0]:.6g}, m1 = {sink_moments[1] * 1e12:.6g} ps")
    if admittance_moments is not None:
        print(f"  admittance y1 = {admittance_moments[1] * 1e15:.6g} fF")
    print(f"  poles = {np.array2string(poles(g_red, c_red) * 1e-9, precision=4)} per ns")
    print(f"  sink H(0) = {transfer(g_red, c_red, b_red, l_red, 1e-3):.6g}")
    print(f"  50% step delay, time domain = {show(time_domain, 1e12, 'ps')}, pole-residue = {show(from_poles, 1e12, 'ps')}")
    print(f"  direct capacitance of Y(s) = {admittance_capacitance(g_red, c_red, b_red) * 1e15:.4g} fF")


print(f"exact 50% step delay = ln 2 * {TAU * 1e12:.0f} ps = {math.log(2) * TAU * 1e12:.4f} ps")
report("full MNA", g_mna, c_mna, b_mna, l_sink)

# PRIMA ON THE WHOLE MNA SYSTEM
for order in (1, 2, 3):
    basis = arnoldi(g_mna, c_mna, b_mna, order)
    report(f"PRIMA order {order} (basis has {basis.shape[1]} columns)",
           basis.T @ g_mna @ basis, basis.T @ c_mna @ basis,
           basis.T @ b_mna, basis.T @ l_sink)

# DRIVER NODE KEPT, OTHER NODES REDUCED
other_g = g_nodal[1:, 1:]
other_c = c_nodal[1:, 1:]
start = -np.linalg.solve(other_g, g_nodal[1:, :1])[:, 0]
other_basis = (start / np.linalg.norm(start)).reshape(-1, 1)
projection = np.zeros((2, 2))
projection[0, 0] = 1.0
projection[1:, 1:] = other_basis
g_kept, c_kept, b_kept = mna(projection.T @ g_nodal @ projection, projection.T @ c_nodal @ projection)
l_kept = np.zeros((3, 1))
l_kept[1:2, 0] = other_basis[0]
report("driver node kept, diag(1, V) with V of order 1", g_kept, c_kept, b_kept, l_kept)
