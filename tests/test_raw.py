from pathlib import Path

import numpy as np
import pytest

from lasosc import raw
from lasosc.raw import RawFileError

from conftest import CASES


def test_binary_and_ascii_of_the_same_wave_read_equal():
    binary = raw.read(CASES / "square_binary.raw")
    ascii = raw.read(CASES / "square_ascii.raw")
    assert binary.names == ascii.names == ["time", "v(xdut.phi)"]
    assert binary.points == ascii.points == 44
    np.testing.assert_array_equal(binary.data, ascii.data)


def test_ngspice_transient_binary_and_ascii_read_equal():
    binary = raw.read(CASES / "rc_binary.raw")
    ascii = raw.read(CASES / "rc_ascii.raw")
    assert binary.plotname == "Transient Analysis"
    assert binary.names == ["time", "v(out)", "i(vin)", "v(in)"]
    # ngspice prints 16 significant digits in ascii
    np.testing.assert_allclose(binary.data, ascii.data, rtol=1e-14, atol=1e-30)
    assert binary.time[-1] == pytest.approx(2e-6)


def test_ngspice_ac_complex_reads_equal():
    binary = raw.read(CASES / "ac_binary.raw")
    ascii = raw.read(CASES / "ac_ascii.raw")
    assert binary.is_complex and ascii.is_complex
    np.testing.assert_allclose(binary.data, ascii.data, rtol=1e-14)
    assert binary.frequency[0] == pytest.approx(1e3)
    # rc corner at 1.59 MHz
    corner = np.interp(1 / (2 * np.pi * 1e3 * 100e-12), binary.frequency, np.abs(binary["v(out)"]))
    assert corner == pytest.approx(2 ** -0.5, rel=0.05)


def test_names_are_case_insensitive():
    plot = raw.read(CASES / "rc_binary.raw")
    np.testing.assert_array_equal(plot["V(OUT)"], plot["v(out)"])
    np.testing.assert_array_equal(plot["out"], plot["v(out)"])
    np.testing.assert_array_equal(plot["I(Vin)"], plot["vin#branch"])
    assert "v(nowhere)" not in plot
    with pytest.raises(KeyError, match="no vector 'v\\(nowhere\\)'"):
        plot["v(nowhere)"]


def test_every_plot_of_a_file():
    plots = raw.read_all(CASES / "both_binary.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert raw.read(CASES / "both_binary.raw").plotname == "Transient Analysis"
    np.testing.assert_array_equal(plots[0]["v(out)"], raw.read(CASES / "rc_binary.raw")["v(out)"])


def test_truncated_binary():
    with pytest.raises(RawFileError, match=r"binary data ends in point 37 of 44"):
        raw.read(CASES / "truncated_binary.raw")


def test_truncated_ascii():
    with pytest.raises(RawFileError, match=r"file ends at line 120 in point 37 of 44"):
        raw.read(CASES / "truncated_ascii.raw")


def test_garbled_value():
    with pytest.raises(RawFileError, match=r"line 101: value of 'v\(xdut.phi\)' in point 30 is not a number"):
        raw.read(CASES / "garbled_value.raw")


def test_garbled_header():
    with pytest.raises(RawFileError, match=r"line 5: 'no. points' is not a count: 'forty'"):
        raw.read(CASES / "garbled_header.raw")


def test_garbled_binary():
    with pytest.raises(RawFileError, match=r"line 1: expected a header line"):
        raw.read(CASES / "garbled_binary.raw")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


def test_write_and_read_back(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    wave = np.sin(time * 1e7)
    for binary in (True, False):
        path = tmp_path / f"wave_{binary}.raw"
        raw.write(path, ["time", "v(a)"], [time, wave], binary=binary, title="sine")
        plot = raw.read(path)
        assert plot.title == "sine"
        np.testing.assert_array_equal(plot["v(a)"], wave)
