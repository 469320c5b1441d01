"""Waveform tables of an ideal macro with chosen path gains, in the dqs testbench's format."""

import numpy as np

PERIOD = 100e-9
TICK = PERIOD / 16
FIRST_TICK0 = 37.0e-9
TONE = 937.5e3
AMPLITUDE = 0.4
WANTED = (1.6e-6, 4.8e-6)
IMAGE = (5.2e-6, 8.4e-6)
STOP = 8.6e-6
STEP = 0.25e-9
VDD = 1.8


def held(values, index):
    return values[index] if index >= 0 else 0.0


def macro_pins(time, first_tick0, i_out, q_out, in_frame, q_slot_shift=0):
    """Sampler clock, OUTP - OUTN, IQ and FRAME of a macro that gives i_out and q_out each period."""
    sample_clock = np.zeros_like(time)
    output = np.zeros_like(time)
    iq = np.zeros_like(time)
    frame_signal = np.zeros_like(time)
    for period in range(len(i_out)):
        start = first_tick0 + period * PERIOD
        tick = (time - start) / TICK
        inside = (tick >= 0) & (tick < 16)
        high = inside & (((tick >= 7) & (tick < 12)) | (tick >= 15) | (tick < 4))
        sample_clock[high] = VDD
        iq[inside & (tick >= 7) & (tick < 15)] = VDD
        if in_frame(period):
            frame_signal[inside & (tick >= 7) & (tick < 15)] = VDD
        output[inside & (tick >= 7) & (tick < 15)] = i_out[period]
        output[inside & (tick >= 15)] = held(q_out, period - q_slot_shift)
        output[inside & (tick < 7)] = held(q_out, period - 1 - q_slot_shift)

    # before the first tick 0 the sampler clock idles high
    sample_clock[time < first_tick0] = VDD
    return sample_clock, output, iq, frame_signal


def make_table(sel=0, gains=(1, 1, 1, 1), scale=1.0, q_slot_shift=0, frame_phase=0,
               cubic_i=0.0, cubic_q=0.0, frame=True, amplitude=AMPLITUDE,
               offsets=(0.0, 0.0, 0.0)):
    """gains are a (I from I), b (I from Q), c (Q from Q, bank A), d (Q from I, bank B).

    offsets are added to the I channel, to bank A and to bank B.
    """
    a, b, c, d = gains
    time = np.arange(0, STOP, STEP)
    omega = 2 * np.pi * TONE
    wanted_sign = 1 if sel == 0 else -1
    flip = WANTED[1]

    def q_sign(t):
        return np.where(t < flip, wanted_sign, -wanted_sign)

    i_input = amplitude * np.cos(omega * time)
    q_input = amplitude * q_sign(time) * np.sin(omega * time)

    periods = int((STOP - FIRST_TICK0) / PERIOD) + 1
    i_out, q_out = [], []
    for period in range(periods):
        instant = FIRST_TICK0 + period * PERIOD + 5 * TICK
        i_value = amplitude * np.cos(omega * instant)
        q_value = amplitude * q_sign(instant) * np.sin(omega * instant)
        phase = period % 4
        q_from_q = 1 if sel == 0 else -1
        if phase == 0:
            i_sample, q_sample = a * i_value, c * q_value
        elif phase == 1:
            i_sample, q_sample = q_from_q * b * q_value, -q_from_q * d * i_value
        elif phase == 2:
            i_sample, q_sample = -a * i_value, -c * q_value
        else:
            i_sample, q_sample = -q_from_q * b * q_value, q_from_q * d * i_value
        i_out.append(scale * (i_sample - cubic_i * i_sample ** 3) + offsets[0])
        q_out.append(scale * (q_sample - cubic_q * q_sample ** 3) + offsets[1 + phase % 2])

    sample_clock, output, iq, frame_signal = macro_pins(
        time, FIRST_TICK0, i_out, q_out, lambda period: frame and period % 4 == frame_phase, q_slot_shift)

    instants = time
    window = np.where((instants >= WANTED[0]) & (instants < WANTED[1]), 1.0,
                      np.where((instants >= IMAGE[0]) & (instants < IMAGE[1]), 2.0, 0.0))
    return {
        "time": time,
        "v(sclk)": sample_clock,
        "v(outd)": output,
        "v(iq)": iq,
        "v(frame)": frame_signal,
        "v(window)": window,
        "v(ind)": i_input,
        "v(qnd)": q_input,
    }


def write_table(path, table):
    names = list(table)
    columns = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, columns, fmt="%.9e")
