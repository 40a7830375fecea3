"""Tests of the measurement code."""
import math
from pathlib import Path

import numpy as np
import pytest

from meas import codes, dnl, trim, waveform, worst

CASES = Path(__file__).resolve().parent / "cases"


def read_codes(name):
    return [int(x) for x in (CASES / name).read_text().split("\n")
            if x.strip() and not x.startswith("#")]


def test_ramp_with_one_widened_code_gives_its_dnl():
    dnl_arr, inl = dnl.dnl_inl(read_codes("ramp_widened.codes"))
    worst_abs, where = dnl.worst_dnl(read_codes("ramp_widened.codes"))
    assert where == 300
    # widths 16 and one 24 over 1022 inner codes: mean 16.0078
    assert worst_abs == pytest.approx(24 / (16 + 8 / 1022) - 1, abs=1e-9)
    others = np.delete(dnl_arr, 299)
    assert np.max(np.abs(others)) < 0.001


def test_worst_of_is_the_same_in_both_orders():
    entries = [("tt", 1.31), ("ss_cold", 1.27), ("ff_hot", 1.34), ("sf", 1.27)]
    a = worst.worst_of(entries, min_limit=1.25)
    b = worst.worst_of(list(reversed(entries)), min_limit=1.25)
    assert a == b
    assert a[1] == 1.27
    hi = [("a", 21.0), ("b", 27.5), ("c", 19.0)]
    assert worst.worst_of(hi, max_limit=30) == worst.worst_of(hi[::-1], max_limit=30) == ("b", 27.5)


def test_worst_of_takes_a_missing_figure_as_worst():
    entries = [("tt", 1.3), ("ss_cold", float("nan"))]
    assert worst.worst_of(entries, min_limit=1.25)[0] == "ss_cold"
    assert worst.worst_of(entries[::-1], min_limit=1.25)[0] == "ss_cold"


def test_whole_raw_file_reads():
    w = waveform.read_raw_ascii(CASES / "wave_full.raw")
    assert len(w["time"]) == 50
    assert w["v(top)"][49] == pytest.approx(0.5049)


def test_truncated_raw_file_fails():
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read_raw_ascii(CASES / "wave_truncated.raw")


def test_truncated_wrdata_row_fails(tmp_path):
    f = tmp_path / "cut.txt"
    f.write_text(" 0 0.5 0 0.7\n 1e-9 0.5 1e-9 0.7\n 2e-9 0.5 2e-9\n")
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read_wrdata(f, ["a", "b"])


def test_fractional_code_on_a_synthetic_residue():
    vlsb = 120e-6
    for x in (481.3, 300.0, 300.999, 0.25):
        d = math.floor(x)
        residue = vlsb * (d - x)  # what a correct floor code leaves on the top plate
        assert codes.fractional_code(d, residue, vlsb) == pytest.approx(x, abs=1e-9)


def test_fractional_code_keeps_a_decision_error():
    # second review, case 2: 1024 mu = 481.3 but the circuit gave 483; the correction is
    # limited to [0, 1) LSB, so the error stays in the figure (483, not 481.3)
    vlsb = 120e-6
    residue = vlsb * (483 - 481.3)
    assert codes.fractional_code(483, residue, vlsb) == pytest.approx(483.0)
    residue = vlsb * (479 - 481.3)
    assert codes.fractional_code(479, residue, vlsb) == pytest.approx(480.0, abs=1e-9)


def test_code_from_bits_and_ideal_code():
    assert codes.code_from_bits([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 513
    assert codes.ideal_code(0.4) == 409
    assert codes.ideal_code(1.2) == 1023
    mu = codes.mu_of(0.7, 0.7 - 0.0537, 8.0)
    assert mu == pytest.approx(8 * 0.0537 / (0.7 + 8 * 0.0537))


def test_two_point_trim():
    temps = [-40, 0, 27, 55, 85]
    cds = [100 + 1.3 * (t + 40) for t in temps]
    errs = trim.trim_errors(temps, cds)
    assert max(abs(e) for e in errs) < 1e-9
    assert trim.slope(temps, cds) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        trim.fit(5, 27, 5, 85)
