import numpy as np

from measure.wrdata import MeasureError

BITS = 6
FULL_SCALE = 64
# fitting band, around the filter's corners
PHASE_BAND_HZ = (1e5, 1e7)


def bits(code):
    """The bit pattern of a code, with a leading one for the ladder's code-independent term."""
    return np.array([1.0] + [(code >> bit) & 1 for bit in range(BITS)])


def band(frequency, limits=PHASE_BAND_HZ):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {limits[0]:.3g} and {limits[1]:.3g} Hz")
    return inside


def fit_delay(frequency, transfer):
    """Delay of a transfer against its value at the lowest point, least squares on the phase."""
    inside = band(frequency)
    omega = 2 * np.pi * (frequency[inside] - frequency[0])
    phase = np.unwrap(np.angle(transfer[inside] / transfer[0]))
    return float(-np.sum(phase * omega) / np.sum(omega * omega))


def fit_linear(frequency, immittance):
    """Real part and the slope of the imaginary part against omega: R + sL, or G + sC."""
    inside = band(frequency)
    omega = 2 * np.pi * frequency[inside]
    real = float(np.mean(immittance[inside].real))
    slope = float(np.sum(immittance[inside].imag * omega) / np.sum(omega * omega))
    return real, slope


def fit_series(frequency, impedance):
    """R + sL through an impedance."""
    return fit_linear(frequency, impedance)


def fit_shunt(frequency, admittance):
    """G + sC through an admittance."""
    return fit_linear(frequency, admittance)


class Dcca:
    """Current follower from X to Z.

    alpha(code, f) = sum over the bits and the ladder's constant term of bit * weight(f), with
    complex weights measured on a frequency grid; X pin impedance r_x + s L_x; Z output
    admittance G_z + s C_z."""

    def __init__(self, frequency, weights, rx, lx, gz, cz, residual=0.0):
        self.frequency = np.asarray(frequency, dtype=float)
        self.weights = np.asarray(weights, dtype=complex)
        if self.weights.shape != (BITS + 1, len(self.frequency)):
            raise MeasureError(f"weights of shape {self.weights.shape} for {len(self.frequency)} points")
        self.rx = rx
        self.lx = lx
        self.gz = gz
        self.cz = cz
        self.weight_residual = residual

    @classmethod
    def ideal(cls):
        weights = [0.0] + [2 ** bit / FULL_SCALE for bit in range(BITS)]
        return cls([1.0, 1e12], np.outer(weights, [1, 1]), 0.0, 0.0, 0.0, 0.0)

    def weights_at(self, frequency):
        scale = np.log(self.frequency)
        where = np.log(frequency)
        return np.array([np.interp(where, scale, row.real) + 1j * np.interp(where, scale, row.imag)
                         for row in self.weights])

    def alpha(self, code):
        return float(bits(code) @ self.weights[:, 0].real)

    def error(self, code):
        return self.alpha(code) / (code / FULL_SCALE) - 1

    def gain(self, code, s):
        return bits(code) @ self.weights_at(np.abs(np.imag(s)) / (2 * np.pi))

    def delay(self, code, frequency):
        """Delay of the gain at one frequency against its low-frequency value."""
        phase = np.angle(complex(self.gain(code, 2j * np.pi * frequency)) / self.alpha(code))
        return float(-phase / (2 * np.pi * frequency))

    def pin_impedance(self, s):
        return self.rx + s * self.lx

    def output_admittance(self, s):
        return self.gz + s * self.cz


def code_matrix(codes):
    if len(codes) < BITS + 1:
        raise MeasureError(f"{len(codes)} codes cannot give {BITS + 1} weights")
    matrix = np.array([bits(code) for code in codes])
    if np.linalg.matrix_rank(matrix) < BITS + 1:
        raise MeasureError("the measured codes do not separate every bit")
    return matrix


def fit(transfers, outputs):
    """A Dcca from pin runs {code: (frequency, ix, iz, vx)} and Z runs {code: (frequency, iz, vz)}."""
    codes = sorted(transfers)
    frequency = transfers[codes[0]][0]
    responses, series = [], []
    for code in codes:
        this_frequency, ix, iz, vx = transfers[code]
        if not np.array_equal(this_frequency, frequency):
            raise MeasureError(f"DCCA sweep at code {code} differs from the others")
        responses.append(iz / ix)
        series.append(fit_series(frequency, vx / ix))
    responses = np.array(responses)
    gains = responses[:, 0].real
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError(f"DCCA gains not positive: {gains}")

    # weights by least squares at each frequency; the residual tells how well the bits add
    matrix = code_matrix(codes)
    weights = np.linalg.lstsq(matrix, responses, rcond=None)[0]
    residual = float(np.max(np.abs(matrix @ weights[:, 0].real / gains - 1)))

    if not outputs:
        raise MeasureError("no Z admittance run")
    shunt = [fit_shunt(f, iz / vz) for f, iz, vz in outputs.values()]

    rx, lx = np.mean(series, axis=0)
    gz, cz = np.mean(shunt, axis=0)
    return Dcca(frequency, weights, float(rx), float(lx), float(gz), float(cz), residual)
