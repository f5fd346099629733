import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import oscgen
from conftest import CASES
from lasosc import osc

ROOT = Path(__file__).resolve().parents[1]
ENVIRON = {"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt_27C_1v20"}

# start-up with three short half-periods, 16 in all before ready
BEFORE = [0.1e-6, 0.1e-6, 0.2e-6, 0.3e-6] + [0.5e-6] * 12
AFTER = [(0.52e-6, 0.50e-6)] + [(0.51e-6, 0.49e-6)] * 29


def run(folder, capsys, environ=ENVIRON):
    code = osc.main([str(folder)], dict(environ))
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return code, out, err, figures


def test_figures_of_a_known_waveform(tmp_path, capsys):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER)
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    code, out, err, figures = run(tmp_path, capsys)
    assert code == 0, err

    # 30 pairs in 30.02 us, the first of them 1.02 us
    freq = 30 / 30.02
    assert figures["freq_mhz"] == pytest.approx(freq, rel=1e-7)
    assert figures["wake_error_pct"] == pytest.approx(abs(1 / 1.02 / freq - 1) * 100, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(35.0, abs=1e-3)
    assert figures["cap_headroom_mv"] == pytest.approx(190.0, abs=0.01)
    assert figures["short_half_periods"] == 3
    assert figures["reset_drops"] == 0
    assert "# corner tt_27C_1v20 vdd 1.2 temp 27" in out.splitlines()
    assert all("=" not in line for line in out.splitlines() if line.startswith("#"))


def test_reset_in_mid_run_is_counted(tmp_path, capsys):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER[:8])
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop, resets=(ready + 1.0e-6, ready + 1.05e-6))
    code, out, err, figures = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["reset_drops"] == 1


def test_ascii_raw_gives_the_same_figures(tmp_path, capsys):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER[:8])
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop, binary=False)
    ascii = run(tmp_path, capsys)
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop, binary=True)
    binary = run(tmp_path, capsys)
    assert ascii[0] == binary[0] == 0
    assert ascii[3] == binary[3]


def test_pairs_late_after_enable_count_before_ready(tmp_path, capsys):
    # enable at 1 us: the 1.1 us pair at 15 us is ignored, the 1.03 us pair at 22.1 us counts
    before = [0.5e-6] * 26 + [0.55e-6] * 2 + [0.5e-6] * 12 + [0.515e-6] * 2 + [0.5e-6] * 6
    edges, ready, stop = oscgen.oscillation(before, [(0.5e-6, 0.5e-6)] * 15)
    assert edges[26] == pytest.approx(15e-6) and edges[40] == pytest.approx(22.1e-6)
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    code, out, err, figures = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert figures["wake_error_pct"] == pytest.approx((1 - 1 / 1.03) * 100, abs=1e-4)
    assert figures["short_half_periods"] == 0


def test_no_ready_edge(tmp_path, capsys):
    edges, _, stop = oscgen.oscillation(BEFORE, AFTER[:10], ready=False)
    oscgen.write(tmp_path / "osc.raw", edges, None, stop)
    code, out, err, figures = run(tmp_path, capsys)
    assert code != 0
    assert out == ""
    assert "ready never rises" in err


def test_too_few_pairs_after_ready(tmp_path, capsys):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER[:3])
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    code, out, err, figures = run(tmp_path, capsys)
    assert code != 0 and out == ""
    assert "3 whole pairs" in err


def test_garbled_and_missing_raw(tmp_path, capsys):
    (tmp_path / "vth_cap.txt").write_text("vth_cap = 0.35\n")
    code, out, err, _ = run(tmp_path, capsys)
    assert code != 0 and out == "" and "osc.raw: cannot read" in err

    blob = (CASES / "truncated_binary.raw").read_bytes()
    (tmp_path / "osc.raw").write_bytes(blob)
    code, out, err, _ = run(tmp_path, capsys)
    assert code != 0 and out == "" and "binary data ends" in err


def test_missing_conditions(tmp_path, capsys):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER[:6])
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    code, out, err, _ = run(tmp_path, capsys, {})
    assert code != 0 and out == "" and "SIGNOFF_VDD" in err
    (tmp_path / "vth_cap.txt").write_text("threshold unknown\n")
    code, out, err, _ = run(tmp_path, capsys)
    assert code != 0 and out == "" and "vth_cap" in err


def test_command_line(tmp_path):
    edges, ready, stop = oscgen.oscillation(BEFORE, AFTER[:6])
    oscgen.write(tmp_path / "osc.raw", edges, ready, stop)
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **ENVIRON)
    result = subprocess.run([sys.executable, "-m", "lasosc.osc"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^(\w+) = [-+0-9.e]+$", result.stdout, re.MULTILINE)
    assert names == ["freq_mhz", "wake_error_pct", "idd_ua", "cap_headroom_mv", "short_half_periods",
                     "reset_drops"]
