"""Continuous-time loop filter, sampled exactly once per clock.

Time is in clock periods and every state is in units of the differential full
scale (0.4 V).  The first integrator sums the input and the DAC charge and
feeds the second; the resonator returns the second integrator's output to the
first; the comparator sees both outputs through the summing network's pole:

    dx1/dt = k1 (u - v p(t)) - kg x2
    dx2/dt = k2 x1
    dy/dt  = (w1 x1 + w2 x2 - y) / tau_s

The DAC pulse p(t) is the phi2 dump: zero in the first half period, then an
exponential of time constant tau_d from t = 1/2, scaled to unit area.
"""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


@dataclass
class Loop:
    k1: float
    k2: float
    kg: float
    w1: float
    w2: float
    tau_s: float
    tau_d: float = 0.1
    pulse_start: float = 0.5

    def matrices(self):
        """State matrix and input vectors of (x1, x2, y)."""
        a = np.array([
            [0.0, -self.kg, 0.0],
            [self.k2, 0.0, 0.0],
            [self.w1 / self.tau_s, self.w2 / self.tau_s, -1.0 / self.tau_s],
        ])
        b_input = np.array([self.k1, 0.0, 0.0])
        b_dac = np.array([-self.k1, 0.0, 0.0])
        return a, b_input, b_dac

    def sampled(self):
        """Per-clock transition, input and DAC vectors of the exact discretisation."""
        a, b_input, b_dac = self.matrices()
        size = a.shape[0]

        # hold the input over one clock
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = a
        block[:size, size] = b_input
        full = expm(block)
        phi, gamma_input = full[:size, :size], full[:size, size]

        # phi2 pulse: a decaying source state of unit area, silent before pulse_start
        area = self.tau_d * (1.0 - np.exp(-(1.0 - self.pulse_start) / self.tau_d))
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = a
        block[:size, size] = b_dac
        block[size, size] = -1.0 / self.tau_d
        start = np.zeros(size + 1)
        start[size] = 1.0 / area
        second = expm(block * (1.0 - self.pulse_start))
        gamma_dac = (second @ start)[:size]
        return phi, gamma_input, gamma_dac

    def impulse(self, count):
        """Comparator input at clocks 1..count after a unit DAC decision at clock 0."""
        phi, _, gamma_dac = self.sampled()
        response = []
        state = gamma_dac.copy()
        for _ in range(count):
            response.append(state[2])
            state = phi @ state
        return np.array(response)

    def run(self, inputs, start=None):
        """Bitstream (+1/-1) and states for one input sample per clock."""
        phi, gamma_input, gamma_dac = self.sampled()
        state = np.zeros(3) if start is None else np.asarray(start, dtype=float)
        inputs = np.asarray(inputs, dtype=float)
        bits = np.empty(inputs.size)
        states = np.empty((inputs.size, 3))
        for index, value in enumerate(inputs):
            bit = 1.0 if state[2] >= 0.0 else -1.0
            bits[index] = bit
            states[index] = state
            state = phi @ state + gamma_input * value + gamma_dac * bit
        return bits, states


def run_many(loops, inputs):
    """Bitstreams (+1/-1) of several loops at once, one loop and one input record a row.

    The rows step together, so a sweep of levels and loops costs about one record.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[0] != len(loops):
        raise ValueError(f"inputs of shape {inputs.shape} for {len(loops)} loops")
    cache = {}
    rows = []
    for loop in loops:
        if id(loop) not in cache:
            cache[id(loop)] = loop.sampled()
        rows.append(cache[id(loop)])
    phi = np.array([row[0] for row in rows])
    gamma_input = np.array([row[1] for row in rows]).T
    gamma_dac = np.array([row[2] for row in rows]).T
    a = [[phi[:, i, j].copy() for j in range(3)] for i in range(3)]
    x0 = np.zeros(len(loops))
    x1 = np.zeros(len(loops))
    x2 = np.zeros(len(loops))
    columns = np.ascontiguousarray(inputs.T)
    bits = np.empty_like(columns)
    for index, u in enumerate(columns):
        bit = np.where(x2 >= 0.0, 1.0, -1.0)
        bits[index] = bit
        x0, x1, x2 = (
            a[0][0] * x0 + a[0][1] * x1 + a[0][2] * x2 + gamma_input[0] * u + gamma_dac[0] * bit,
            a[1][0] * x0 + a[1][1] * x1 + a[1][2] * x2 + gamma_input[1] * u + gamma_dac[1] * bit,
            a[2][0] * x0 + a[2][1] * x1 + a[2][2] * x2 + gamma_input[2] * u + gamma_dac[2] * bit,
        )
    return bits.T


def ntf_impulse(omega0, count):
    """Impulse response of L = (1 - NTF)/NTF for NTF = 1 - 2 cos(w0) z^-1 + z^-2."""
    c = np.cos(omega0)
    response = np.zeros(count + 3)
    # L(z) (1 - 2c z^-1 + z^-2) = 2c z^-1 - z^-2
    drive = np.zeros(count + 3)
    drive[1], drive[2] = 2 * c, -1.0
    for n in range(count + 3):
        response[n] = drive[n] + (2 * c * response[n - 1] if n >= 1 else 0.0) - (response[n - 2] if n >= 2 else 0.0)
    return response[1 : count + 1]


def run_ntf(omega0, inputs):
    """Ideal discrete-time loop with NTF = 1 - 2 cos(w0) z^-1 + z^-2 and a 1-bit quantiser."""
    c = np.cos(omega0)
    inputs = np.asarray(inputs, dtype=float)
    bits = np.empty(inputs.size)
    error_1 = error_2 = 0.0
    for index, value in enumerate(inputs):
        wanted = value - 2 * c * error_1 + error_2
        bit = 1.0 if wanted >= 0.0 else -1.0
        bits[index] = bit
        error_1, error_2 = bit - wanted, error_1
    return bits
