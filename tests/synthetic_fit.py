"""Waveform tables of a macro with chosen path gains, delays and offsets, in the mismatch testbench's format."""

import numpy as np

import synthetic_dqs
from araqsel import core_post

PERIOD = 100e-9
TICK = PERIOD / 16
STEP = 0.25e-9
# every edge falls halfway between two rows, so that an interpolated crossing lands on it
FIRST_TICK0 = 37.0e-9 + STEP / 2
LEVEL = 0.3
FIRST = 4
TONE = 937.5e3
AMPLITUDE = 0.4


def nominal_paths():
    return {name.removeprefix("gain_"): {"gain": 1.0, "delay_s": 0.0} for name in core_post.GAIN_NAMES}


def frame_starts(first=FIRST):
    none = FIRST_TICK0 + first * PERIOD
    ramp_i = none + 4 * PERIOD
    ramp_q = ramp_i + 8 * PERIOD
    tone = ramp_q + 9 * PERIOD
    return none, ramp_i, ramp_q, tone


def inputs(time, first=FIRST, tone_sel=None):
    """Differential I and Q pin voltages of the stimulus, with the image tone when tone_sel is given."""
    none, ramp_i, ramp_q, tone = frame_starts(first)

    def ramp(start):
        on, off = start - PERIOD + 8 * TICK, start + 7 * PERIOD + 8 * TICK
        inside = (time >= on) & (time < off)
        return np.where(inside, LEVEL * (2 * (time - on) / (off - on) - 1), 0.0)

    i_pins, q_pins = ramp(ramp_i), ramp(ramp_q)
    if tone_sel is not None:
        on, off = tone - PERIOD + 8 * TICK, tone + 32 * PERIOD + 5 * TICK
        inside = (time >= on) & (time < off)
        omega = 2 * np.pi * TONE
        q_sign = 2 * tone_sel - 1
        i_pins = i_pins + np.where(inside, AMPLITUDE * np.cos(omega * time), 0.0)
        q_pins = q_pins + np.where(inside, AMPLITUDE * q_sign * np.sin(omega * time), 0.0)
    return i_pins, q_pins


def make_table(paths=None, slot_offsets=None, first=FIRST, tone_sel=None, vcm_drift=0.0, windows=True):
    """Table of the record; slot_offsets holds the offset of each n mod 4 for 'i' and 'q'."""
    paths = paths or nominal_paths()
    slot_offsets = slot_offsets or {"i": [0.0] * 4, "q": [0.0] * 4}
    none, ramp_i, ramp_q, tone = frame_starts(first)
    stop = (tone + 33 * PERIOD) if tone_sel is not None else (ramp_q + 9 * PERIOD)
    time = np.arange(0, stop, STEP)
    i_pins, q_pins = inputs(time, first, tone_sel)
    slots = {(phase, channel): (name.removeprefix("gain_"), sign, source)
             for phase, channel, name, sign, source in core_post.slots(0)}

    periods = int((stop - FIRST_TICK0) / PERIOD) + 1
    i_out, q_out = [], []
    for period in range(periods):
        instant = FIRST_TICK0 + period * PERIOD + 5 * TICK
        phase = (period + 1) % 4
        values = []
        for channel in "iq":
            name, sign, source = slots[phase, channel]
            lagged = instant - paths[name]["delay_s"]
            pins = i_pins if source == "I" else q_pins
            level = float(np.interp(lagged, time, pins))
            values.append(sign * paths[name]["gain"] * level + slot_offsets[channel][phase])
        i_out.append(values[0])
        q_out.append(values[1])

    sample_clock, output, iq, frame = synthetic_dqs.macro_pins(
        time, FIRST_TICK0, i_out, q_out, lambda period: (period + 1) % 4 == 0)

    window = np.zeros_like(time)
    if windows:
        window[(time >= none) & (time < ramp_i)] = 1
        window[(time >= ramp_i) & (time < ramp_q)] = 2
        window[(time >= ramp_q) & (time < ramp_q + 8 * PERIOD)] = 3
        if tone_sel is not None:
            window[(time >= tone) & (time < tone + 32 * PERIOD)] = 4
    return {
        "time": time,
        "v(sclk)": sample_clock,
        "v(outd)": output,
        "v(iq)": iq,
        "v(frame)": frame,
        "v(window)": window,
        "v(ind)": i_pins,
        "v(qnd)": q_pins,
        "v(vcm)": 0.99 + vcm_drift * time / stop,
    }


write_table = synthetic_dqs.write_table
