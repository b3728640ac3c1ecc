"""Channel model checks"""

import argparse
import math
import os

import numpy as np
import pytest

from mulstro import channel, spice

UI = 500e-12
EDGE = 50e-12
START = 100e-12
STEP = 1e-12
SPAN = 12e-9


def pulse_source(t):
    """500 ps at half height, 50 ps linear edges, 1 V open circuit."""
    corners = [0.0, START, START + EDGE, START + UI, START + UI + EDGE, 1.0]
    return np.interp(t, corners, [0, 0, 1, 1, 0, 0])


def bench(subckt, analysis):
    return "\n".join([
        "channel pulse and loss bench",
        subckt,
        f"vs src 0 pulse(0 1 {START} {EDGE} {EDGE} {UI - EDGE} 1) ac 1",
        "rs src a2 40",
        "ra1 a1 0 40",
        "ra3 a3 0 40",
        "rb1 b1 0 40",
        "rb2 b2 0 40",
        "rb3 b3 0 40",
        "x1 a1 a2 a3 b1 b2 b3 channel3",
        ".control",
        "set num_threads=1",
        analysis,
        ".endc",
        ".end",
        ""])


def test_branch_fits():
    f = np.logspace(7, 10, 301)
    w = 2 * math.pi * f
    trace = channel.line(1.0, 1.0)
    skin = trace.skin_impedance(w).real / np.sqrt(f / 1e9)
    dielectric = trace.dielectric_admittance(w).real / (w * channel.C_LINE)
    print(f"skin fit error {abs(skin - 1).max():.3f}, dielectric fit error {abs(dielectric - 1).max():.3f}")
    assert abs(skin - 1).max() < 0.03
    assert abs(dielectric - 1).max() < 0.04


def test_line_is_40_ohm_at_1ghz():
    w = np.array([2 * math.pi * 1e9])
    for length, part in channel.PARTS:
        z = part.skin_impedance(w) + 1j * w * part.l_ext
        y = part.dielectric_admittance(w) + 1j * w * part.c_inf
        print(f"{length:.0f} mm part: L {z.imag[0] / w[0] * 1e12:.1f} pH/mm, C {y.imag[0] / w[0] * 1e15:.1f} fF/mm")
        assert z.imag[0] / w[0] == pytest.approx(224e-12, rel=1e-6)
        assert y.imag[0] / w[0] == pytest.approx(140e-15, rel=1e-6)
        assert part.l_ext > 0 and part.c_inf > 2 * channel.K_C * channel.C_LINE


def test_loss_network():
    dq = channel.network([1e9], pads=False)
    loss = -dq.s_db[0, 1, 0]
    print(f"scikit-rf loss at 1 GHz {loss:.3f} dB (pads excluded)")
    assert loss == pytest.approx(5.0, abs=0.3)
    assert dq.s[0, 0, 1] == pytest.approx(dq.s[0, 1, 0], rel=1e-9)


def test_loss_spice_ac(tmp_path):
    subckt = channel.spice_subckt(pads=False)
    log = spice.run(bench(subckt, "ac lin 1 1e9 1e9\nlet loss = -db(2 * v(b2))\nprint loss"), tmp_path)
    loss = spice.measures(log)["loss"]
    print(f"ngspice loss at 1 GHz {loss:.3f} dB (pads excluded)")
    assert loss == pytest.approx(5.0, abs=0.3)
    assert loss == pytest.approx(channel.loss_db(1e9), abs=0.01)


def test_subckt_text():
    text = channel.spice_subckt("chan", esd_ff=60.0)
    lines = text.splitlines()
    assert ".subckt chan a1 a2 a3 b1 b2 b3" in lines and lines[-1] == ".ends chan"
    assert "Cpa2 a2 0 1.4e-13" in lines and "Cpb2 b2 0 2e-13" in lines
    count = channel.element_count(text)
    print(f"{count} elements in one copy")
    assert count < 5000
    with pytest.raises(ValueError, match="esd_ff"):
        channel.spice_subckt(esd_ff=250.0)


def test_pulse_response(tmp_path):
    # run the ladder in ngspice
    print("running the ladder in ngspice")
    subckt = channel.spice_subckt(esd_ff=0.0)
    spice.run(bench(subckt, f"tran {STEP} {SPAN} 0 2p\nwrdata pulse.txt v(b2)"), tmp_path)
    data = np.loadtxt(tmp_path / "pulse.txt")
    t_spice, v_spice = data[:, 0], data[:, 1]

    # same pulse through the cascade's S21, band-limited to 60 GHz
    print("forming the response from S21")
    count = 2 ** 15
    t = np.arange(count) * STEP
    f = np.fft.rfftfreq(count, STEP)
    s21 = np.zeros(f.size, dtype=complex)
    band = f <= 60e9
    s21[band] = channel.network(f[band]).s[:, 1, 0]
    v_model = np.fft.irfft(np.fft.rfft(pulse_source(t)) * s21 / 2, count)
    assert abs(v_model[int(SPAN / STEP):]).max() < 0.002, "the response has not died out in the window"

    # compare peak and waveform
    v_model = np.interp(t_spice, t, v_model)
    peak = v_spice.max()
    error = abs(v_spice - v_model).max() / peak
    arrival = t_spice[np.argmax(v_spice)] - (START + (UI + EDGE) / 2)
    print(f"peak {peak * 1e3:.1f} mV in ngspice, {v_model.max() * 1e3:.1f} mV from S21, "
          f"worst difference {100 * error:.2f}% of the peak, peak {arrival * 1e12:.0f} ps after the pulse centre")
    assert v_model.max() == pytest.approx(peak, rel=0.03)
    assert error < 0.03


@pytest.fixture
def restore_channel(monkeypatch):
    monkeypatch.delenv("MULSTRO_TRACE_MM", raising=False)
    monkeypatch.delenv("MULSTRO_PACKAGE_NH", raising=False)
    yield
    channel.configure()


def test_default_channel_is_the_specification_one(restore_channel):
    default = channel.spice_subckt()
    channel.configure(60, 1)
    assert channel.spice_subckt() == default
    assert default.splitlines()[0].startswith("* channel3: 1 nH + 8 mm package, 60 mm trace, 5 mm package + 1 nH")
    assert "Lba2 a2 n2_0 1e-09" in default.splitlines()


def test_trace_and_package_options_change_the_channel(restore_channel):
    base_loss, base_delay = channel.loss_db(1e9), channel.delay_s()

    # a longer trace adds its own share of loss and about its flight time
    channel.configure(90, 1)
    longer_loss, longer_delay = channel.loss_db(1e9), channel.delay_s()
    print(f"60 mm: {base_loss:.2f} dB {base_delay * 1e12:.0f} ps, 90 mm: {longer_loss:.2f} dB {longer_delay * 1e12:.0f} ps")
    assert longer_loss - base_loss == pytest.approx(30 * 4.75 / 60, rel=0.1)
    assert 0.7 < (longer_delay - base_delay) / (30 * channel.DELAY) < 1.2
    assert len(channel.sections()) == 8 + 90 + 5

    # a smaller package inductance, in the text and carried to child processes
    channel.configure(30, 0.5)
    text = channel.spice_subckt()
    assert "Lbb2 n2_43 b2 5e-10" in text.splitlines()
    assert text.splitlines()[0].startswith("* channel3: 0.5 nH + 8 mm package, 30 mm trace")
    assert os.environ["MULSTRO_TRACE_MM"] == "30" and os.environ["MULSTRO_PACKAGE_NH"] == "0.5"
    assert channel.loss_db(1e9) < base_loss


@pytest.mark.parametrize("trace_mm, package_nh", [(0.0, 1.0), (-5.0, 1.0), (60.0, 0.0), (float("nan"), 1.0)])
def test_channel_options_refuse_bad_values(restore_channel, trace_mm, package_nh):
    with pytest.raises(ValueError):
        channel.configure(trace_mm, package_nh)


def test_channel_options_on_the_command_line():
    parser = argparse.ArgumentParser()
    channel.add_options(parser)
    args = parser.parse_args(["--trace-mm", "90", "--package-nh", "1.5"])
    assert (args.trace_mm, args.package_nh) == (90.0, 1.5)
    args = parser.parse_args([])
    assert (args.trace_mm, args.package_nh) == (channel.TRACE_MM, channel.PACKAGE_NH)
