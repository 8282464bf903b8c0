from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 1.25e-9
VDD = 1.8


def write(name, rows, end="\n"):
    lines = ["  ".join(f"{value: .6e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + end)


def multi(time, *vectors):
    return np.column_stack([column for vector in vectors for column in (time, vector)])


def single(time, *vectors):
    return np.column_stack((time,) + vectors)


def square_corners(first_rise, period, duty, edge, t_stop):
    # crossings of vdd/2 at first_rise + k period (rise) and + duty period (fall)
    times, values = [0.0], [0.0]
    start = first_rise - period * np.ceil(first_rise / period)
    for rise in np.arange(start, t_stop + period, period):
        fall = rise + duty * period
        for corner, value in ((rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                              (fall - edge / 2, VDD), (fall + edge / 2, 0.0)):
            times.append(corner)
            values.append(value)
    return np.array(times), np.array(values)


def square(time, first_rise, period, duty, edge):
    corners, values = square_corners(first_rise, period, duty, edge, time[-1])
    return np.interp(time, corners, values)


def grid(t_stop, *corner_lists, extra=()):
    time = np.concatenate([np.array([0.0, t_stop]), *corner_lists, np.asarray(extra)])
    time = np.unique(np.round(time[(time >= 0) & (time <= t_stop)], 21))
    return time


def sine():
    # 800 MHz, 0.4 V amplitude about 0.9 V, steps 0.6..1.4 of period/32
    generator = np.random.default_rng(800)
    steps = PERIOD / 32 * generator.uniform(0.6, 1.4, 260)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 7.2 * PERIOD]
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 800e6 * time)
    write("sine_800m_uneven.txt", single(time, value))


def duty():
    # 60 % high, 50 ps edges, rises at 0.2 ns + k period; supply 1 mA low, 2 mA high
    t_stop = 6e-9
    corners, _ = square_corners(0.2e-9, PERIOD, 0.6, 50e-12, t_stop)
    generator = np.random.default_rng(60)
    time = grid(t_stop, corners, extra=generator.uniform(0, t_stop, 40))
    out = square(time, 0.2e-9, PERIOD, 0.6, 50e-12)
    supply = -(1e-3 + 1e-3 * out / VDD)  # ngspice i(vdd): negative while sourcing
    write("duty_60_40_single.txt", single(time, out, supply))


def pulse_corners(rises, falls, edge):
    times, values = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        for corner, value in ((rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                              (fall - edge / 2, VDD), (fall + edge / 2, 0.0)):
            times.append(corner)
            values.append(value)
    return np.array(times), np.array(values)


def narrow_pulses():
    # 800 MHz, 50 % high, 40 ps edges, rises at 0.2 ns + k period; in v(short_high) the third
    # high pulse falls 125 ps early (0.5 ns, 40 %), in v(short_low) the fourth rise comes 125 ps
    # early, so the third low pulse is 0.5 ns
    t_stop = 7.5e-9
    rises = 0.2e-9 + PERIOD * np.arange(6)
    falls = rises + PERIOD / 2
    short_falls = falls.copy()
    short_falls[2] -= 0.125e-9
    short_rises = rises.copy()
    short_rises[3] -= 0.125e-9
    high_corners, high_values = pulse_corners(rises, short_falls, 40e-12)
    low_corners, low_values = pulse_corners(short_rises, falls, 40e-12)
    time = grid(t_stop, high_corners, low_corners, extra=np.linspace(0, t_stop, 61))
    write("narrow_pulse_800m.txt",
          single(time, np.interp(time, high_corners, high_values), np.interp(time, low_corners, low_values)))


def phases():
    # eight phases 45 deg apart, ph5 late by 3 deg
    t_stop = 2.6 * PERIOD
    first = 0.1e-9
    lags = np.arange(8) * PERIOD / 8
    lags[5] += 3 / 360 * PERIOD
    corner_lists = [square_corners(first + lag, PERIOD, 0.5, 40e-12, t_stop)[0] for lag in lags]
    time = grid(t_stop, *corner_lists)
    vectors = [square(time, first + lag, PERIOD, 0.5, 40e-12) for lag in lags]
    write("phases_ph5_late_3deg.txt", single(time, *vectors))


def reference_lead():
    # 50 MHz ref leads fb by 200 ps, 100 ps edges, t a t b layout
    period = 20e-9
    t_stop = 65e-9
    ref_corners, _ = square_corners(2e-9, period, 0.5, 100e-12, t_stop)
    fb_corners, _ = square_corners(2.2e-9, period, 0.5, 100e-12, t_stop)
    time = grid(t_stop, ref_corners, fb_corners)
    ref = square(time, 2e-9, period, 0.5, 100e-12)
    fb = square(time, 2.2e-9, period, 0.5, 100e-12)
    write("ref_leads_fb_200ps_multi.txt", multi(time, ref, fb))


def chatter():
    # rising edges pass 0.9 V three times: up at +0 ps, down at +20 ps, up at +40 ps
    time, value = [0.0], [0.0]
    for cycle in range(5):
        base = 0.3e-9 + cycle * PERIOD
        for offset, level in ((-20e-12, 0.0), (0.0, 0.9), (10e-12, 1.0), (20e-12, 0.9),
                              (30e-12, 0.8), (40e-12, 0.9), (60e-12, 1.8),
                              (0.625e-9 - 20e-12, 1.8), (0.625e-9 + 20e-12, 0.0)):
            time.append(base + offset)
            value.append(level)
    write("chatter_800m.txt", single(np.array(time), np.array(value)))


def named():
    time = np.arange(5) * 1e-10
    write("named_header.txt", single(time, time * 1e9, -time * 1e9))
    text = (HERE / "named_header.txt").read_text()
    header = f" {'time':<15} {'v(a)':<15} {'v(b)':<15}\n"
    (HERE / "named_header.txt").write_text(header + text)


def garbled():
    time = np.arange(6) * 1e-10
    rows = [[f"{value:.6e}" for value in row]
            for row in multi(time, np.sin(time * 1e9), np.cos(time * 1e9))]

    def save(name, table, end="\n"):
        (HERE / name).write_text("\n".join("  ".join(row) for row in table) + end)

    save("garbled_truncated.txt", rows[:-1] + [rows[-1][:2] + [rows[-1][2][:5]]], end="")
    save("garbled_ragged.txt", rows[:-1] + [rows[-1][:3]])
    save("garbled_cut_number.txt", rows[:-1] + [rows[-1][:3] + [rows[-1][3][:6]]], end="")
    save("garbled_token.txt", rows[:3] + [rows[3][:3] + [rows[3][3].replace("e", "O", 1)]] + rows[4:])
    save("garbled_nan.txt", rows[:2] + [rows[2][:1] + ["nan"] + rows[2][2:]] + rows[3:])
    save("garbled_columns.txt", [row + row[1:2] for row in rows])
    save("garbled_time_backwards.txt", rows[:2] + [rows[3], rows[2]] + rows[4:])
    save("garbled_one_row.txt", rows[:1])
    save("garbled_empty.txt", [], end="")
    skewed = [row[:] for row in rows]
    skewed[2][2] = f"{float(skewed[2][2]) + 1e-12:.6e}"
    save("garbled_time_columns.txt", skewed)


if __name__ == "__main__":
    sine()
    duty()
    phases()
    narrow_pulses()
    reference_lead()
    chatter()
    named()
    garbled()
