import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import erdoc_model_bench as bench  # noqa: E402


def exponential(origin, v0, slope, tau, start, stop, count=60):
    return [(t, bench.value_at(v0, slope, tau, origin, t))
            for t in (start + (stop - start) * k / (count - 1) for k in range(count))]


def test_leaky_fit_known_answer():
    points = exponential(1e-6, 2e-3, 5e4, 24e-6, 1.3e-6, 2.95e-6)
    v0, slope, tau = bench.leaky_fit(points, 1e-6)
    assert v0 == pytest.approx(2e-3, rel=1e-3)
    assert slope == pytest.approx(5e4, rel=1e-3)
    assert tau == pytest.approx(24e-6, rel=2e-2)


def test_leaky_fit_too_few_points():
    with pytest.raises(bench.BenchError):
        bench.leaky_fit([(0, 0), (1e-6, 1e-3)], 0)


def latch_rows(offset, decide_high=True):
    rows = []
    for k in range(40):
        edge = 8.55e-6 + k * 200e-9
        voltage = -2e-3 + k * 0.1e-3
        decided = 1.2 if (voltage > offset) == decide_high else 0.0
        rows.append((edge - 10e-9, voltage / 2, -voltage / 2, 0.0, 0.0))
        rows.append((edge + 10e-9, voltage / 2, -voltage / 2, 1.2, 0.0))
        rows.append((edge + 100e-9, voltage / 2, -voltage / 2, 1.2, decided))
    return rows


def test_latch_offset_known_answer_both_signs():
    assert bench.latch(latch_rows(0.35e-3))["vos_latch"] * 1e3 == pytest.approx(0.35, abs=0.06)
    assert bench.latch(latch_rows(-0.62e-3))["vos_latch"] * 1e3 == pytest.approx(-0.62, abs=0.06)


def test_latch_inverted_decisions_fail():
    with pytest.raises(bench.BenchError):
        bench.latch(latch_rows(0.35e-3, decide_high=False))


def test_latch_outside_ramp_fails():
    with pytest.raises(bench.BenchError):
        bench.latch(latch_rows(5e-3))


def preamp_log(gain_a, gain_b, offset):
    lines = []
    for phase, gain in ((0, gain_a), (1, gain_b)):
        for level in (0, 1, -1):
            lines.append(f"rec preamp phase {phase} input {level} out {gain * level * 1e-3 + abs(gain) * offset}")
    return "\n".join(lines)


def test_preamp_known_answer():
    found = bench.preamp(preamp_log(8.0, -7.9, 0.2e-3))
    assert found["a1"] == pytest.approx(7.95)
    assert found["vos_pre"] == pytest.approx(0.2e-3)


def test_preamp_without_chopper_swap_fails():
    with pytest.raises(bench.BenchError):
        bench.preamp(preamp_log(8.0, 7.9, 0.2e-3))


def test_preamp_missing_record_fails():
    text = "\n".join(preamp_log(8.0, -7.9, 0).splitlines()[:-1])
    with pytest.raises(bench.BenchError):
        bench.preamp(text)


def threshold_log(gain_a, gain_b, offset, shifts):
    """Preamplifier records at zero input for trip-point shifts {code: V}, each phase with its own gain."""
    return "\n".join(f"rec threshold phase {phase} code {code} out {-gain * shift + abs(gain) * offset}"
                     for phase, gain in ((0, gain_a), (1, gain_b)) for code, shift in shifts.items())


@pytest.mark.parametrize("shifts", [{-128: -1.30e-3, 127: 1.25e-3}, {127: 1.25e-3, -128: -1.30e-3}])
def test_threshold_term_known_answer_in_both_orders(shifts):
    text = preamp_log(8.0, -7.0, 0.2e-3) + "\n" + threshold_log(8.0, -7.0, 0.2e-3, shifts)
    found = bench.threshold_term(text, bench.preamp(text))
    assert found["vth_neg"] == pytest.approx(-1.30e-3, rel=1e-6)
    assert found["vth_pos"] == pytest.approx(1.25e-3, rel=1e-6)


def test_threshold_term_missing_phase_fails():
    text = preamp_log(8.0, -7.0, 0) + "\n" + "\n".join(threshold_log(8.0, -7.0, 0, {-128: -1.28e-3, 127: 1.27e-3}).splitlines()[:3])
    with pytest.raises(bench.BenchError, match="threshold records"):
        bench.threshold_term(text, bench.preamp(text))


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "ramps.txt"
    path.write_text("0 1 0 2 0 3\n" * 20)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(path, 4)


def test_inline_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothere.sp\n")
    with pytest.raises(bench.BenchError):
        bench.inline(deck, set(), "./project")


def test_inline_replaces_root_and_drops_listed_subcircuits(tmp_path):
    (tmp_path / "part.sp").write_text("* part\n.subckt erdoc_core a b\nr1 a b 1k\n.ends erdoc_core\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include part.sp\nv1 a 0 1\n.end\n")
    lines = bench.inline(deck, {"erdoc_core"}, "./project")
    assert lines == ["* part", '.model m d_cosim sim_args=["./project/build/x.vvp"]', "v1 a 0 1"]


def test_leaky_fit_with_no_leak_given():
    points = [(t, 1e-3 + 4e4 * t) for t in (k * 1e-7 for k in range(20))]
    v0, slope, tau = bench.leaky_fit(points, 0.0, tau=math.inf)
    assert (v0, slope) == (pytest.approx(1e-3), pytest.approx(4e4))
    assert math.isinf(tau)


def test_plusargs_written_as_the_testbench_reads_them(tmp_path):
    import model_transfer
    parameters = {"a1": 7.98, "vos_pre": -1.5e-4, "gm2": 2.53e-5, "vos_gm": 3e-7, "c": 3e-12, "tau": 2.45e-5,
                  "cp": 3.69e-14, "vos_latch": 2.9e-5, "en": 1.56e-8}
    path = tmp_path / bench.PLUSARGS
    bench.write_plusargs(path, parameters)
    read = model_transfer.read_plusargs(path)
    assert {argument[1:].split("=")[0]: float(argument.split("=")[1]) for argument in read} == pytest.approx(parameters)


def delay_rows(delay, offset, slope=0.2e6, pairs=40, glitch=None, inverted=False):
    """Plate ramps past strobes 250 ns apart, each pair meeting its crossings 0.5 ns later, decided by
    a latch that samples `delay` after the strobe and trips at `offset`."""
    rows, decided = [], 0.0
    for strobe in range(2 * pairs):
        edge = 1e-6 + strobe * 250e-9
        rising = strobe % 2 == 0
        crossing = edge - 5e-9 + (strobe // 2) * 0.5e-9
        sign = 1 if rising else -1
        sampled = sign * slope * (edge + delay - crossing)
        high = (sampled > offset) != inverted
        if strobe == glitch:
            high = not high
        for step in range(-80, 240):
            t = edge + step * 0.5e-9
            difference = sign * slope * (t - crossing)
            strobe_level = 1.2 if 0 <= t - edge < 100e-9 else 0.0
            if t - edge >= 20e-9:
                decided = 1.2 if high else 0.0
            rows.append((t, 0.4 + difference / 2, 0.4 - difference / 2, strobe_level, decided))
    return rows


def test_latch_delay_known_answer_with_offset_of_both_signs():
    for offset in (1e-3, -0.6e-3, 0.0):
        found = bench.latch_delay(delay_rows(4e-9, offset))
        assert found["latch_delay"] * 1e9 == pytest.approx(4.0, abs=0.5)
        assert found["latch_delay_step"] * 1e9 == pytest.approx(0.5, abs=0.01)
    assert bench.latch_delay(delay_rows(9e-9, 0.2e-3))["latch_delay"] * 1e9 == pytest.approx(9.0, abs=0.5)


def test_latch_delay_inverted_latch_fails():
    with pytest.raises(bench.BenchError):
        bench.latch_delay(delay_rows(4e-9, 0.0, inverted=True))


def test_latch_delay_stray_decision_fails():
    with pytest.raises(bench.BenchError):
        bench.latch_delay(delay_rows(4e-9, 0.0, glitch=60))


def test_latch_delay_without_flip_or_strobes_fails():
    with pytest.raises(bench.BenchError):
        bench.latch_delay(delay_rows(40e-9, 0.0))
    with pytest.raises(bench.BenchError):
        bench.latch_delay([(t, p, n, 0.0, d) for t, p, n, _, d in delay_rows(4e-9, 0.0)])
    with pytest.raises(bench.BenchError):
        bench.latch_delay(delay_rows(4e-9, 0.0)[:-150])


def test_shifted_netlist_moves_only_the_inp_side_pair(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([
        ".subckt erdoc_core INP INN",
        "X1 pren chopp xpreamp_tail VDD sg13_lv_pmos w=15u l=0.5u",
        "X2 xpreamp_tail chopp pren VDD sg13_lv_pmos w=15u l=0.5u",
        "X3 prep chopn xpreamp_tail VDD sg13_lv_pmos w=15u l=0.5u",
        "X4 prep auxp xpreamp_tail_aux VDD sg13_lv_pmos w=15u l=0.5u",
        "X5 chopp cha INP VSS sg13_lv_nmos w=3.6u l=0.13u",
        ".ends erdoc_core", ""]))
    target = tmp_path / "shifted.spice"
    assert bench.shifted_netlist(netlist, target) == 2
    text = target.read_text()
    assert "X1 pren chopp_shifted xpreamp_tail" in text and "X2 xpreamp_tail chopp_shifted pren" in text
    assert "X3 prep chopn xpreamp_tail" in text and "X5 chopp cha INP" in text
    assert f"vshift chopp_shifted chopp dc {bench.SHIFT}" in text


def test_shifted_netlist_without_pair_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt erdoc_core INP INN\nX5 chopp cha INP VSS sg13_lv_nmos w=3.6u l=0.13u\n.ends erdoc_core\n")
    with pytest.raises(bench.BenchError, match="no preamplifier pair"):
        bench.shifted_netlist(netlist, tmp_path / "shifted.spice")
