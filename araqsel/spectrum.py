"""Coherent spectra of short sample records: image rejection, self-image and THD."""

import numpy as np

RECORD = 32
TONE_BIN = 5

# the input's harmonics 2 to 5 (input at bin 3, moved by fs/4) and the held
# samples' own harmonics 2 to 5 (at bin 5), folded into 0..16
HARMONIC_BINS = (1, 2, 4, 7, 9, 10, 12, 14, 15)


class SpectrumError(ValueError):
    pass


def _record(values, complex_ok):
    record = np.asarray(values)
    if record.ndim != 1 or record.size != RECORD:
        raise SpectrumError(f"record must hold {RECORD} samples, not {record.size}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    if not complex_ok and np.iscomplexobj(record):
        raise SpectrumError("a real channel record is expected")
    return record


def bin_power(values, index):
    """Power of the complex exponential at bin index (negative bins allowed)."""
    record = _record(values, complex_ok=True)
    spectrum = np.fft.fft(record) / RECORD
    return float(np.abs(spectrum[index % RECORD]) ** 2)


def record_bin_power(values, index):
    """As bin_power, for a coherent record of any length."""
    record = np.asarray(values)
    if record.ndim != 1 or record.size < 4:
        raise SpectrumError(f"a record of at least 4 samples is expected, not shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    spectrum = np.fft.fft(record) / record.size
    return float(np.abs(spectrum[index % record.size]) ** 2)


def image_rejection_at_db(wanted_record, image_record, index):
    """As image_rejection_db, with the wanted tone at any bin of records of any length."""
    length = np.size(wanted_record)
    if np.size(image_record) != length:
        raise SpectrumError("the wanted and image records differ in length")
    if length and index % length in (0, length // 2):
        raise SpectrumError("the wanted tone lies on DC or fs/2, with the offsets")
    wanted = record_bin_power(wanted_record, index)
    leak = record_bin_power(image_record, -index) + record_bin_power(image_record, index)
    if wanted <= 0:
        raise SpectrumError("no wanted tone in the record")
    return 10 * np.log10(wanted / max(leak, 1e-30))


def wanted_bin(sel):
    if sel not in (0, 1):
        raise SpectrumError(f"sel must be 0 or 1, not {sel!r}")
    return -TONE_BIN if sel == 0 else TONE_BIN


def image_rejection_db(wanted_record, image_record, sel):
    """Wanted power over the image tone's products at both -5 and +5 of 32."""
    wanted = bin_power(wanted_record, wanted_bin(sel))
    leak = bin_power(image_record, -TONE_BIN) + bin_power(image_record, TONE_BIN)
    if wanted <= 0:
        raise SpectrumError("no wanted tone in the record")
    return 10 * np.log10(wanted / max(leak, 1e-30))


def self_image_dbc(wanted_record, sel):
    """Mirror of the wanted tone in its own record, relative to the tone."""
    index = wanted_bin(sel)
    wanted = bin_power(wanted_record, index)
    if wanted <= 0:
        raise SpectrumError("no wanted tone in the record")
    return 10 * np.log10(max(bin_power(wanted_record, -index), 1e-30) / wanted)


def gain_db(output_record, input_record, sel):
    """Conversion gain from the input tone to the wanted output bin."""
    index = wanted_bin(sel)
    input_bin = 3 if sel == 0 else -3
    source = bin_power(input_record, input_bin)
    if source <= 0:
        raise SpectrumError("no tone in the input record")
    return 10 * np.log10(bin_power(output_record, index) / source)


def thd_dbc(channel_record):
    """Harmonic power of one real channel relative to its tone at bin 5."""
    record = _record(channel_record, complex_ok=False)
    power = np.abs(np.fft.rfft(record) / RECORD) ** 2
    fundamental = power[TONE_BIN]
    if fundamental <= 0:
        raise SpectrumError("no tone in the channel record")
    harmonics = sum(power[index] for index in HARMONIC_BINS)
    return 10 * np.log10(max(harmonics, 1e-30) / fundamental)


def floor_dbc(channel_record):
    """Highest bin of one real channel other than DC and its tone at bin 5, relative to the tone."""
    record = _record(channel_record, complex_ok=False)
    power = np.abs(np.fft.rfft(record) / RECORD) ** 2
    # a real tone at fs/2 lies in one bin, where any other splits between two, so it counts twice
    power[RECORD // 2] /= 2
    fundamental = power[TONE_BIN]
    if fundamental <= 0:
        raise SpectrumError("no tone in the channel record")
    highest = max(power[index] for index in range(1, RECORD // 2 + 1) if index != TONE_BIN)
    return 10 * np.log10(max(highest, 1e-30) / fundamental)
