"""Switched-capacitor charge model"""

import cmath
import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.optimize import minimize_scalar

CLOCK_HZ = 5e6
POLE_HZ = 100e3
POLE_Q = 1 / math.sqrt(2)
TONES_HZ = (50e3, 100e3, 200e3)

# Voltages are deviations from vcm. Summing nodes sit at vcm once an integrator has settled.
REFERENCE = "vcm"
INPUT = "vin"


@dataclass(frozen=True)
class Integrator:
    summing: str
    output: str
    units: int


@dataclass(frozen=True)
class Branch:
    """A switched capacitor. top and bottom name the node each plate is switched to in phase 1 and in phase 2."""

    name: str
    units: int
    top: tuple
    bottom: tuple


@dataclass(frozen=True)
class Network:
    integrators: tuple
    branches: tuple

    def outputs(self):
        return [integrator.output for integrator in self.integrators]

    def state_size(self):
        return len(self.integrators) + len(self.branches)


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = next(i for i in range(column, size) if rows[i][column] != 0)
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(size):
            if i != column and rows[i][column] != 0:
                factor = rows[i][column] / rows[column][column]
                rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def _inverse(matrix):
    size = len(matrix)
    columns = [_solve(matrix, [0 * matrix[0][0] + int(i == j) for i in range(size)]) for j in range(size)]
    return [[columns[j][i] for j in range(size)] for i in range(size)]


def phase_map(network, phase, number=Fraction):
    """(A, B) of one phase: state after = A state before + B vin, with vin taken at the end of the phase.

    The state holds each integrator's output and each branch's charge (units times its bottom plate's voltage)
    as the phase before left it. A branch whose top plate joins a summing node in this phase hands that
    integrator the change of its charge, so that the summing node's own charge is kept."""
    index = phase - 1
    outputs = network.outputs()
    count = len(outputs)
    size = network.state_size()
    active = [i for i, integrator in enumerate(network.integrators)
              if any(branch.top[index] == integrator.summing for branch in network.branches)]

    # Express every node at the end of the phase as (unknown part, old-state part, vin part)
    def node_value(node):
        unknown = [number(0)] * len(active)
        old = [number(0)] * size
        drive = number(0)
        if node == INPUT:
            drive = number(1)
        elif node in outputs:
            position = outputs.index(node)
            if position in active:
                unknown[active.index(position)] = number(1)
            else:
                old[position] = number(1)
        elif node != REFERENCE:
            raise ValueError(f"a bottom plate is switched to {node}, which is neither driven nor the reference")
        return unknown, old, drive

    # Charge kept at each active summing node
    matrix, old_rows, drive_rows = [], [], []
    for i in active:
        integrator = network.integrators[i]
        unknown = [number(0)] * len(active)
        old = [number(0)] * size
        drive = number(0)
        unknown[active.index(i)] += integrator.units
        old[i] += integrator.units
        for b, branch in enumerate(network.branches):
            if branch.top[index] != integrator.summing:
                continue
            old[count + b] += 1
            node_unknown, node_old, node_drive = node_value(branch.bottom[index])
            unknown = [u + branch.units * n for u, n in zip(unknown, node_unknown)]
            old = [o - branch.units * n for o, n in zip(old, node_old)]
            drive -= branch.units * node_drive
        matrix.append(unknown)
        old_rows.append(old)
        drive_rows.append(drive)

    # Active outputs in terms of the old state and vin
    inverse = _inverse(matrix) if active else []
    solved_old = [[sum(inverse[r][k] * old_rows[k][c] for k in range(len(active))) for c in range(size)]
                  for r in range(len(active))]
    solved_drive = [sum(inverse[r][k] * drive_rows[k] for k in range(len(active))) for r in range(len(active))]

    def resolve(node):
        unknown, old, drive = node_value(node)
        row = list(old)
        for r, weight in enumerate(unknown):
            if weight:
                row = [a + weight * b for a, b in zip(row, solved_old[r])]
                drive += weight * solved_drive[r]
        return row, drive

    a_rows, b_column = [], []
    for i, output in enumerate(outputs):
        if i in active:
            row, drive = resolve(output)
        else:
            row, drive = [number(int(c == i)) for c in range(size)], number(0)
        a_rows.append(row)
        b_column.append(drive)
    for branch in network.branches:
        row, drive = resolve(branch.bottom[index])
        a_rows.append([branch.units * value for value in row])
        b_column.append(branch.units * drive)
    return a_rows, b_column


def _multiply(left, right):
    return [[sum(left[i][k] * right[k][j] for k in range(len(right))) for j in range(len(right[0]))]
            for i in range(len(left))]


def period_map(network, number=Fraction):
    """(A, B1, B2) of one clock period, phase 1 then phase 2, read at the end of phase 2."""
    a1, b1 = phase_map(network, 1, number)
    a2, b2 = phase_map(network, 2, number)
    a = _multiply(a2, a1)
    b_first = [row[0] for row in _multiply(a2, [[value] for value in b1])]
    return a, b_first, b2


def dc_gains(network):
    """Exact DC gain from vin to each integrator output, as read at the end of phase 2."""
    a, b_first, b_second = period_map(network)
    size = len(a)
    identity_less = [[Fraction(int(i == j)) - a[i][j] for j in range(size)] for i in range(size)]
    state = _solve(identity_less, [x + y for x, y in zip(b_first, b_second)])
    return {output: state[i] for i, output in enumerate(network.outputs())}


def responses(network, frequencies_hz, clock_hz=CLOCK_HZ):
    """Complex response from vin to each integrator output, sampled at the end of phase 2."""
    a, b_first, b_second = (np.array(part, dtype=float) for part in period_map(network, float))
    period = 1 / clock_hz
    identity = np.eye(len(a))
    found = {output: [] for output in network.outputs()}
    for frequency in np.atleast_1d(frequencies_hz):
        delay = cmath.exp(-2j * math.pi * frequency * period)
        half_delay = cmath.exp(-1j * math.pi * frequency * period)
        state = np.linalg.solve(identity - a * delay, b_first * half_delay + b_second)
        for i, output in enumerate(network.outputs()):
            found[output].append(state[i])
    return {output: np.array(values) for output, values in found.items()}


def poles(network):
    a = np.array(period_map(network, float)[0], dtype=float)
    return [value for value in np.linalg.eigvals(a) if abs(value) > 1e-9]


def pole_frequency_and_q(network, clock_hz=CLOCK_HZ):
    """f0 and Q of the complex pole pair, mapped back through the bilinear transform with the pre-warp at f0."""
    pair = [value for value in poles(network) if value.imag > 1e-12]
    if len(pair) != 1:
        raise ValueError(f"expected one complex pole pair, found poles {poles(network)}")
    period = 1 / clock_hz
    analog = (2 / period) * (pair[0] - 1) / (pair[0] + 1)
    warped = abs(analog)
    return math.atan(warped * period / 2) / (math.pi * period), warped / (-2 * analog.real)


def target_denominator(pole_hz=POLE_HZ, q=POLE_Q, clock_hz=CLOCK_HZ):
    """(b1, b0) of z^2 + b1 z + b0, the Butterworth pole pair pre-warped to pole_hz and mapped by the bilinear transform."""
    warp = math.tan(math.pi * pole_hz / clock_hz)
    scale = 1 + warp / q + warp ** 2
    return 2 * (warp ** 2 - 1) / scale, (1 - warp / q + warp ** 2) / scale


def butterworth_magnitude(frequency_hz, pole_hz=POLE_HZ):
    return 1 / math.sqrt(1 + (frequency_hz / pole_hz) ** 4)


def response_errors_db(network, tones_hz=TONES_HZ, output="vout"):
    gains = np.abs(responses(network, tones_hz)[output])
    return [20 * math.log10(gain / butterworth_magnitude(tone)) for gain, tone in zip(gains, tones_hz)]


def peak_ratio(network, inner="v1", output="vout", clock_hz=CLOCK_HZ):
    """Peak over frequency of the inner integrator's response over the output's peak."""

    def magnitude(name, frequency):
        return abs(responses(network, [frequency], clock_hz)[name][0])

    def peak(name):
        grid = np.linspace(0, clock_hz / 2, 2001)
        values = np.abs(responses(network, grid, clock_hz)[name])
        best = int(np.argmax(values))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        if high <= low:
            return values[best]
        refined = minimize_scalar(lambda f: -magnitude(name, f), bounds=(low, high), method="bounded",
                                  options={"xatol": 1.0})
        return max(values[best], -refined.fun)

    return peak(inner) / peak(output)


def simulate(network, input_phase1, input_phase2):
    """Outputs at the end of each period's phase 2 from the input's values at the end of each phase."""
    a1, b1 = (np.array(part, dtype=float) for part in phase_map(network, 1, float))
    a2, b2 = (np.array(part, dtype=float) for part in phase_map(network, 2, float))
    state = np.zeros(network.state_size())
    readings = {output: [] for output in network.outputs()}
    for first, second in zip(input_phase1, input_phase2):
        state = a1 @ state + b1 * first
        state = a2 @ state + b2 * second
        for i, output in enumerate(network.outputs()):
            readings[output].append(state[i])
    return {output: np.array(values) for output, values in readings.items()}
