# ============================================================================
# prototype.py
# Element values of the doubly terminated elliptic prototype
# ============================================================================
"""Moves the 0.3 dB, 50 dB elliptic ladder to a smaller passband ripple.

The ladder has shunt C1, C3, C5 and series L2 || C2, L4 || C4 between 1 ohm
terminations. Starting from the tabulated design, a damped Gauss-Newton search
holds the two inner passband minima and the band edge at -ripple, and the
stopband equiripple from ws on. The result is then scaled so that the gain is
0.3 dB below its DC value at 1 rad/s, the filter's edge definition.
"""

import sys

import numpy as np

TABLE = np.array([1.1570, 0.9448, 0.4107, 1.9393, 1.1679, 0.1466, 1.3588])
NAMES = ("C1", "L2", "C2", "C3", "L4", "C4", "C5")
STOP_EDGE = 1.545


def gain_db(values, omega):
    c1, l2, c2, c3, l4, c4, c5 = values
    out = []
    for w in np.atleast_1d(omega):
        s = 1j * w
        y2, y4 = 1 / (s * l2) + s * c2, 1 / (s * l4) + s * c4
        matrix = np.array([[1 + s * c1 + y2, -y2, 0], [-y2, s * c3 + y2 + y4, -y4], [0, -y4, s * c5 + y4 + 1]])
        out.append(20 * np.log10(abs(np.linalg.solve(matrix, [1, 0, 0])[2]) * 2))
    return np.array(out)


def residuals(values, ripple):
    passband = np.linspace(0.02, 1.0, 500)
    gain = gain_db(values, passband)
    inner = [index for index in range(1, passband.size - 1) if gain[index] < gain[index - 1] and gain[index] <= gain[index + 1]]
    minima = sorted(gain[inner])[:2] if len(inner) >= 2 else [0.0, 0.0]
    stop = np.linspace(STOP_EDGE, 6, 1500)
    loss = -gain_db(values, stop)
    peaks = [loss[index] for index in range(1, stop.size - 1) if loss[index] < loss[index - 1] and loss[index] <= loss[index + 1]]
    peaks = (peaks + [loss[-1]])[:2]
    return np.array([minima[0] + ripple, minima[1] + ripple, gain_db(values, 1.0)[0] + ripple,
                     (loss[0] - peaks[0]) / 10, (loss[0] - peaks[1]) / 10])


def design(ripple):
    values = TABLE.copy()
    for _ in range(80):
        error = residuals(values, ripple)
        jacobian = np.array([(residuals(values * (1 + 1e-5 * (np.arange(7) == k)), ripple) - error) / (1e-5 * values[k])
                             for k in range(7)]).T
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        values = values + np.clip(step, -0.02 * values, 0.02 * values)
    # edge at the 0.3 dB point
    omega = np.linspace(0.9, 1.3, 40001)
    gain = gain_db(values, omega)
    edge = omega[np.nonzero(gain < -0.3)[0][0]]
    return values * edge, residuals(values, ripple)


if __name__ == "__main__":
    ripple = float(sys.argv[1]) if len(sys.argv) > 1 else 0.1
    values, error = design(ripple)
    print(f"ripple {ripple} dB, residuals {np.round(error, 4)}")
    for name, value in zip(NAMES, values):
        print(f"{name} {value:.4f}")
    omega = np.linspace(0.01, 1.0, 2000)
    print(f"passband spread {np.ptp(gain_db(values, omega)):.3f} dB")
    print(f"loss at 5/2.55 {-gain_db(values, 5 / 2.55)[0]:.2f} dB, at {STOP_EDGE} {-gain_db(values, STOP_EDGE)[0]:.2f} dB")
    print(f"zeros {1 / np.sqrt(values[1] * values[2]):.4f} {1 / np.sqrt(values[4] * values[5]):.4f}")
