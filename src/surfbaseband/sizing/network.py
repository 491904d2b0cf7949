# Small-signal amplifier loop and switched mixer network

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

REFERENCE = 10e3  # the ac bench's in-band reference frequency


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Half circuit of one baseband amplifier with its source, in SI units.

    The source drives the mixer node M through r_src (its own half and Ron). R_in joins M to the
    amplifier input X, and Rf with Cf joins the output Y back to X. The first stage (gm1) drives
    node A, which the second stage (gm2) inverts onto Y, with Cc from A to Y.
    """
    r_src: float
    c_mix: float
    r_in: float
    c_in: float
    c_xa: float
    rf: float
    cf: float
    gm1: float
    g1: float
    c1: float
    cc: float
    gm2: float
    g2: float
    c2: float

    def solve(self, frequency, probe=False):
        """Node voltages M, X, A and Y at one frequency or an array of them."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        yf = 1.0 / self.rf + s * self.cf
        gin = 1.0 / self.r_in
        matrix = np.zeros((len(s), 4, 4), dtype=complex)
        matrix[:, 0, 0] = 1.0 / self.r_src + s * self.c_mix + gin
        matrix[:, 0, 1] = matrix[:, 1, 0] = -gin
        matrix[:, 1, 1] = gin + s * (self.c_in + self.c_xa) + yf
        matrix[:, 1, 2] = -s * self.c_xa
        matrix[:, 1, 3] = matrix[:, 3, 1] = -yf
        matrix[:, 2, 1] = -s * self.c_xa - (0.0 if probe else self.gm1)
        matrix[:, 2, 2] = self.g1 + s * (self.c1 + self.c_xa + self.cc)
        matrix[:, 2, 3] = -s * self.cc
        matrix[:, 3, 2] = self.gm2 - s * self.cc
        matrix[:, 3, 3] = yf + self.g2 + s * (self.c2 + self.cc)
        drive = np.zeros((len(s), 4), dtype=complex)
        if probe:
            drive[:, 2] = self.gm1
        else:
            drive[:, 0] = 1.0 / self.r_src
        nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return nodes if np.ndim(frequency) else nodes[0]

    def gain(self, frequency):
        """Output over source voltage, closed loop."""
        return self.solve(frequency)[..., 3]

    def ideal(self, frequency):
        """The same network with an ideal amplifier."""
        s = 2j * math.pi * frequency
        return -self.rf / (self.r_src + self.r_in) / (1.0 + s * self.rf * self.cf)

    def loop_gain(self, frequency):
        """Return ratio of the first stage's transconductance."""
        return -self.solve(frequency, probe=True)[..., 1]

    def pole(self):
        return 1.0 / (2.0 * math.pi * self.rf * self.cf)

    def gbw(self):
        return self.gm1 / (2.0 * math.pi * self.cc)

    def feedback_above_pole(self):
        return self.cf / (self.cf + self.c_in)


def bandwidth(loop, top=1e9):
    """The -3 dB point against 10 kHz, found on a log grid and refined by bisection."""
    reference = abs(loop.gain(REFERENCE))
    target = reference / math.sqrt(2.0)
    grid = np.logspace(math.log10(REFERENCE), math.log10(top), 161)
    values = np.abs(loop.gain(grid))
    below = np.nonzero(values < target)[0]
    if not len(below) or below[0] == 0:
        raise NetworkError("the response does not fall 3 dB between 10 kHz and 1 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(40):
        middle = math.sqrt(low * high)
        if abs(loop.gain(middle)) < target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def crossover(loop, low=1.0, high=1e11):
    """Unity loop-gain frequency and phase margin in degrees."""
    grid = np.logspace(math.log10(low), math.log10(high), 441)
    values = loop.loop_gain(grid)
    if abs(values[0]) <= 1.0:
        raise NetworkError("the loop gain is below 1 at the lowest frequency")
    phase = np.unwrap(np.angle(values))
    if abs(math.degrees(phase[0])) > 30.0:
        raise NetworkError("the loop is not negative feedback at low frequency")
    below = np.nonzero(np.abs(values) < 1.0)[0]
    if not len(below):
        raise NetworkError("the loop gain stays above 1")
    index = below[0]
    f_low, f_high = grid[index - 1], grid[index]
    for _ in range(40):
        middle = math.sqrt(f_low * f_high)
        if abs(loop.loop_gain(middle)) < 1.0:
            f_high = middle
        else:
            f_low = middle
    frequency = math.sqrt(f_low * f_high)
    angle = np.angle(loop.loop_gain(frequency))
    angle += 2 * math.pi * round((phase[index - 1] - angle) / (2 * math.pi))
    return frequency, 180.0 + math.degrees(angle)


@dataclass(frozen=True)
class Mixer:
    """Differential model of both quads on the shared RF node, with ideal switches.

    The source (EMF e, r_source) reaches the RF node through c_couple, and each quad joins it to
    its mixer node, which holds c_mix across it and 2 R_in to the amplifier's virtual ground.
    """
    r_in: float
    ron: float
    c_mix: float
    r_source: float = 100.0
    c_couple: float = 5e-12
    f_lo: float = 915e6
    f_if: float = 200e3

    def matrix(self, sign_i, sign_q):
        g_source, g_on, g_in = 1.0 / self.r_source, 1.0 / (2 * self.ron), 1.0 / (2 * self.r_in)
        omega = 2 * math.pi * (self.f_lo + self.f_if)
        total = g_source + 2 * g_on

        # states: coupling, I, Q, cos and sin of the tone, integrals of I and Q
        rf = np.zeros(7)
        rf[3], rf[0] = g_source / total, -g_source / total
        rf[1], rf[2] = g_on * sign_i / total, g_on * sign_q / total
        matrix = np.zeros((7, 7))
        source = -g_source * rf
        source[3] += g_source
        source[0] -= g_source
        matrix[0] = source / self.c_couple
        for index, sign in ((1, sign_i), (2, sign_q)):
            row = g_on * sign * rf
            row[index] -= g_on + g_in
            matrix[index] = row / self.c_mix
        matrix[3, 4], matrix[4, 3] = -omega, omega
        matrix[5, 1] = matrix[6, 2] = 1.0
        return matrix

    def baseband(self, settle=200):
        """Complex IF amplitude of the I and Q mixer nodes per volt of EMF amplitude.

        Each LO period is four quarters of fixed switch state, I leading Q. The tone's phase
        turns by the IF over each period, so one IF period of LO periods gives the IF phasor.
        """
        if min(self.r_in, self.ron, self.c_mix, self.r_source, self.c_couple) <= 0:
            raise NetworkError("mixer model needs positive parts")
        period = 1.0 / self.f_lo
        count = self.f_lo / self.f_if
        if abs(count - round(count)) > 1e-6:
            raise NetworkError("the IF must divide the LO")
        step = np.eye(7)
        for sign_i, sign_q in ((1, -1), (1, 1), (-1, 1), (-1, -1)):
            step = expm(self.matrix(sign_i, sign_q) * period / 4) @ step
        state = np.zeros(7)
        state[3] = 1.0
        for _ in range(settle):
            state = step @ state
        turns = int(round(count))
        means = np.zeros((turns, 2))
        for index in range(turns):
            state[5] = state[6] = 0.0
            state = step @ state
            means[index] = state[5:7] / period
        phasor = np.exp(-2j * math.pi * self.f_if * (np.arange(turns) + 0.5) * period)
        return 2 * np.mean(means[:, 0] * phasor), 2 * np.mean(means[:, 1] * phasor)


def conversion(mixer, loop):
    """Conversion gain in dB of I and Q, and Q's lead over I in degrees.

    The mixer model gives the IF at the mixer nodes, the ideal amplifier turns it into output
    through Rf and Cf, and the loop's own error at the IF is applied on top.
    """
    i_node, q_node = mixer.baseband()
    error = abs(loop.gain(mixer.f_if) / loop.ideal(mixer.f_if))
    transimpedance = loop.rf / abs(1 + 2j * math.pi * mixer.f_if * loop.rf * loop.cf)
    gains = [20 * math.log10(abs(node) * transimpedance / mixer.r_in * error)
             for node in (i_node, q_node)]
    lead = math.degrees(np.angle(q_node / i_node))
    return gains[0], gains[1], lead


def with_parts(loop, **parts):
    return replace(loop, **parts)
