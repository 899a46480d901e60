"""Short tests of the measurement code: known answers, both orders of a worst case, and bad input."""

import subprocess
import textwrap

import numpy as np
import pytest

from anitrak_measure import MeasureError, loop, noise, settling, spectrum, waveform
from anitrak_measure.__main__ import held_values, main, sample_instants


# coherent FFT

def tone(count=128, cycles=31, amplitude=0.5, spurs=()):
    n = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)
    for harmonic_bin, dbc in spurs:
        record += amplitude * 10 ** (dbc / 20) * np.cos(2 * np.pi * harmonic_bin * n / count)
    return record


def test_sfdr_known_spur():
    dbc, spur = spectrum.sfdr(tone(spurs=[(35, -70.0)]), 31)
    assert dbc == pytest.approx(70.0, abs=0.01)
    assert spur == 35


def test_sfdr_picks_the_larger_spur_in_either_order():
    assert spectrum.sfdr(tone(spurs=[(35, -70.0), (7, -64.0)]), 31)[0] == pytest.approx(64.0, abs=0.01)
    assert spectrum.sfdr(tone(spurs=[(35, -64.0), (7, -70.0)]), 31)[0] == pytest.approx(64.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert spectrum.sfdr(tone(spurs=[(35, -80.0)]) + 0.2, 31)[0] == pytest.approx(80.0, abs=0.01)


def test_sfdr_amplitude():
    assert spectrum.amplitude(tone(amplitude=0.5), 31) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("record, cycles", [(tone(), 30), (tone()[:6], 1), (np.full(128, np.nan), 31), (tone(), 32)])
def test_sfdr_rejects_bad_records(record, cycles):
    with pytest.raises(MeasureError):
        spectrum.sfdr(record, cycles)


# settling

def test_settling_of_a_rising_exponential():
    t = np.linspace(0, 60e-9, 60001)
    start, tau = 10e-9, 2e-9
    v = np.where(t < start, -0.5, 0.5 - np.exp(-(t - start) / tau))
    assert settling.settling_time(t, v, start, 0.5, 0.5e-3) == pytest.approx(tau * np.log(2000), rel=1e-3)


def test_settling_of_a_falling_step_and_a_later_start():
    t = np.linspace(0, 60e-9, 60001)
    start, tau = 20e-9, 1e-9
    v = np.where(t < start, 0.5, -0.5 + np.exp(-(t - start) / tau))
    assert settling.settling_time(t, v, start, -0.5, 0.5e-3) == pytest.approx(tau * np.log(2000), rel=1e-3)


def test_settling_counts_a_late_excursion():
    t = np.linspace(0, 60e-9, 60001)
    v = np.where((t > 30e-9) & (t < 31e-9), 0.01, 0.0)
    assert settling.settling_time(t, v, 10e-9, 0.0, 1e-3) == pytest.approx(21e-9, abs=2e-12)


@pytest.mark.parametrize("band, start", [(0.0, 1e-9), (1e-3, 100e-9)])
def test_settling_rejects_bad_arguments(band, start):
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(MeasureError):
        settling.settling_time(t, np.zeros_like(t), start, 0.0, band)


def tail_record(first, second):
    t = np.linspace(0, 60e-9, 6001)
    v = np.where((t > 20e-9) & (t < 22e-9), first, 0.0) + np.where((t > 30e-9) & (t < 32e-9), second, 0.0)
    return t, 0.5 + v


@pytest.mark.parametrize("first, second, peak", [(0.2e-3, -0.37e-3, -0.37e-3), (0.37e-3, -0.2e-3, 0.37e-3)])
def test_tail_peak_keeps_the_sign_of_the_larger_error(first, second, peak):
    t, v = tail_record(first, second)
    assert settling.peak_error(t, v, 0.5, 15e-9, 40e-9) == pytest.approx(peak, rel=1e-9)


def test_tail_peak_reads_only_its_window():
    t, v = tail_record(0.2e-3, -0.37e-3)
    assert settling.peak_error(t, v, 0.5, 15e-9, 25e-9) == pytest.approx(0.2e-3, rel=1e-9)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 10e-9), (50e-9, 70e-9), (30e-9, 20e-9), (10e-9, 10.001e-9)])
def test_tail_peak_rejects_a_window_outside_the_record(t_from, t_to):
    t, v = tail_record(0.0, 0.0)
    with pytest.raises(MeasureError):
        settling.peak_error(t, v, 0.5, t_from, t_to)


def test_settling_fails_when_never_settled():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(MeasureError):
        settling.settling_time(t, np.ones_like(t), 1e-9, 0.0, 1e-3)


# noise

def test_white_noise_integrates_to_density_times_root_bandwidth():
    f = np.logspace(3, 9, 601)
    assert noise.integrated_rms(f, np.full(f.size, 10e-9), 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)


def test_density_at_reads_a_sloped_spectrum_between_points():
    f = np.logspace(3, 9, 61)
    density = 1e-6 / np.sqrt(f)
    assert noise.density_at(f, density, 2e6) == pytest.approx(1e-6 / np.sqrt(2e6), rel=1e-2)
    assert noise.density_at(f, density, 1e7) == pytest.approx(1e-6 / np.sqrt(1e7), rel=1e-9)


@pytest.mark.parametrize("f_point", [10.0, 2e9])
def test_density_at_refuses_points_outside_the_spectrum(f_point):
    f = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError):
        noise.density_at(f, np.full(f.size, 1e-9), f_point)


def test_noise_stops_at_fmax():
    f = np.linspace(0, 2e9, 2001)
    assert noise.integrated_rms(f, np.full(f.size, 1e-9), 1e9) == pytest.approx(1e-9 * np.sqrt(1e9), rel=1e-6)


def test_ktc():
    assert noise.ktc_differential(5.5e-12, 26.85) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.0 / 5.5e-12), rel=1e-9)
    assert noise.ktc_differential(5.5e-12, 125) > noise.ktc_differential(5.5e-12, -40)
    assert noise.total(3.0, 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("f, density, f_max", [
    (np.logspace(3, 8, 11), np.ones(11), 1e9),
    (np.logspace(3, 9, 11), -np.ones(11), 1e9),
    (np.logspace(9, 3, 11), np.ones(11), 1e9),
    (np.logspace(3, 9, 11), np.full(11, np.nan), 1e9),
])
def test_noise_rejects_bad_spectra(f, density, f_max):
    with pytest.raises(MeasureError):
        noise.integrated_rms(f, density, f_max)


def test_ktc_rejects_bad_values():
    for capacitance, celsius in [(0.0, 27), (-1e-12, 27), (5e-12, -300), (5e-12, float("nan"))]:
        with pytest.raises(MeasureError):
            noise.ktc_differential(capacitance, celsius)


# loop gain

def two_pole(f, dc=1000.0, p1=1e5, p2=1e8):
    s = 2j * np.pi * f
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_two_poles():
    f = np.logspace(3, 10, 7001)
    margin, unity = loop.phase_margin(f, two_pole(f))
    # |T| = 1 where f^2 (1 + (f/p2)^2) = (dc p1)^2
    x = np.sqrt((-1 + np.sqrt(1 + 4 * (1000 * 1e5 / 1e8) ** 2)) / 2) * 1e8
    assert unity == pytest.approx(x, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(x / 1e5) + np.arctan(x / 1e8)), abs=0.05)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError):
        loop.phase_margin(f, -two_pole(f))
    with pytest.raises(MeasureError):
        loop.phase_margin(f, two_pole(f) * 1e6 / (1 + 0 * f))
    with pytest.raises(MeasureError):
        loop.phase_margin(f, two_pole(f) / 1e4)


def test_double_injection_recovers_a_loaded_loop():
    rng = np.random.default_rng(7)
    g = rng.normal(size=5) + 1j * rng.normal(size=5)
    z = rng.normal(size=5) + 1j * rng.normal(size=5)
    y = rng.normal(size=5) + 1j * rng.normal(size=5)
    delta = 1 + g + z * y
    v_driving = -(g + z * y) / delta
    i_through = -(1 + g) / delta
    assert np.allclose(loop.loop_gain(v_driving, i_through), g / (1 + z * y))


def test_double_injection_in_ngspice(tmp_path):
    """An inverting gain of 100 through 1 kohm into 3 kohm and a capacitor gives T = 75 / (1 + s C 750 ohm)."""
    deck = tmp_path / "loop.sp"
    deck.write_text(textwrap.dedent("""\
        * double injection check
        eamp a 0 0 y 100
        rout a x 1k
        rin y 0 3k
        cpole x 0 159.155p
        vz y x dc 0 ac 1
        iz 0 y dc 0 ac 0
        .control
        ac dec 50 1k 10g
        let b = v(x)
        alter vz ac = 0
        alter iz ac = 1
        ac dec 50 1k 10g
        let c = -i(vz)
        let f = real(ac1.frequency)
        let br = real(ac1.b)
        let bi = imag(ac1.b)
        let cr = real(c)
        let ci = imag(c)
        wrdata {out} br bi cr ci
        .endc
        .end
        """).format(out=tmp_path / "loop.txt"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = waveform.read_wrdata(tmp_path / "loop.txt", ["b_re", "b_im", "c_re", "c_im"])
    gain = loop.loop_gain(data["b_re"] + 1j * data["b_im"], data["c_re"] + 1j * data["c_im"])
    s = 2j * np.pi * data["x"]
    expected = 75 / (1 + s * 750 * 159.155e-12)
    assert np.allclose(gain, expected, rtol=1e-3)


def loop_files(tmp_path, log_text):
    f = np.logspace(3, 10, 281)
    gain = 1e4 / (1 + 1j * f / 1e4) / (1 + 1j * f / 3e8)
    # double injection at a break whose impedance ratio is 1e-3, as in the loaded-loop test above
    zy = 1e-3
    b, c = -(gain + zy) / (1 + gain + zy), -(1 + gain) / (1 + gain + zy)
    write_columns(tmp_path / "track.txt", f, [b.real, b.imag, c.real, c.imag])
    if log_text is not None:
        (tmp_path / "run.log").write_text(log_text)
    return [str(tmp_path / "track.txt"), "--log", str(tmp_path / "run.log")]


def test_loop_command_reads_a_clean_log(tmp_path, capsys):
    assert main(["loop"] + loop_files(tmp_path, "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n")) == 0
    assert "track_pm_deg" in capsys.readouterr().out


@pytest.mark.parametrize("log_text", ["Note: Transient op started\nNote: Transient op finished successfully\n", None])
def test_loop_command_fails_on_a_transient_operating_point_or_no_log(tmp_path, capsys, log_text):
    assert main(["loop"] + loop_files(tmp_path, log_text)) == 2
    assert "Error:" in capsys.readouterr().out


# waveforms and worst cases

def test_worst_and_least_in_both_orders():
    assert waveform.worst([0.002, -0.005]) == -0.005
    assert waveform.worst([-0.005, 0.002]) == -0.005
    assert waveform.least([61.0, 55.0]) == 55.0
    assert waveform.least([55.0, 61.0]) == 55.0
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            waveform.worst(bad)
        with pytest.raises(MeasureError):
            waveform.least(bad)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 1, 1001)
    v = -np.cos(2 * np.pi * 2 * t)
    assert np.allclose(waveform.crossings(t, v, 0.0, rising=True), [0.125, 0.625], atol=1e-6)
    assert np.allclose(waveform.crossings(t, v, 0.0, rising=False), [0.375, 0.875], atol=1e-6)


def clock_record():
    t = np.arange(0, 500e-9, 0.1e-9)
    clk = np.where((t % 50e-9) < 25e-9, 1.8, 0.0)
    clk[t < 10e-9] = 0.0
    return t, clk


def test_held_values_read_one_ns_before_track():
    t, clk = clock_record()
    out = t.copy()
    reads, held = held_values(t, clk, out, 1.8, skip=1)
    assert np.allclose(held, reads)
    assert np.allclose(reads[:3], [49e-9, 99e-9, 149e-9], atol=0.11e-9)
    assert np.allclose(sample_instants(t, clk, 1.8, reads)[:3], [25e-9, 75e-9, 125e-9], atol=0.11e-9)


def write_columns(path, x, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (x, column)]))


def test_wrdata_rejects_missing_short_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "none.txt", ["a"])
    write_columns(tmp_path / "one.txt", np.arange(5.0), [np.arange(5.0)])
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "one.txt", ["a", "b"])
    (tmp_path / "bad.txt").write_text("0 1\n1 oops\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "bad.txt", ["a"])


def test_command_line_sfdr_and_bad_input(tmp_path, capsys):
    t, clk = clock_record()
    t = np.arange(0, 140 * 50e-9, 0.1e-9)
    clk = np.where((t % 50e-9) < 25e-9, 1.8, 0.0)
    n = np.floor((t - 25e-9) / 50e-9)
    out = 0.5 * np.sin(2 * np.pi * 31 * n / 128) + 0.5e-3 * np.sin(2 * np.pi * 3 * 31 * n / 128)
    write_columns(tmp_path / "sfdr.txt", t, [clk, out])
    assert main(["--vdd", "1.8", "sfdr", str(tmp_path / "sfdr.txt"), "--cycles", "31", "--skip", "2"]) == 0
    printed = capsys.readouterr().out
    assert "sfdr_dbc = 60.0" in printed
    (tmp_path / "empty.txt").write_text("")
    assert main(["--vdd", "1.8", "sfdr", str(tmp_path / "empty.txt"), "--cycles", "31"]) == 2
    assert "Error" in capsys.readouterr().out


def pad_record(holds, offset=0.5e-3, spacing=2e-6, freeze_length=1050e-9, pad_follows_core=False):
    """Clock, freeze, input, pad and core for long holds given as (sampled input, input at the read,
    pedestal, droop, pad error) each, on a 0.5 ns grid with the clock's edges on grid points."""
    edges = 1025e-9 + spacing * np.arange(len(holds))
    t = np.arange(0, edges[-1] + 1200e-9, 0.5e-9)
    ns = 1e-9

    # 20 MHz clock, falling at 25 ns, and freeze rising 1 ns after each sampling edge
    clk = np.interp(np.mod(t, 50 * ns) / ns, [0, 0.5, 24.5, 25.5, 49.5, 50], [0.9, 1.8, 1.8, 0, 0, 0.9])
    freeze_times, freeze_values = [0.0], [0.0]
    for edge in edges:
        freeze_times += [edge + 0.5 * ns, edge + 1.5 * ns, edge + freeze_length + 0.5 * ns, edge + freeze_length + 1.5 * ns]
        freeze_values += [0.0, 1.8, 1.8, 0.0]
    freeze = np.interp(t, freeze_times, freeze_values)

    # input reaches the sampled value 350 ns ahead and leaves for its read value 30 ns after the edge
    input_times, input_values = [0.0], [holds[0][0]]
    for edge, (sampled, final, *_) in zip(edges, holds):
        input_times += [edge - 400 * ns, edge - 350 * ns, edge + 30 * ns, edge + 80 * ns]
        input_values += [input_values[-1], sampled, sampled, final]
    vin = np.interp(t, input_times, input_values)

    # core follows the input except in a long hold, where it settles through the held value at 24 ns
    core, pad = vin.copy(), vin + offset
    slope = 0.2e-3 / ns
    for edge, (sampled, final, pedestal, droop, error) in zip(edges, holds):
        held = sampled + pedestal
        window = (t >= edge) & (t < edge + 1075 * ns)
        core[window] = np.interp(t[window], edge + np.array([0, 2, 50, 1000, 1075]) * ns,
                                 [sampled, held - 22 * ns * slope, held + 26 * ns * slope, held + droop, held + droop])
        if pad_follows_core:
            pad[window] = core[window] + offset
            continue
        window = (t >= edge + 50 * ns) & (t < edge + 1075 * ns)
        settled = held + offset + error
        pad[window] = np.interp(t[window], edge + np.array([50, 900, 1000, 1075]) * ns,
                                [held + 26 * ns * slope + offset, settled - 100 * ns * slope / 2, settled,
                                 settled + 75 * ns * slope / 2])
    return t, [clk, freeze, vin, pad, core]


def run_pad(tmp_path, capsys, holds, *options, **record):
    t, columns = pad_record(holds, **record)
    write_columns(tmp_path / "testmode.txt", t, columns)
    status = main(["--vdd", "1.8", "pad", str(tmp_path / "testmode.txt"), *options])
    printed = capsys.readouterr().out
    return status, printed, {name: float(value) for name, value in
                             (line.split(" = ") for line in printed.splitlines() if " = " in line)}


# zero-input hold, then -0.5, 0 and +0.5 V held with the input moved to the far end
PAD_HOLDS = [(0.0, 0.0, -2e-3, 0.1e-3, 0.0),
             (-0.5, 0.5, -3e-3, -0.6e-3, 0.3e-3),
             (0.0, 0.5, -2e-3, 0.4e-3, -1.2e-3),
             (0.5, -0.5, -1e-3, 0.9e-3, 0.7e-3)]


def test_pad_against_the_held_value_with_the_offset_removed(tmp_path, capsys):
    status, printed, figures = run_pad(tmp_path, capsys, PAD_HOLDS, "--holds", "4")
    assert status == 0, printed
    assert figures["offset_mv"] == pytest.approx(0.5, abs=2e-4)
    assert figures["pad_err_mv"] == pytest.approx(1.2, abs=2e-4)
    assert figures["droop_mv"] == pytest.approx(0.9, abs=2e-4)
    assert figures["held_span_v"] == pytest.approx(1.002, abs=2e-4)
    for index, (sampled, final, pedestal, droop, error) in enumerate(PAD_HOLDS, 1):
        assert figures[f"hold{index}_held_v"] == pytest.approx(sampled + pedestal, abs=2e-5)
        assert figures[f"hold{index}_input_v"] == pytest.approx(final, abs=2e-5)
        assert figures[f"hold{index}_droop_mv"] == pytest.approx(1e3 * droop, abs=2e-4)
        assert figures[f"hold{index}_err_mv"] == pytest.approx(1e3 * error, abs=2e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_pad_takes_the_worst_error_and_droop_in_either_order(tmp_path, capsys, reverse):
    droops_and_errors = [(-2.5e-3, 1.6e-3), (0.4e-3, -0.3e-3), (0.9e-3, -1.1e-3)]
    if reverse:
        droops_and_errors.reverse()
    holds = [PAD_HOLDS[0]] + [hold[:3] + pair for hold, pair in zip(PAD_HOLDS[1:], droops_and_errors)]
    status, printed, figures = run_pad(tmp_path, capsys, holds)
    assert status == 0, printed
    assert figures["pad_err_mv"] == pytest.approx(1.6, abs=2e-4)
    assert figures["droop_mv"] == pytest.approx(-2.5, abs=2e-4)


def test_pad_counts_the_droop_of_the_core(tmp_path, capsys):
    holds = [hold[:3] + (0.0 if index == 0 else -3e-3, 0.0) for index, hold in enumerate(PAD_HOLDS)]
    status, printed, figures = run_pad(tmp_path, capsys, holds, pad_follows_core=True)
    assert status == 0, printed
    assert figures["offset_mv"] == pytest.approx(0.5, abs=2e-4)
    assert figures["pad_err_mv"] == pytest.approx(3.0, abs=2e-4)
    assert figures["pad_err_mv"] > 2


def test_pad_refuses_bad_input(tmp_path, capsys):
    assert main(["--vdd", "1.8", "pad", str(tmp_path / "none.txt")]) == 2
    (tmp_path / "bad.txt").write_text("0 1 0 1 0 1 0 1 0 1\n1e-9 oops 1e-9 1 1e-9 1 1e-9 1 1e-9 1\n")
    assert main(["--vdd", "1.8", "pad", str(tmp_path / "bad.txt")]) == 2
    assert "Error" in capsys.readouterr().out

    # too few holds, for the default and for an asked count
    assert run_pad(tmp_path, capsys, PAD_HOLDS[:1])[0] == 2
    assert run_pad(tmp_path, capsys, PAD_HOLDS[:3], "--holds", "4")[0] == 2

    # no hold at zero input, or two
    assert run_pad(tmp_path, capsys, PAD_HOLDS[1:])[0] == 2
    assert run_pad(tmp_path, capsys, PAD_HOLDS + [PAD_HOLDS[0]])[0] == 2

    # a hold shorter than the read time
    status, printed, _ = run_pad(tmp_path, capsys, PAD_HOLDS, freeze_length=950e-9)
    assert status == 2 and "ends before the pad is read" in printed


def held_record(error_after):
    """Held output that equals the input at each sampling edge, plus error_after(sample index)."""
    t = np.arange(0, 1000e-9, 0.1e-9)
    clk = np.where((t % 50e-9) < 25e-9, 1.8, 0.0)
    index = np.floor((t - 25e-9) / 50e-9)
    vin = 0.3 * np.sin(2 * np.pi * t / 800e-9)
    held = 0.3 * np.sin(2 * np.pi * (index * 50e-9 + 25e-9) / 800e-9)
    out = np.where((t % 50e-9) >= 25e-9, held + np.vectorize(error_after)(index), vin)
    return t, clk, out, vin


def test_command_line_held_error_and_track_width(tmp_path, capsys):
    t, clk, out, vin = held_record(lambda k: 4e-3 if k == 7 else -1e-3)
    write_columns(tmp_path / "held.txt", t, [clk, out, vin, clk])
    assert main(["--vdd", "1.8", "held", str(tmp_path / "held.txt"), "--skip", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # the sampling edge is found 0.05 ns early on this 0.1 ns grid, where the input moves 0.12 mV
    assert float(printed["held_err_mv"]) == pytest.approx(4.0, abs=0.2)
    assert float(printed["track_min_ns"]) == pytest.approx(25.0, abs=0.1)


def test_command_line_ready_time(tmp_path, capsys):
    t, clk, out, vin = held_record(lambda k: 0.05 if k < 6 else 0.0)
    write_columns(tmp_path / "held.txt", t, [clk, out, vin, clk])
    assert main(["--vdd", "1.8", "held", str(tmp_path / "held.txt"), "--ready", "100e-9"]) == 0
    # sample 6 is taken at the clock edge at 325 ns
    assert "ready_us = 0.2250" in capsys.readouterr().out


def test_command_line_settle(tmp_path, capsys):
    t = np.linspace(0, 400e-9, 40001)
    start, tau = 200.1e-9, 2e-9
    out = np.where(t < start, -0.5, 0.5 - np.exp(-(t - start) / tau))
    write_columns(tmp_path / "settle.txt", t, [out, np.full_like(t, 0.5)])
    assert main(["settle", str(tmp_path / "settle.txt"), "--start", "200.1e-9", "--final-from", "300e-9", "--final-to", "400e-9"]) == 0
    printed = capsys.readouterr().out
    assert f"settle_ns = {tau * np.log(2000) * 1e9:.2f}" in printed
    # 20 ns after the start the exponential is still exp(-10) volts below its final value
    tail = float(printed.split("tail_peak_mv = ")[1].split()[0])
    assert tail == pytest.approx(-1e3 * np.exp(-10), rel=1e-2)
    assert "band_mv = 0.5000" in printed


def test_command_line_noise_prints_both_bands_and_the_density(tmp_path, capsys):
    f = np.logspace(3, 9, 121)
    write_columns(tmp_path / "noise.txt", f, [np.full(f.size, 10e-9)])
    capacitance = 5.5e-12
    write_columns(tmp_path / "cap.txt", np.array([1e6]), [np.array([2 * np.pi * 1e6 * capacitance])])
    assert main(["noise", str(tmp_path / "noise.txt"), "--cap-file", str(tmp_path / "cap.txt"), "--temp", "27"]) == 0
    printed = capsys.readouterr().out
    assert "density_10m_nv = 10.000" in printed
    assert f"track_200m_uv = {1e6 * 10e-9 * np.sqrt(200e6 - 1e3):.3f}" in printed
    assert f"track_uv = {1e6 * 10e-9 * np.sqrt(1e9 - 1e3):.3f}" in printed
    assert "ch_pf = 5.5000" in printed
