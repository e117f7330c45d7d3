"""Raw files of a made-up converter with known codes, written in ngspice's binary form."""

import numpy as np

PERIOD = 1 / 120e3
VDD = 1.8


def write_raw(path, traces):
    names = list(traces)
    points = len(traces[names[0]])
    head = ["Title: * synthetic converter", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack([np.asarray(traces[name], dtype="<f8") for name in names])
    with open(path, "wb") as file:
        file.write(("\n".join(head) + "\n").encode())
        file.write(data.tobytes())


def alert_levels(codes, trip, hysteresis):
    """ALERT after each reading: set by a second consecutive code at or below trip, cleared by a
    second consecutive code above trip + hysteresis."""
    alert, hot_seen, cool_seen, levels = False, False, False, []
    for code in codes:
        hot, cool = code <= trip, code > trip + hysteresis
        alert = True if hot and hot_seen else False if cool and cool_seen else alert
        hot_seen, cool_seen = hot, cool
        levels.append(alert)
    return levels


def conversion_record(codes, valid_from=0, step=PERIOD / 40, tracks=True, trip=800, hysteresis=4, alert=None):
    """Waveforms with one done pulse per code, each one clock long, and valid rising with the pulse valid_from.

    The array's sample signal is high for the first two periods, as after a reset, unless tracks is False.
    ALERT follows the rule on the codes with the tied trip and hysteresis unless alert lists its level
    after each reading.
    """
    time = np.arange(0, PERIOD * (12 * len(codes) + 6), step)
    done = np.zeros_like(time)
    valid = np.zeros_like(time)
    alert_wave = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    levels = alert_levels(codes, trip, hysteresis) if alert is None else alert
    for index, code in enumerate(codes):
        start = PERIOD * (12 * index + 12.5)
        pulse = (time >= start) & (time < start + PERIOD)
        done[pulse] = VDD
        after = time >= start
        for bit in range(10):
            bits[bit, after] = VDD * ((code >> bit) & 1)
        if index >= valid_from:
            valid[after] = VDD
        alert_wave[after] = VDD * levels[index]
    sample = np.where(time < 2 * PERIOD, VDD if tracks else 0.0, 0.0)
    traces = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(done)": done, "v(valid)": valid}
    traces["v(xdut.xcore.sample_d)"] = sample
    traces |= {f"v(code{bit})": bits[bit] for bit in range(9, -1, -1)}
    traces["v(alert)"] = alert_wave
    traces |= {f"v(trip{bit})": np.full_like(time, VDD * ((trip >> bit) & 1)) for bit in range(9, -1, -1)}
    traces |= {f"v(hyst{bit})": np.full_like(time, VDD * ((hysteresis >> bit) & 1)) for bit in range(3, -1, -1)}
    return traces


def ramp_code(temp, code_at_0=900, codes_per_c=-10.0):
    """A converter whose code falls by ten for every degree."""
    return int(round(code_at_0 + codes_per_c * temp))
