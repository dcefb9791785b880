# ============================================================================
# test_measure.py  known-answer tests of the measurement code
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9
SAMPLE_RATE = 1 / PERIOD


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@pytest.fixture
def table_path(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    return write_table(tmp_path / "good.txt", ["time", "v(out)", "i(vsupply)"], [time, 2 * time / 1e-6, -time / 1e-6])


def test_read_table_columns(table_path):
    table = measure.read_table(table_path, ["v(out)"])
    assert len(table) == 11
    assert table.names == ["time", "v(out)", "i(vsupply)"]
    assert table.time[-1] == pytest.approx(1e-6)
    assert table["v(out)"][5] == pytest.approx(1.0)
    assert table["i(vsupply)"][10] == pytest.approx(-1.0)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_missing_column(table_path):
    with pytest.raises(MeasureError, match=r"no column v\(in\)"):
        measure.read_table(table_path, ["v(out)", "v(in)"])
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(table_path)["v(outp)"]


def test_read_table_too_few_rows(tmp_path):
    path = write_table(tmp_path / "short.txt", ["time", "v(out)"], [np.array([0.0]), np.array([1.0])])
    with pytest.raises(MeasureError, match="1 rows"):
        measure.read_table(path)
    path.write_text(" time v(out)\n")
    with pytest.raises(MeasureError, match="0 rows"):
        measure.read_table(path)


@pytest.mark.parametrize("entry, message", [("abc", "not a number"), ("nan", "nan in column v"),
                                            ("inf", "inf in column v"), ("1.0e-0x", "not a number")])
def test_read_table_garbled_entry(table_path, entry, message):
    lines = table_path.read_text().splitlines()
    fields = lines[4].split()
    fields[1] = entry
    lines[4] = " ".join(fields)
    table_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f":5: .*{message}"):
        measure.read_table(table_path)


def test_read_table_ragged_row(table_path):
    lines = table_path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    table_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":4: 2 entries"):
        measure.read_table(table_path)


def test_read_table_without_header(table_path):
    lines = table_path.read_text().splitlines()
    table_path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="header"):
        measure.read_table(table_path)


def test_read_table_empty_and_backwards(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(path)
    path = write_table(tmp_path / "back.txt", ["time", "v(out)"], [np.array([0, 2e-9, 1e-9]), np.zeros(3)])
    with pytest.raises(MeasureError, match="backwards"):
        measure.read_table(path)


def test_read_table_from_ngspice(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text("wrdata table for the reader\n"
                    "vramp a 0 PWL(0 0 1u 2)\n"
                    "rload a 0 1k\n"
                    ".control\n"
                    "set num_threads=1\n"
                    "set wr_singlescale\n"
                    "set wr_vecnames\n"
                    "tran 10n 1u\n"
                    "let double = 2*v(a)\n"
                    "wrdata ramp.txt v(a) double i(vramp)\n"
                    ".endc\n"
                    ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    table = measure.read_table(tmp_path / "ramp.txt", ["v(a)", "double", "i(vramp)"])
    assert table.names[0] == "time"
    assert len(table) > 50
    middle = measure.sample(table.time, table["v(a)"], 0.5e-6)[0]
    assert middle == pytest.approx(1.0, rel=1e-6)
    assert measure.sample(table.time, table["double"], 0.5e-6)[0] == pytest.approx(2.0, rel=1e-6)
    assert measure.sample(table.time, table["i(vramp)"], 0.5e-6)[0] == pytest.approx(-1e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def triangle():
    """0 V at 0, 2 V at 10 ns, 0 V at 20 ns, 2 V at 30 ns, on a coarse uneven grid."""
    time = np.array([0, 3, 10, 17, 20, 24, 30]) * 1e-9
    values = np.interp(time, [0, 10e-9, 20e-9, 30e-9], [0, 2, 0, 2])
    return time, values


def test_edge_times_rise_and_fall():
    time, values = triangle()
    rising = measure.edge_times(time, values, 0.5, "rise")
    falling = measure.edge_times(time, values, 0.5, "fall")
    assert rising == pytest.approx([2.5e-9, 22.5e-9])
    assert falling == pytest.approx([17.5e-9])


def test_edge_times_threshold_on_a_point():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    values = np.array([0, 1, 2, 1, 0], dtype=float)
    assert measure.edge_times(time, values, 1.0, "rise") == pytest.approx([1e-9])
    assert measure.edge_times(time, values, 1.0, "fall") == pytest.approx([3e-9])


def test_edge_times_none_and_bad_direction():
    time, values = triangle()
    assert measure.edge_times(time, values, 3.0, "rise").size == 0
    with pytest.raises(MeasureError, match="direction"):
        measure.edge_times(time, values, 0.5, "up")


def test_sample_interpolates():
    time, values = triangle()
    assert measure.sample(time, values, [5e-9, 15e-9, 26e-9]) == pytest.approx([1.0, 1.0, 1.2])


def test_sample_outside_waveform():
    time, values = triangle()
    with pytest.raises(MeasureError, match="outside"):
        measure.sample(time, values, [31e-9])


def test_waveform_shapes_must_agree():
    with pytest.raises(MeasureError, match="shape"):
        measure.sample([0, 1, 2], [0, 1], [0.5])


# ----------------------------------------------------------------------------
# Sampled tones
# ----------------------------------------------------------------------------

def tone(count, frequency, amplitude, phase, offset=0.0):
    n = np.arange(count)
    return offset + amplitude * np.cos(2 * np.pi * frequency / SAMPLE_RATE * n + phase)


def test_dft_amplitude_and_phase():
    found = measure.dft(tone(500, 200e3, 0.3, 0.7, offset=0.9), 200e3, SAMPLE_RATE)
    assert found.amplitude == pytest.approx(0.3, rel=1e-9)
    assert found.phase == pytest.approx(0.7, abs=1e-9)
    found = measure.dft(tone(500, 200e3, 0.3, -2.0), 200e3, SAMPLE_RATE)
    assert found.phase == pytest.approx(-2.0, abs=1e-9)


def test_dft_sine_phase():
    n = np.arange(1000)
    found = measure.dft(np.sin(2 * np.pi * 0.2 * n), 2e6, SAMPLE_RATE)
    assert found.amplitude == pytest.approx(1.0, rel=1e-9)
    assert found.phase == pytest.approx(-np.pi / 2, abs=1e-9)


def test_dft_trims_to_whole_periods():
    # 530 samples hold 10 whole periods of 50 samples and 30 left over
    sequence = tone(530, 200e3, 0.5, 0.0)
    assert measure.whole_periods(530, 200e3, SAMPLE_RATE) == 500
    assert measure.dft(sequence, 200e3, SAMPLE_RATE).amplitude == pytest.approx(0.5, rel=1e-9)


def test_dft_rejects_incommensurate_and_short():
    with pytest.raises(MeasureError, match="no whole number"):
        measure.dft(tone(200, 1e6 / math.pi, 1.0, 0.0), 1e6 / math.pi, SAMPLE_RATE)
    with pytest.raises(MeasureError, match="no whole number"):
        measure.dft(tone(40, 200e3, 1.0, 0.0), 200e3, SAMPLE_RATE)
    with pytest.raises(MeasureError, match="half the sample rate"):
        measure.dft(tone(100, 5e6, 1.0, 0.0), 5e6, SAMPLE_RATE)


def test_gain_db_order():
    source = measure.dft(tone(500, 200e3, 0.6, 0.0), 200e3, SAMPLE_RATE)
    filtered = measure.dft(tone(500, 200e3, 0.3, -1.0), 200e3, SAMPLE_RATE)
    assert measure.gain_db(filtered, source) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(source, filtered) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError, match="no tone"):
        measure.gain_db(filtered, measure.Tone(0.0, 0.0))


def test_thd_known_harmonics():
    count, frequency = 1000, 20e3
    sequence = tone(count, frequency, 1.0, 0.3) + tone(count, 2 * frequency, 0.01, 1.0) \
        + tone(count, 3 * frequency, 0.005, -0.4) + tone(count, 7 * frequency, 0.1, 0.0)
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
    assert measure.thd_dbc(sequence, frequency, SAMPLE_RATE) == pytest.approx(expected, abs=1e-6)


def test_thd_folds_harmonics_past_nyquist():
    # harmonics of 1.9 MHz at 10 MHz fold to 3.8, 4.3, 2.4 and 0.5 MHz
    count, frequency = 1000, 1.9e6
    sequence = tone(count, frequency, 1.0, 0.0) + tone(count, 4 * frequency, 0.02, 0.5)
    expected = 20 * math.log10(0.02)
    assert measure.thd_dbc(sequence, frequency, SAMPLE_RATE) == pytest.approx(expected, abs=1e-6)


def test_thd_rejects_folding_onto_fundamental():
    with pytest.raises(MeasureError, match="folds"):
        measure.thd_dbc(tone(300, 10e6 / 3, 1.0, 0.0), 10e6 / 3, SAMPLE_RATE)


# ----------------------------------------------------------------------------
# Settling, ripple, average
# ----------------------------------------------------------------------------

TAU = 2e-9
LIMIT = 40e-9


def held_exponential(step, tau, sign=1.0, final=0.6):
    """Flat until a phase edge at 100 ns, then an exponential from step away toward
    final, on to the end of a 300 ns hold."""
    time = np.linspace(0, 400e-9, 40001)
    values = np.full_like(time, final + sign * step)
    after = time >= 100e-9
    values[after] = final + sign * step * np.exp(-(time[after] - 100e-9) / tau)
    return time, values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_exponential(sign):
    time, values = held_exponential(0.15, TAU, sign)
    found, final = measure.settling_time(time, values, 100e-9, 45e-9, 400e-9, 1e-3, LIMIT)
    assert final == pytest.approx(0.6, abs=1e-9)
    assert found == pytest.approx(TAU * math.log(0.15 / 1e-3), rel=2e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_short_at_window_end_reads_over_limit(sign):
    # 2 mV short when the ADC holds 39.6 ns after the edge, settled 1 mV later
    window = 39.6e-9
    tau = window / math.log(0.15 / 2e-3)
    time, values = held_exponential(0.15, tau, sign)
    found, _ = measure.settling_time(time, values, 100e-9, window, 400e-9, 1e-3, LIMIT)
    true = tau * math.log(0.15 / 1e-3)
    assert found > LIMIT
    assert found == pytest.approx(true + LIMIT - window, rel=2e-3)


def test_settling_not_capped_by_a_long_window():
    tau = 12e-9
    time, values = held_exponential(0.15, tau)
    found, _ = measure.settling_time(time, values, 100e-9, 45e-9, 400e-9, 1e-3, LIMIT)
    assert found == pytest.approx(tau * math.log(0.15 / 1e-3), rel=2e-3)
    assert found > 55e-9


def test_settling_counts_the_last_exit():
    # settled at once, then a kick out of the band at 20 ns that is gone by 25 ns
    time = np.linspace(0, 200e-9, 20001)
    values = np.full_like(time, 0.9)
    kick = (time > 20e-9) & (time < 25e-9)
    values[kick] = 0.9 + 0.01 * np.sin(np.pi * (time[kick] - 20e-9) / 5e-9)
    found, _ = measure.settling_time(time, values, 0.0, 45e-9, 200e-9, 1e-3, LIMIT)
    last_exit = 25e-9 - 5e-9 / np.pi * math.asin(0.1)
    assert found == pytest.approx(last_exit, abs=2e-11)


def test_settling_needs_a_settled_hold():
    time, values = held_exponential(0.15, TAU)
    drifting = values + 1e5 * (time - 100e-9).clip(0)
    with pytest.raises(MeasureError, match="no settled value"):
        measure.settling_time(time, drifting, 100e-9, 45e-9, 400e-9, 1e-3, LIMIT)
    with pytest.raises(MeasureError, match="no settled span"):
        measure.settling_time(time, values, 100e-9, 45e-9, 160e-9, 1e-3, LIMIT)


@pytest.mark.parametrize("start, window, stop, tolerance", [
    (100e-9, 45e-9, 410e-9, 1e-3), (-10e-9, 45e-9, 400e-9, 1e-3), (math.nan, 45e-9, 400e-9, 1e-3),
    (100e-9, math.nan, 400e-9, 1e-3), (100e-9, 45e-9, 400e-9, 0.0), (100e-9, -45e-9, 400e-9, 1e-3)])
def test_settling_bad_arguments(start, window, stop, tolerance):
    time, values = held_exponential(0.15, TAU)
    with pytest.raises(MeasureError):
        measure.settling_time(time, values, start, window, stop, tolerance, LIMIT)


def test_settling_garbled_waveform():
    time, values = held_exponential(0.15, TAU)
    with pytest.raises(MeasureError, match="shape"):
        measure.settling_time(time, values[:-1], 100e-9, 45e-9, 400e-9, 1e-3, LIMIT)
    values[-100] = math.nan
    with pytest.raises(MeasureError):
        measure.settling_time(time, values, 100e-9, 45e-9, 400e-9, 1e-3, LIMIT)


def test_ripple_peak_to_peak():
    time = np.linspace(0, 10e-6, 10001)
    values = 0.9 + 2e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.ripple(time, values, 2e-6, 8e-6) == pytest.approx(4e-3, rel=1e-4)
    # a quarter period from a zero crossing to the peak
    assert measure.ripple(time, values, 0.0, 0.25e-6) == pytest.approx(2e-3, rel=1e-4)


def test_average_over_whole_periods():
    # uneven grid, a negative supply current with a large ripple
    time = np.sort(np.concatenate([np.linspace(0, 2.05e-6, 4001), np.random.default_rng(1).uniform(0, 2.05e-6, 500)]))
    current = -1.05e-3 + 0.8e-3 * np.sin(2 * np.pi * time / PERIOD) + 0.3e-3 * np.cos(4 * np.pi * time / PERIOD)
    assert measure.average(time, current, PERIOD, 0.23e-6) == pytest.approx(-1.05e-3, rel=1e-4)
    assert measure.average(time, current, PERIOD, 0.23e-6, periods=5) == pytest.approx(-1.05e-3, rel=1e-4)


def test_average_needs_a_whole_period():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="less than one period"):
        measure.average(time, np.ones_like(time), PERIOD, 0.95e-6)
    with pytest.raises(MeasureError, match="past the waveform"):
        measure.average(time, np.ones_like(time), PERIOD, 0.5e-6, periods=6)


# ----------------------------------------------------------------------------
# Bench post-processing
# ----------------------------------------------------------------------------

def run_post(bench, folder, vdd="1.8"):
    environment = {"PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench, str(folder)],
                          capture_output=True, text=True, env=environment)


@pytest.fixture
def response_folder(tmp_path):
    """Both tones at 0.3 V differential, the output at half the 200 kHz tone and a
    hundredth of the 2 MHz tone, latched when the ADC's track line falls."""
    time = np.arange(0, 30.5e-6, 1e-9)
    track = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)

    def tones(instant, low, high):
        return (low * np.sin(2 * np.pi * 200e3 * instant - 0.3)
                + high * np.sin(2 * np.pi * 2e6 * instant - 1.1))

    latched = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    source = tones(time, 0.3, 0.3)
    output = tones(latched, 0.15, 0.003)
    write_table(tmp_path / "response.txt",
                ["time", "v(srcp)", "v(srcn)", "v(heldp)", "v(heldn)", "v(xadcp.track)"],
                [time, 0.9 + source / 2, 0.9 - source / 2, 0.9 + output / 2, 0.9 - output / 2, track])
    return tmp_path


def test_post_response_known_gains(response_folder):
    done = run_post("response", response_folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["gain_200k_db"] == pytest.approx(-6.0206, abs=0.01)
    assert found["atten_2m_db"] == pytest.approx(40.0, abs=0.01)


def test_post_missing_table_fails(tmp_path):
    done = run_post("response", tmp_path)
    assert done.returncode != 0
    assert "no such table" in done.stderr
    assert done.stdout == ""


def test_post_garbled_table_fails(response_folder):
    path = response_folder / "response.txt"
    path.write_text(path.read_text().replace("e-06", "e-0?", 1))
    done = run_post("response", response_folder)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_post_needs_supply_and_bench(response_folder):
    assert run_post("response", response_folder, vdd=None).returncode != 0
    assert run_post("noise", response_folder).returncode != 0


def settling_table(folder, p1_taus, p2_taus, int1_tau=3e-9, adc_short=None):
    """A settling bench's table: five running periods, p1 held high from 552 ns
    to 898 ns, then p2 held low from 902 ns to the end. int1 settles after the
    held p2, int2 after the held p1 and again after the held p2, each half
    (p, n) with its own time constant."""
    time = np.arange(0, 1200e-9, 0.05e-9)
    phase = time % PERIOD
    p2 = (phase > 2e-9) & (phase < 48e-9)
    p1 = (phase > 52e-9) & (phase < 98e-9)
    sample = (phase > 2e-9) & (phase < 44e-9)
    p1 = np.where(time > 500e-9, (time > 552e-9) & (time < 898e-9), p1)
    p2 = np.where(time > 500e-9, time > 902e-9, p2)
    sample = np.where(time > 500e-9, time > 902e-9, sample)

    def exponential(start, step, tau, sign):
        after = time >= start
        return np.where(after, sign * step * np.exp(-(time - start) / tau * after), 0.0)

    int1 = 0.9 + np.where(time >= 902e-9, 0.1, 0.0) + exponential(902e-9, 0.1, int1_tau, -1)
    columns = {"v(xdut.v1p)": int1, "v(xdut.v1n)": 1.8 - int1}
    for column, sign, p1_tau, p2_tau in zip(("v(voutp)", "v(voutn)"), (1, -1), p1_taus, p2_taus):
        level = np.where(time >= 552e-9, 0.2, 0.0)
        p1_swing = exponential(552e-9, 0.15, p1_tau, -1) * (time < 902e-9)
        p2_kick = exponential(902e-9, 0.2, p2_tau, -1)
        columns[column] = 0.9 + sign * (level + p1_swing + p2_kick)

    names = ["time", "v(xdut.p1)", "v(xdut.p2)", "v(sample)", *columns]
    lines = [time, 1.8 * p1, 1.8 * p2, 1.8 * sample, *columns.values()]
    return write_table(folder / "settling.txt", names, lines)


def settle(step, tau):
    """Settling time in ns. The phase lines switch between points 0.05 ns apart,
    so the edges found can be up to 0.05 ns late."""
    return tau * math.log(step / 1e-3) * 1e9


@pytest.mark.parametrize("p1_taus, p2_taus", [((4e-9, 3e-9), (2.5e-9, 2e-9)),
                                              ((2e-9, 2.5e-9), (3e-9, 5e-9))])
def test_post_settling_edges_and_worst(tmp_path, p1_taus, p2_taus):
    settling_table(tmp_path, p1_taus, p2_taus)
    done = run_post("settling", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    int2_p1 = max(settle(0.15, tau) for tau in p1_taus)
    int2_p2 = max(settle(0.2, tau) for tau in p2_taus)
    assert found["int1_settle_ns"] == pytest.approx(settle(0.1, 3e-9), abs=0.05)
    assert found["int2_settle_p1_ns"] == pytest.approx(int2_p1, abs=0.05)
    assert found["int2_settle_p2_ns"] == pytest.approx(int2_p2, abs=0.05)
    assert found["int2_settle_ns"] == pytest.approx(max(int2_p1, int2_p2), abs=0.05)
    assert abs(found["int2_error_at_adc_mv"]) < 0.1


def test_post_settling_short_when_the_adc_holds(tmp_path):
    # the ADC holds 41 ns after p2 rises (less the 1 ns guard), 2 mV short there
    tau = 41e-9 / math.log(0.2 / 2e-3)
    settling_table(tmp_path, (3e-9, 3e-9), (tau, 2e-9))
    done = run_post("settling", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["int2_settle_p2_ns"] > 40
    assert found["int2_settle_ns"] == found["int2_settle_p2_ns"]
    assert found["int2_error_at_adc_mv"] == pytest.approx(-2.0, rel=0.03)


def test_post_settling_without_a_hold_fails(tmp_path):
    path = settling_table(tmp_path, (3e-9, 3e-9), (2e-9, 2e-9))
    table = measure.read_table(path)
    running = table.time < 500e-9
    write_table(path, table.names, [column[running] for column in table.data.T])
    done = run_post("settling", tmp_path)
    assert done.returncode != 0
    assert "held phases" in done.stderr
    assert done.stdout == ""


def test_post_settling_missing_column_fails(tmp_path):
    path = settling_table(tmp_path, (3e-9, 3e-9), (2e-9, 2e-9))
    path.write_text(path.read_text().replace("v(voutn)", "v(outn)", 1))
    done = run_post("settling", tmp_path)
    assert done.returncode != 0
    assert "no column v(voutn)" in done.stderr


def int1_settling_table(folder, taus):
    """An int1 settling bench's table: running phases, then p2 held high from
    502 ns to the end, each output settling with its own time constant."""
    time = np.arange(0, 900e-9, 0.05e-9)
    phase = time % PERIOD
    p2 = np.where(time > 500e-9, time > 502e-9, (phase > 2e-9) & (phase < 48e-9))
    clock = np.where(time > 500e-9, 0.0, 1.8 * (phase >= 50e-9))
    after = time >= 502e-9
    columns = {}
    for column, sign, tau in zip(("v(v1p)", "v(v1n)"), (1, -1), taus):
        swing = np.where(after, 0.06 - 0.06 * np.exp(-(time - 502e-9) / tau * after), 0.0)
        columns[column] = 0.9 + sign * swing
    return write_table(folder / "int1_settling.txt", ["time", "v(clk)", "v(p2)", *columns],
                       [time, clock, 1.8 * p2, *columns.values()])


@pytest.mark.parametrize("taus", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_post_int1_settling_worst_half(tmp_path, taus):
    int1_settling_table(tmp_path, taus)
    done = run_post("int1_settling", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_ns"] == pytest.approx(settle(0.06, 5e-9), abs=0.05)


def test_post_int1_settling_late_reads_over_limit(tmp_path):
    # 2 mV short when the phase would have ended, 45 ns after the edge
    tau = 45e-9 / math.log(0.06 / 2e-3)
    int1_settling_table(tmp_path, (3e-9, tau))
    done = run_post("int1_settling", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_ns"] > 40
    assert found["error_at_phase_end_mv"] == pytest.approx(2.0, rel=0.03)


def offset_table(folder, offset, drift=0.0, end=8.2e-6):
    """An offset bench's held outputs: offset volts between the halves, and a
    ramp of drift volts per microsecond on top, held once a period."""
    time = np.arange(0, end, 1e-9)
    track = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    latched = np.floor(time / PERIOD) * PERIOD
    difference = offset + drift * latched / 1e-6
    return write_table(folder / "offset_systematic.txt",
                       ["time", "v(heldp)", "v(heldn)", "v(xadcp.track)"],
                       [time, 0.9 + difference / 2, 0.9 - difference / 2, track])


@pytest.mark.parametrize("offset", [3.37e-3, -0.4e-3])
def test_post_offset_systematic_sign_and_size(tmp_path, offset):
    offset_table(tmp_path, offset)
    done = run_post("offset_systematic", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vos_diff_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert found["drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_post_offset_systematic_small_drift_is_averaged(tmp_path):
    # 0.02 mV/us: the window's halves differ by 0.02 mV, inside the 0.033 mV
    # allowed, and its mean is the value latched at 6.95 us
    offset_table(tmp_path, 0.5e-3, drift=0.02e-3)
    done = run_post("offset_systematic", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vos_diff_mv"] == pytest.approx(0.5 + 0.02 * 6.95, abs=1e-3)
    assert found["drift_mv"] == pytest.approx(0.02, abs=1e-3)


@pytest.mark.parametrize("offset, drift", [(0.0, 0.1e-3), (0.0, -0.1e-3), (-6e-3, 0.2e-3)])
def test_post_offset_systematic_unsettled_fails(tmp_path, offset, drift):
    # 0.1 mV and 0.2 mV between the halves, against 0.034 mV and 0.11 mV allowed
    offset_table(tmp_path, offset, drift=drift)
    done = run_post("offset_systematic", tmp_path)
    assert done.returncode != 0
    assert "moves by" in done.stderr
    assert done.stdout == ""


def test_post_offset_systematic_short_run_fails(tmp_path):
    offset_table(tmp_path, 1e-3, end=7.2e-6)
    done = run_post("offset_systematic", tmp_path)
    assert done.returncode != 0
    assert "ADC samples" in done.stderr


def test_post_offset_systematic_missing_table_fails(tmp_path):
    done = run_post("offset_systematic", tmp_path)
    assert done.returncode != 0
    assert "no such table" in done.stderr


def summing_nodes(time, phase, level, start, stop):
    """One integrator's summing nodes, 4 mV apart, settling from 40 mV high
    through its integrating phase (start to stop within each period) to level,
    and 30 mV low while holding."""
    integrating = (phase > start) & (phase < stop)
    settling = level + 40e-3 * np.exp(-(phase - start) / 4e-9)
    common = np.where(integrating, settling, level - 30e-3)
    return common + 2e-3, common - 2e-3


def startup_table(folder, vcm_shift=-5e-3, common=20e-3, tracks=(1.5e-3, -2.5e-3), with_vcm=True,
                  without=(), clock_stops=None):
    """A start-up bench's table at 1.8 V: en at 10.5 us, reset released at
    12.1 us, ready at 22 us, a held output of +300 mV with its common mode
    shifted by common, and vcm shifted by vcm_shift from ready on under a
    large ripple at the clock, after 40 mV the other way before it. int1
    integrates on p2 (2 ns to 48 ns of each period) and settles at 0.86 V,
    int2 on p1 (52 ns to 98 ns) at 0.85 V, and each top-plate reference
    sits tracks above its own from ready on, under a ripple at the clock.
    The clock stops at clock_stops. Columns named in without are left out."""
    time = np.arange(0, 26e-6, 0.5e-9)
    phase = time % PERIOD
    running = time < clock_stops if clock_stops else np.ones_like(time, dtype=bool)
    track = np.where((phase >= 50e-9) & (phase < 90e-9), 1.8, 0.0)
    steps = {"en": 10.5e-6, "ready": 22e-6}
    names = ["time", "v(heldp)", "v(heldn)", "v(xadcp.track)", "v(ready)", "v(en)",
             "supply_current", "v(xdut.rst)"]
    columns = [time, 0.9 + common + 0.15 + 0 * time, 0.9 + common - 0.15 + 0 * time, track,
               np.where(time >= steps["ready"], 1.8, 0.0), np.where(time >= steps["en"], 1.8, 0.0),
               1e-3 + 0 * time, np.where(time < 12.1e-6, 1.8, 0.0)]
    if with_vcm:
        vcm = np.where(time >= steps["ready"], 0.9 + vcm_shift, 0.9 - 40e-3)
        names.append("v(xdut.vcm)")
        columns.append(vcm + 20e-3 * np.sin(2 * np.pi * time / PERIOD))

    ripple = 10e-3 * np.sin(2 * np.pi * time / PERIOD)
    levels = {"int1": 0.86, "int2": 0.85}
    for number, (integrator, track_offset) in enumerate(zip(levels, tracks), 1):
        reference = levels[integrator] + np.where(time >= steps["ready"], track_offset, 40e-3)
        names.append(f"v(xdut.vtop{number})")
        columns.append(reference + ripple)
    names += ["v(xdut.p1)", "v(xdut.p2)"]
    columns += [np.where(running & (phase > 52e-9) & (phase < 98e-9), 1.8, 0.0),
                np.where(running & (phase > 2e-9) & (phase < 48e-9), 1.8, 0.0)]
    for integrator, (start, stop) in (("xint1", (2e-9, 48e-9)), ("xint2", (52e-9, 98e-9))):
        positive, negative = summing_nodes(time, phase, levels[integrator[1:]], start, stop)
        names += [f"v(xdut.{integrator}.sump)", f"v(xdut.{integrator}.sumn)"]
        columns += [positive, negative]

    kept = [index for index, name in enumerate(names) if name not in without]
    write_table(folder / "startup.txt", [names[index] for index in kept], [columns[index] for index in kept])
    return folder


@pytest.mark.parametrize("vcm_shift, common", [(-5e-3, 20e-3), (7e-3, -12e-3)])
def test_post_startup_vcm_and_common_mode(tmp_path, vcm_shift, common):
    done = run_post("startup", startup_table(tmp_path, vcm_shift, common))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vcm_mv"] == pytest.approx(vcm_shift * 1e3, abs=0.05)
    assert found["cm_out_mv"] == pytest.approx(common * 1e3, abs=0.01)
    assert found["dc_out_mv"] == pytest.approx(300.0, abs=0.01)


def test_post_startup_without_vcm_fails(tmp_path):
    done = run_post("startup", startup_table(tmp_path, with_vcm=False))
    assert done.returncode != 0
    assert "v(xdut.vcm)" in done.stderr


@pytest.mark.parametrize("tracks", [(1.5e-3, -2.5e-3), (-2.0e-3, 0.7e-3)])
def test_post_startup_top_plate_tracking(tmp_path, tracks):
    done = run_post("startup", startup_table(tmp_path, tracks=tracks))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["top1_track_mv"] == pytest.approx(tracks[0] * 1e3, abs=0.02)
    assert found["top2_track_mv"] == pytest.approx(tracks[1] * 1e3, abs=0.02)


@pytest.mark.parametrize("column", ["v(xdut.vtop2)", "v(xdut.xint1.sumn)", "v(xdut.p1)"])
def test_post_startup_without_a_tracking_node_fails(tmp_path, column):
    done = run_post("startup", startup_table(tmp_path, without=(column,)))
    assert done.returncode != 0
    assert column in done.stderr
    assert done.stdout == ""


def test_post_startup_tracking_needs_running_phases(tmp_path):
    # the clock stops five periods after ready, too few integrating phases
    done = run_post("startup", startup_table(tmp_path, clock_stops=22.5e-6))
    assert done.returncode != 0
    assert "falls of v(xdut.p2)" in done.stderr
