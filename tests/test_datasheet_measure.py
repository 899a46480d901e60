"""Tests of the datasheet measurements: tone at its bin, THD, SNR and SINAD estimates, rejection and
bandwidth."""

import numpy as np
import pytest

from anitrak_measure import MeasureError, dynamic, response, spectrum
from anitrak_measure.__main__ import frequency_label, main

RATE = 20e6


def write_columns(path, x, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (x, column)]))


def figures_of(printed):
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines() if " = " in line)}


# tone at its bin

def test_tone_gives_back_amplitude_and_phase():
    n = np.arange(128)
    record = 0.37 * np.cos(2 * np.pi * 31 * n / 128 + 1.2) + 0.05
    amplitude, phase = spectrum.tone(record, 31)
    assert amplitude == pytest.approx(0.37, rel=1e-9)
    assert phase == pytest.approx(1.2, abs=1e-9)


def test_tone_phase_sign_and_a_sine():
    n = np.arange(200)
    assert spectrum.tone(0.01 * np.cos(2 * np.pi * n / 200 - 0.4), 1)[1] == pytest.approx(-0.4, abs=1e-9)
    # sin is cos delayed by a quarter period
    assert spectrum.tone(np.sin(2 * np.pi * 99 * n / 200), 99)[1] == pytest.approx(-np.pi / 2, abs=1e-9)


def test_coherent_cycles_of_the_datasheet_tones():
    assert spectrum.coherent_cycles(4.84375e6, RATE, 128) == 31
    assert spectrum.coherent_cycles(100e3, RATE, 200) == 1
    assert spectrum.coherent_cycles(9.9e6, RATE, 200) == 99


@pytest.mark.parametrize("frequency, count", [(100e3, 128), (4.9e6, 128), (float("nan"), 128)])
def test_coherent_cycles_refuses_a_record_that_is_not_coherent(frequency, count):
    with pytest.raises(MeasureError):
        spectrum.coherent_cycles(frequency, RATE, count)


@pytest.mark.parametrize("record, cycles", [
    (np.ones(6), 1),
    (np.ones(128), 31.5),
    (np.ones(128), 64),
    (np.ones(128), 0),
    (np.append(np.ones(127), np.nan), 31),
])
def test_tone_refuses_short_garbled_or_nyquist_records(record, cycles):
    with pytest.raises(MeasureError):
        spectrum.tone(record, cycles)


# THD

def held_tone(harmonics_dbc=(), amplitude=0.5, count=128, cycles=31):
    n = np.arange(count)
    phase = 2 * np.pi * cycles * n / count + 0.3
    record = amplitude * np.sin(phase)
    for harmonic, dbc in harmonics_dbc:
        record += amplitude * 10 ** (dbc / 20) * np.sin(harmonic * phase + 0.7)
    return record


def test_folded_bins_of_31_cycles_in_128():
    bins = [spectrum.folded_bin(harmonic, 31, 128) for harmonic in range(2, 10)]
    assert bins == [62, 35, 4, 27, 58, 39, 8, 23]


def test_thd_sums_harmonics_in_power():
    thd, levels = spectrum.thd(held_tone([(3, -70.0), (5, -70.0)]), 31)
    assert thd == pytest.approx(-70.0 + 10 * np.log10(2), abs=0.01)
    assert levels[3] == pytest.approx(-70.0, abs=0.01)
    assert levels[5] == pytest.approx(-70.0, abs=0.01)


def test_thd_reads_a_folded_harmonic_and_ignores_other_spurs():
    # the ninth harmonic folds to bin 23, a spur at bin 50 is no harmonic
    record = held_tone([(9, -66.0)]) + 0.5 * 10 ** (-50 / 20) * np.cos(2 * np.pi * 50 * np.arange(128) / 128)
    thd, levels = spectrum.thd(record, 31)
    assert thd == pytest.approx(-66.0, abs=0.01)
    assert levels[9] == pytest.approx(-66.0, abs=0.01)


def test_thd_factor_of_two_in_amplitude_is_6_db():
    low = spectrum.thd(held_tone([(2, -80.0)]), 31)[0]
    high = spectrum.thd(held_tone([(2, -80.0 + 20 * np.log10(2))]), 31)[0]
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_thd_refuses_repeated_phases_and_a_record_without_tone():
    with pytest.raises(MeasureError):
        spectrum.thd(held_tone(cycles=32), 32)
    with pytest.raises(MeasureError):
        spectrum.thd(np.zeros(128), 31)


# SNR and SINAD estimates

def test_snr_of_a_full_scale_tone_against_200_uv():
    assert dynamic.snr_db(0.5, 200e-6) == pytest.approx(64.95, abs=0.01)
    # twice the noise is 6 dB less
    assert dynamic.snr_db(0.5, 400e-6) == pytest.approx(64.95 - 6.02, abs=0.01)


def test_sinad_combines_noise_and_distortion_in_either_order():
    assert dynamic.sinad_db(70.0, -70.0) == pytest.approx(70.0 - 10 * np.log10(2), abs=1e-9)
    assert dynamic.sinad_db(65.0, -75.0) == pytest.approx(dynamic.sinad_db(75.0, -65.0), abs=1e-9)
    assert dynamic.sinad_db(65.0, -75.0) == pytest.approx(64.586, abs=1e-3)


@pytest.mark.parametrize("amplitude, noise_rms", [(0.5, 0.0), (0.0, 1e-4), (0.5, float("nan")), (-0.5, 1e-4)])
def test_snr_refuses_bad_values(amplitude, noise_rms):
    with pytest.raises(MeasureError):
        dynamic.snr_db(amplitude, noise_rms)


def test_sinad_refuses_a_missing_figure():
    with pytest.raises(MeasureError):
        dynamic.sinad_db(float("nan"), -70.0)


def clock_and_held(count, function, skip=4):
    """20 MHz clock, high in track, and an output that holds function(k) from the k-th sampling edge."""
    periods = count + skip + 2
    t = np.arange(0, periods * 50e-9, 0.1e-9)
    clk = np.where((t % 50e-9) < 25e-9, 1.8, 0.0)
    index = np.floor((t - 25e-9) / 50e-9)
    return t, clk, np.vectorize(function)(index)


def test_command_line_dynamic(tmp_path, capsys):
    cycles = 31
    record = held_tone([(3, -68.0), (2, -75.0)])
    t, clk, out = clock_and_held(128, lambda k: record[int(k) - 4] if 4 <= k < 132 else 0.0)
    write_columns(tmp_path / "sfdr.txt", t, [clk, out])
    f = np.logspace(3, 9, 121)
    write_columns(tmp_path / "noise.txt", f, [np.full(f.size, 200e-6 / np.sqrt(1e9 - 1e3))])
    write_columns(tmp_path / "cap.txt", np.array([1e6]), [np.array([2 * np.pi * 1e6 * 1e-6])])
    status = main(["--vdd", "1.8", "dynamic", str(tmp_path / "sfdr.txt"), "--noise-file", str(tmp_path / "noise.txt"),
                   "--cap-file", str(tmp_path / "cap.txt"), "--cycles", str(cycles), "--skip", "4", "--temp", "27"])
    printed = capsys.readouterr().out
    assert status == 0, printed
    figures = figures_of(printed)
    expected_thd = 10 * np.log10(10 ** -6.8 + 10 ** -7.5)
    # the 1 uF capacitor's kT/C adds 0.09 nV, far under the 200 uV of track noise
    assert figures["noise_uv"] == pytest.approx(200.0, abs=0.01)
    assert figures["tone_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["h3_dbc"] == pytest.approx(-68.0, abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(expected_thd, abs=0.01)
    assert figures["snr_estimate_db"] == pytest.approx(64.95, abs=0.01)
    assert figures["sinad_estimate_db"] == pytest.approx(dynamic.sinad_db(64.949, expected_thd), abs=0.01)


def test_command_line_dynamic_fails_without_the_noise_file(tmp_path, capsys):
    t, clk, out = clock_and_held(128, lambda k: 0.5 * np.sin(2 * np.pi * 31 * k / 128))
    write_columns(tmp_path / "sfdr.txt", t, [clk, out])
    write_columns(tmp_path / "cap.txt", np.array([1e6]), [np.array([2 * np.pi * 1e6 * 5e-12])])
    assert main(["--vdd", "1.8", "dynamic", str(tmp_path / "sfdr.txt"), "--noise-file", str(tmp_path / "none.txt"),
                 "--cap-file", str(tmp_path / "cap.txt"), "--cycles", "31", "--skip", "4", "--temp", "27"]) == 2
    assert "Error" in capsys.readouterr().out


# rejection of a disturbance

def ripple_record(levels_db, count=200, frequencies=(100e3, 9.9e6), ripple=10e-3, skip=4):
    """Held output carrying each disturbance tone at levels_db under it, with offsets in phase."""
    t, clk, _ = clock_and_held(count, lambda k: 0.0, skip)
    disturbance = 1.8 + sum(ripple * np.sin(2 * np.pi * f * t) for f in frequencies)
    sampled = lambda k: sum(ripple * 10 ** (level / 20) * np.sin(2 * np.pi * f * (k * 50e-9 + 74e-9) + 0.9)
                            for f, level in zip(frequencies, levels_db))
    index = np.floor((t - 25e-9) / 50e-9)
    out = 2e-3 + np.vectorize(sampled)(index)
    return t, clk, out, disturbance


def test_rejection_known_levels_in_both_orders(tmp_path, capsys):
    for levels in ((-72.0, -55.0), (-55.0, -72.0)):
        t, clk, out, disturbance = ripple_record(levels)
        write_columns(tmp_path / "psrr.txt", t, [clk, out, disturbance])
        status = main(["--vdd", "1.8", "ripple", str(tmp_path / "psrr.txt"), "--name", "psrr",
                       "--frequencies", "100e3", "9.9e6", "--count", "200", "--skip", "4"])
        printed = capsys.readouterr().out
        assert status == 0, printed
        figures = figures_of(printed)
        assert figures["psrr_100k_db"] == pytest.approx(levels[0], abs=0.01)
        assert figures["psrr_9m9_db"] == pytest.approx(levels[1], abs=0.01)
        assert figures["psrr_db"] == pytest.approx(-55.0, abs=0.01)


def test_rejection_is_against_the_disturbance_not_a_constant():
    n = np.arange(200)
    out = 1e-5 * np.cos(2 * np.pi * n / 200)
    assert dynamic.rejection_db(out, 0.01 * np.cos(2 * np.pi * n / 200), 100e3, RATE) == pytest.approx(-60.0, abs=1e-9)
    assert dynamic.rejection_db(out, 0.02 * np.cos(2 * np.pi * n / 200), 100e3, RATE) == pytest.approx(-66.02, abs=0.01)


def test_rejection_refuses_bad_records(tmp_path, capsys):
    n = np.arange(200)
    wave = 0.01 * np.cos(2 * np.pi * n / 200)
    with pytest.raises(MeasureError):
        dynamic.rejection_db(wave, wave[:128], 100e3, RATE)
    with pytest.raises(MeasureError):
        dynamic.rejection_db(wave[:128], wave[:128], 100e3, RATE)
    with pytest.raises(MeasureError):
        dynamic.rejection_db(np.zeros(200), wave, 100e3, RATE)
    with pytest.raises(MeasureError):
        dynamic.rejection_db(wave, np.zeros(200), 100e3, RATE)

    # too few held values, and a garbled file
    t, clk, out, disturbance = ripple_record((-70.0, -70.0), count=150)
    write_columns(tmp_path / "short.txt", t, [clk, out, disturbance])
    assert main(["--vdd", "1.8", "ripple", str(tmp_path / "short.txt"), "--name", "psrr",
                 "--frequencies", "100e3", "--count", "200", "--skip", "4"]) == 2
    (tmp_path / "bad.txt").write_text("0 1 0 1 0 1\n1e-9 1 1e-9 x 1e-9 1\n")
    assert main(["--vdd", "1.8", "ripple", str(tmp_path / "bad.txt"), "--name", "psrr",
                 "--frequencies", "100e3", "--count", "200"]) == 2
    assert "Error" in capsys.readouterr().out


def test_rejection_refuses_a_clock_at_another_rate(tmp_path, capsys):
    t, clk, out, disturbance = ripple_record((-70.0, -70.0))
    write_columns(tmp_path / "psrr.txt", t, [clk, out, disturbance])
    assert main(["--vdd", "1.8", "ripple", str(tmp_path / "psrr.txt"), "--name", "psrr", "--rate", "10e6",
                 "--frequencies", "100e3", "--count", "200", "--skip", "4"]) == 2
    assert "not spaced" in capsys.readouterr().out


def test_frequency_labels():
    assert [frequency_label(f) for f in (100e3, 156.25e3, 9.9e6, 20e6)] == ["100k", "156k25", "9m9", "20m"]


# bandwidth

def one_pole(frequency, pole, gain=1.0):
    return gain / (1 + 1j * frequency / pole)


def test_bandwidth_of_one_pole():
    f = np.logspace(5, 9.5, 181)
    edge, gain, peaking = response.bandwidth(f, one_pole(f, 80e6, 0.999))
    assert edge == pytest.approx(80e6, rel=2e-3)
    assert gain == pytest.approx(20 * np.log10(0.999), abs=1e-4)
    assert peaking == 0.0


def test_bandwidth_of_a_peaked_pair():
    f = np.logspace(5, 9.5, 901)
    # two poles at Q = 1: peaking of 1.25 dB and a -3 dB point at 1.272 times the natural frequency
    natural = 60e6
    s = 1j * f / natural
    edge, _, peaking = response.bandwidth(f, 1 / (1 + s + s ** 2))
    assert peaking == pytest.approx(1.249, abs=0.01)
    assert edge == pytest.approx(1.272 * natural, rel=3e-3)


def test_bandwidth_refuses_responses_it_cannot_read():
    f = np.logspace(5, 7, 41)
    with pytest.raises(MeasureError):
        response.bandwidth(f, one_pole(f, 80e6))
    with pytest.raises(MeasureError):
        response.bandwidth(f, one_pole(f, 1e3))
    with pytest.raises(MeasureError):
        response.bandwidth(f[::-1], one_pole(f[::-1], 1e6))
    with pytest.raises(MeasureError):
        response.bandwidth(f, np.full(f.size, np.nan + 0j))


def test_delay_of_a_delayed_pole():
    f = np.logspace(5, 9.5, 181)
    delayed = one_pole(f, 400e6) * np.exp(-2j * np.pi * f * 2e-9)
    # the pole adds 1 / (2 pi 400 MHz) = 0.398 ns
    assert response.delay_at(f, delayed, 1e6) == pytest.approx(2.398e-9, rel=1e-3)
    assert response.delay_at(f, np.conj(delayed), 1e6) == pytest.approx(-2.398e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        response.delay_at(f, delayed, 1e4)


def test_command_line_bandwidth(tmp_path, capsys):
    f = np.logspace(5, 9.5, 181)
    pin = 0.9 * one_pole(f, 2e9)
    out = pin * one_pole(f, 75e6)
    source = np.ones_like(f)
    columns = [out.real, out.imag, pin.real, pin.imag, source.real, source.imag]
    write_columns(tmp_path / "bandwidth.txt", f, columns)
    assert main(["bandwidth", str(tmp_path / "bandwidth.txt")]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["bandwidth_mhz"] == pytest.approx(75.0, rel=3e-3)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_source_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    assert figures["bandwidth_source_mhz"] < figures["bandwidth_mhz"]
    assert figures["delay_1m_ns"] == pytest.approx(1e9 / (2 * np.pi * 75e6), rel=1e-3)


# full-power bandwidth

def test_track_amplitude_of_a_continuous_tone():
    t = np.sort(np.random.default_rng(3).uniform(0, 300e-9, 30000))
    v = 0.9 + 0.42 * np.sin(2 * np.pi * 40e6 * t + 0.2) + 0.5 * np.exp(-t / 5e-9)
    assert response.track_amplitude(t, v, 40e6, 2) == pytest.approx(0.42, rel=1e-3)


def test_track_amplitude_needs_the_periods():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(MeasureError):
        response.track_amplitude(t, np.sin(2 * np.pi * 40e6 * t), 40e6, 2)


def test_full_power_bandwidth_interpolates_on_log_frequency():
    frequencies = [2e6, 50e6, 100e6, 200e6]
    amplitudes = [0.5, 0.49, 0.5 * 10 ** (-2 / 20), 0.5 * 10 ** (-4 / 20)]
    # half power lies 1.0103 dB past the point at 100 MHz, of the 2 dB to the one at 200 MHz
    expected = 100e6 * 2 ** ((-response.DROP_DB - 2) / 2)
    assert response.DROP_DB == pytest.approx(-3.0103, abs=1e-4)
    assert response.full_power_bandwidth(frequencies, amplitudes) == pytest.approx(expected, rel=1e-9)


def test_full_power_bandwidth_takes_the_first_drop():
    frequencies = [2e6, 50e6, 100e6, 200e6]
    assert response.full_power_bandwidth(frequencies, [0.5, 0.3, 0.5, 0.2]) < 50e6
    assert response.full_power_bandwidth(frequencies, [0.5, 0.5, 0.2, 0.3]) < 100e6


@pytest.mark.parametrize("frequencies, amplitudes", [
    ([2e6, 50e6, 100e6], [0.5, 0.48, 0.45]),
    ([2e6, 100e6, 50e6], [0.5, 0.2, 0.4]),
    ([2e6, 50e6, 100e6], [0.5, 0.0, 0.2]),
    ([2e6, 50e6], [0.5, 0.2]),
])
def test_full_power_bandwidth_refuses_what_it_cannot_read(frequencies, amplitudes):
    with pytest.raises(MeasureError):
        response.full_power_bandwidth(frequencies, amplitudes)


def test_command_line_fpbw(tmp_path, capsys):
    frequencies = [2e6, 40e6, 80e6, 160e6]
    levels_db = [0.0, -0.5, -2.0, -5.0]
    files = []
    for frequency, level in zip(frequencies, levels_db):
        t = np.linspace(0, 100e-9 + 2 / frequency, 20001)
        pin = 0.5 * np.sin(2 * np.pi * frequency * t)
        out = 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * frequency * t - 0.3)
        path = tmp_path / f"fpbw_{frequency:g}.txt"
        write_columns(path, t, [out, pin])
        files.append(str(path))
    assert main(["fpbw", *files, "--frequencies", *map(str, frequencies)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["out_80m_v"] == pytest.approx(0.5 * 10 ** (-2 / 20), rel=1e-3)
    assert figures["pin_2m_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["fpbw_mhz"] == pytest.approx(80 * 2 ** ((-response.DROP_DB - 2) / 3), rel=1e-3)

    # one file short
    assert main(["fpbw", *files[:3], "--frequencies", *map(str, frequencies)]) == 2
    assert "Error" in capsys.readouterr().out
