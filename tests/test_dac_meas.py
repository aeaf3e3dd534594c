import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dac_meas as meas  # noqa: E402

LSB = 80e-6


def log(outputs=None, common=0.3, fixed_common=0.3, idd=6.2e-6, codes=None, kinds=("code", "fixed")):
    """The records of both passes, as the deck writes them, for a dac with these outputs."""
    codes = list(range(-128, 128)) if codes is None else codes
    outputs = outputs or {code: code * LSB for code in codes}
    lines = [f"rec {kinds[0]} {code} differential {outputs[code]:.9g} common {common} idd {idd}" for code in codes]
    lines.append(f"rec settle {kinds[0]} early -0.01024 late -0.01024 reference 2E-06")
    lines.append(f"rec {kinds[1]} 0 differential 0 common {fixed_common} idd {idd}")
    return "\n".join(lines) + "\n"


def test_ideal_dac_has_no_dnl():
    figures = meas.measure(log())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["lsb_uv"] == pytest.approx(80, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(6.2)


def test_short_step_at_the_carry():
    # bit 7 a quarter LSB short: the step from -1 to 0 is 0.75 LSB nominal, everything above moves
    outputs = {code: code * LSB - (0.25 * LSB if code >= 0 else 0) for code in range(-128, 128)}
    figures = meas.measure(log(outputs))
    assert figures["dnl_code"] == 0
    # the end-point LSB takes up a quarter LSB over 255 steps
    expected = 1 - 0.75 / (1 - 0.25 / 255)
    assert figures["dnl_lsb"] == pytest.approx(expected, rel=1e-3)


def stepped(first, second):
    # a step error of first LSB at code -100 and of second LSB at code 50
    outputs = {code: code * LSB for code in range(-128, 128)}
    for code in range(-100, 128):
        outputs[code] += first * LSB
    for code in range(50, 128):
        outputs[code] += second * LSB
    return outputs


def test_worst_step_found_in_either_order():
    early = meas.measure(log(stepped(0.4, -0.2)))
    late = meas.measure(log(stepped(-0.2, 0.4)))
    assert (early["dnl_code"], late["dnl_code"]) == (-100, 50)
    assert early["dnl_lsb"] == pytest.approx(0.4, abs=0.01)
    assert late["dnl_lsb"] == pytest.approx(0.4, abs=0.01)


def test_non_monotonic_output_fails_the_row():
    outputs = {code: code * LSB for code in range(-128, 128)}
    for code in range(0, 128):
        outputs[code] -= 1.5 * LSB
    assert meas.measure(log(outputs))["dnl_lsb"] > 1


def test_common_mode_worst_of_either_sign():
    assert meas.measure(log(common=0.312))["common_mode_mv"] == pytest.approx(12)
    assert meas.measure(log(common=0.288))["common_mode_mv"] == pytest.approx(12)
    figures = meas.measure(log(common=0.301, fixed_common=0.27))
    assert figures["common_mode_mv"] == pytest.approx(1)
    assert figures["fixed_common_mode_mv"] == pytest.approx(30)


def test_falling_output_fails():
    outputs = {code: -code * LSB for code in range(-128, 128)}
    with pytest.raises(meas.MeasureError, match="falls"):
        meas.measure(log(outputs))


def test_missing_code_fails():
    codes = [code for code in range(-128, 128) if code != 17]
    with pytest.raises(meas.MeasureError, match="17"):
        meas.measure(log(codes=codes))


def test_codes_out_of_order_fail():
    codes = list(range(-128, 128))
    codes[10], codes[11] = codes[11], codes[10]
    with pytest.raises(meas.MeasureError, match="in order"):
        meas.measure(log(codes=codes))


def test_missing_fixed_record_fails():
    with pytest.raises(meas.MeasureError, match="fixed"):
        meas.measure(log(kinds=("code", "other")))


def test_fixed_record_without_common_mode_fails():
    text = log().replace("rec fixed 0 differential 0 common 0.3", "rec fixed 0 differential 0")
    with pytest.raises(meas.MeasureError, match="common"):
        meas.measure(text)


@pytest.mark.parametrize("bad", ["differential nan", "differential", "differential 1e-4x"])
def test_garbled_record_fails(bad):
    text = log().replace("rec code 5 differential 0.0004", f"rec code 5 {bad}", 1)
    with pytest.raises(meas.MeasureError):
        meas.measure(text)


def test_record_without_a_key_fails():
    text = log().replace("rec code 5 differential 0.0004 common 0.3", "rec code 5 differential 0.0004", 1)
    with pytest.raises(meas.MeasureError, match="lacks"):
        meas.measure(text)


def test_missing_log_fails(tmp_path):
    assert meas.main([str(tmp_path)]) == 1


def test_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    assert meas.main([str(tmp_path)]) == 0
    assert "dnl_lsb = " in capsys.readouterr().out
