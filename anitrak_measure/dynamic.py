"""SNR and SINAD estimates of a held tone, and the rejection of a disturbance into the held output."""

import numpy as np

from . import MeasureError, spectrum


def snr_db(amplitude, noise_rms):
    """Tone power over the noise estimate's, in dB."""
    if not amplitude > 0 or not noise_rms > 0 or not np.isfinite(amplitude * noise_rms):
        raise MeasureError(f"tone amplitude {amplitude} and noise {noise_rms} must both be positive")
    return float(10 * np.log10(amplitude ** 2 / 2 / noise_rms ** 2))


def sinad_db(snr, thd_dbc):
    """Tone power over noise and harmonics together, from the SNR and the THD (dBc)."""
    if not np.isfinite(snr) or not np.isfinite(thd_dbc):
        raise MeasureError(f"SNR {snr} and THD {thd_dbc} must be numbers")
    return float(-10 * np.log10(10 ** (-snr / 10) + 10 ** (thd_dbc / 10)))


def rejection_db(output, disturbance, frequency, rate):
    """Held-output tone over the disturbance's tone at `frequency`, in dB, each from a coherent record of
    the same read instants."""
    output, disturbance = np.asarray(output, float), np.asarray(disturbance, float)
    if output.size != disturbance.size:
        raise MeasureError(f"{output.size} held values against {disturbance.size} values of the disturbance")
    cycles = spectrum.coherent_cycles(frequency, rate, output.size)
    reference, _ = spectrum.tone(disturbance, cycles)
    if not reference > 0:
        raise MeasureError(f"the disturbance has no tone at {frequency:.9g} Hz")
    # Even a balanced circuit leaves rounding noise at the bin, so an exact zero means a broken record.
    response, _ = spectrum.tone(output, cycles)
    if not response > 0:
        raise MeasureError(f"the held output has nothing at {frequency:.9g} Hz, not even rounding noise")
    return float(20 * np.log10(response / reference))
