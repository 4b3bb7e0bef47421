import numpy as np

HARMONICS = 9  # second to tenth, as ngspice's fourier


def thd_db(value, samples_per_period, periods):
    """THD of the last `periods` whole periods of a uniformly sampled waveform, in dB."""
    value = np.asarray(value, dtype=float)
    count = samples_per_period * periods
    if samples_per_period < 2 * (HARMONICS + 1) + 1 or periods < 1:
        raise ValueError("too few samples a period for the harmonics")
    if value.ndim != 1 or value.size < count:
        raise ValueError(f"expected at least {count} samples, got {value.size}")
    if not np.all(np.isfinite(value)):
        raise ValueError("a sample is not finite")
    spectrum = np.abs(np.fft.rfft(value[-count:]))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the waveform has no fundamental")
    harmonics = spectrum[[periods * k for k in range(2, HARMONICS + 2)]]
    return 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / fundamental)


def gain_db(value, drive_amplitude, samples_per_period, periods):
    """Fundamental of the waveform against a drive of the given peak amplitude, in dB, signed by phase."""
    count = samples_per_period * periods
    line = np.fft.rfft(np.asarray(value[-count:], dtype=float))[periods] * 2 / count
    # the drive is a sine that starts at the window's start, so in phase it reads -j
    if np.real(line * 1j) <= 0:
        raise ValueError("the fundamental is more than 90 degrees from the drive")
    return 20 * np.log10(abs(line) / drive_amplitude)
