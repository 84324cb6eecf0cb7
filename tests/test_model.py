# Behavioural model tests

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "ilistor.py"
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "model"))

import ilistor  # noqa: E402
import printed  # noqa: E402


def run(*arguments):
    print(f"running ilistor.py {' '.join(str(argument) for argument in arguments)}")
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result, printed.figures(result.stdout)


def run_tt(folder, *extra):
    return run("--corner", "tt", "--temp", 27, "--margins", folder / "margins.csv",
               "--timing", folder / "timing.csv", "--sweep", folder / "sweep.csv", *extra)


def copy_case(name, destination):
    for path in (CASES / name).iterdir():
        shutil.copy(path, destination / path.name)
    return destination


def tt_model():
    folder = CASES / "tt"
    margins = ilistor.read_margins(folder / "margins.csv", "tt")
    timing = ilistor.read_timing(folder / "timing.csv", "tt")
    return ilistor.Model(margins, timing, ilistor.tt_slopes(margins, timing, 27), 27)


# Normal tail and yield

def test_phi_tail_at_four_sigma():
    tolerance = 0.01 * 3.167e-5
    print(f"Phi(-4) = {ilistor.phi(-4):.5e}")
    assert ilistor.phi(-4) == pytest.approx(3.167e-5, abs=tolerance)
    assert ilistor.failure_probability(4.0, 1.0) == pytest.approx(3.167e-5, abs=tolerance)

    # a doubled tail or a swapped sign would fail the same check
    assert abs(2 * ilistor.phi(-4) - 3.167e-5) > tolerance
    assert abs(ilistor.phi(4) - 3.167e-5) > tolerance
    assert abs(ilistor.failure_probability(-4.0, 1.0) - 3.167e-5) > tolerance


def test_yield_of_2kb_at_known_p():
    expected = 100 * (1 - 1e-5) ** 2048
    tolerance = 1e-6 * expected
    print(f"yield at p 1e-5: {ilistor.yield_pct(1e-5):.6f} %, expected {expected:.6f} %")
    assert ilistor.yield_pct(1e-5) == pytest.approx(expected, abs=tolerance)

    # a doubled p moves the yield by about 2 %
    assert abs(ilistor.yield_pct(2e-5) - expected) > tolerance
    assert abs(100 * (1 - 2e-5) ** 2048 - expected) > tolerance
    assert ilistor.yield_pct(1.0) == 0.0


def test_combined_failure_keeps_small_probabilities():
    combined = ilistor.any_failure([1e-5, 2e-5])
    print(f"1 - (1 - 1e-5)(1 - 2e-5) = {combined:.10e}")
    assert combined == pytest.approx(3e-5 - 2e-10, rel=1e-12)
    assert ilistor.any_failure([1e-20]) == pytest.approx(1e-20, rel=1e-12)
    assert ilistor.any_failure([0.3, 1.0]) == 1.0


def test_margin_at_or_below_threshold_fails_for_certain():
    model = tt_model()
    print("read at 0.35 V (the fitted Vt) and at 0.30 V")
    assert ilistor.alpha_power(0.35, 1.0, 0.35, 1.5) == math.inf
    assert model.margin("read", 0.35, 27) == (-math.inf, math.inf)
    assert model.probability("read", 0.35, 27) == 1.0
    assert model.probability("write1", 0.30, 27) == 1.0
    assert model.p_bit(0.30, 27) == 1.0


def test_ratio_of_a_sample_that_does_not_write():
    r = ilistor.ratios(100.0, [50.0, 200.0, 0.0, -5.0])
    print(f"ratios: {r}")
    assert list(r) == [2.0, 0.5, 10.0, 10.0]


# Worst over mechanisms and corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_mechanism(order):
    probabilities = dict(list({"write": 2e-6, "read": 3e-5, "neighbour": 1e-8, "half_select": 4e-10,
                               "hold": 3e-7}.items())[::order])
    print(f"mechanisms in order {list(probabilities)}")
    assert ilistor.worst(probabilities) == ("read", 3e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner(order):
    p_worst = dict(list({"tt": 1e-7, "ss_cold": 2e-5, "ff_hot": 3e-9, "sf_cold": 1.9e-5,
                         "fs_hot": 4e-6}.items())[::order])
    print(f"corners in order {list(p_worst)}")
    assert ilistor.worst(p_worst) == ("ss_cold", 2e-5)


def test_worst_refuses_a_missing_probability():
    with pytest.raises(ValueError):
        ilistor.worst({"write": 1e-6, "read": math.nan})


# Alpha-power fit

# Vt is off both search grids, so it is recovered to the fine step (0.01 mV)
# and k and alpha to 1e-4 of their values.
@pytest.mark.parametrize("k, vt, alpha", [(0.8, 0.345678, 1.37), (2.5, 0.212345, 1.9), (3.0, 0.456789, 1.2)])
def test_alpha_power_fit_recovers_its_parameters(k, vt, alpha):
    supplies = [0.60, 0.75, 0.90, 1.10, 1.32]
    times = [ilistor.alpha_power(vdd, k, vt, alpha) for vdd in supplies]
    fitted = ilistor.fit_alpha_power(supplies, times)
    print(f"k {fitted[0]:.6f}, Vt {fitted[1] * 1e3:.4f} mV, alpha {fitted[2]:.6f}")
    assert fitted[0] == pytest.approx(k, rel=1e-4)
    assert fitted[1] == pytest.approx(vt, abs=1e-5)
    assert fitted[2] == pytest.approx(alpha, rel=1e-4)


def test_alpha_power_fit_needs_three_supplies():
    with pytest.raises(ilistor.ModelInputError, match="at least 3"):
        ilistor.fit_alpha_power([0.75, 0.90], [3.0, 2.0])


# Synthetic data at tt
#
# tests/cases/model/tt holds exact lines, with dV = V - 0.75 and dT = T - 27.
# Each condition has three samples at mu - sigma, mu and mu + sigma, so the
# sample statistics are exactly mu and sigma:
#   hold         mu 200 + 400 dV - 0.5 dT    sigma 25 - 20 dV + 0.05 dT   nominal 205 + 400 dV - 0.5 dT
#   half_select  mu 300 + 500 dV + 0.2 dT    sigma 50 - 0.05 dT           nominal 310 + 500 dV + 0.2 dT
#   neighbour    mu 165 + 700 dV - 0.3 dT    sigma 30 - 50 dV             nominal 160 + 700 dV - 0.3 dT
#   write1 r     E 1.1 + 0.001 dT            SD 0.1 + 0.0002 dT
#   write0 r     E 1.05 + 0.0005 dT          SD 0.1 - 0.0001 dT
#   read r       E 1.2 + 0.002 dT            SD 0.2 + 0.0003 dT
# The neighbour columns swap which of the two is smaller between samples.
# Every time is k V / (V - 0.35)^1.5 (1 + c dT), with k 1.55 (wl), 2.0 (lat)
# and 1.0 (write1, write0, read), so t_limit / t_access is constant in V.
#
# At 0.75 V, 27 C the distances mu / sigma are:
#   write1 (1.55 - 1.1) / 0.1 = 4.5, write0 (1.55 - 1.05) / 0.1 = 5,
#   read (2.0 - 1.2) / 0.2 = 4, neighbour 165 / 30 = 5.5,
#   half_select 300 / 50 = 6, hold at 0.6 V 140 / 28 = 5.
# From a normal table, Phi(-4) = 3.16712e-5, Phi(-4.5) = 3.39767e-6,
# Phi(-5) = 2.86652e-7, Phi(-5.5) = 1.89896e-8, Phi(-6) = 9.86588e-10, so
# p_write = 3.39767e-6 + 2.86652e-7 - 9.7e-13 = 3.68432e-6 and read is the worst.
#
# At 0.70 V the timing distances are unchanged, neighbour is 130 / 32.5 = 4
# and half_select 275 / 50 = 5.5. The sum of the five p is 6.73324e-5 and
# the sum of their squares 2.0e-9, so ln(1 - p_bit) = -6.73334e-5 and the
# yield is 100 exp(-2048 x 6.73334e-5) = 87.1188 %.
#
# The nominal neighbour line 160 + 700 dV crosses zero at 0.52143 V, so
# vmin is 522 mV. The sweep fails at 0.50 V and 0.51 V and passes from
# 0.52 V up, so vmin_sweep is 520 mV and the error 2 mV.
TT_FIGURES = {
    "p_write_0v75": 3.68432e-6,
    "p_read_0v75": 3.16712e-5,
    "p_neighbour_0v75": 1.89896e-8,
    "p_half_select_0v75": 9.86588e-10,
    "p_hold_0v60": 2.86652e-7,
    "p_worst_0v75": 3.16712e-5,
}


def test_synthetic_tt_figures(tmp_path):
    slopes = tmp_path / "tt_slopes.json"
    result, figures = run_tt(CASES / "tt", "--write-slopes", slopes)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # printed probabilities carry 4 significant digits
    for name, expected in TT_FIGURES.items():
        assert figures[name] == pytest.approx(expected, rel=1e-3), name
    assert "model: worst mechanism at 0.75 V: read" in result.stdout
    assert figures["yield_2kb_0v70_pct"] == pytest.approx(87.1188, abs=2e-3)
    assert figures["vmin_mv"] == 522.0
    assert figures["vmin_model_mv"] == 522.0
    assert figures["vmin_sweep_mv"] == 520.0
    assert figures["vmin_error_mv"] == 2.0

    # progress lines carry no figure
    for line in result.stdout.splitlines():
        assert line.startswith("model: ") != ("=" in line), line


def test_tt_slopes_file(tmp_path):
    slopes = tmp_path / "tt_slopes.json"
    result, _ = run_tt(CASES / "tt", "--write-slopes", slopes)
    assert result.returncode == 0, result.stderr
    document = json.loads(slopes.read_text())
    first = next(iter(document))
    print(f"{first}: {document[first]}")
    assert first == "generated"
    assert "model/ilistor.py" in document[first] and "at tt" in document[first]
    assert "--write-slopes" in document[first]
    assert document["margins"]["neighbour"]["mu"]["a"] == pytest.approx(700, rel=1e-6)
    assert document["margins"]["hold"]["sigma"]["b"] == pytest.approx(0.05, rel=1e-4)
    assert document["ratios"]["read"]["mean"]["b"] == pytest.approx(0.002, rel=1e-4)
    assert document["temperature"]["lat"] == pytest.approx(0.0025, rel=1e-4)


# tests/cases/model/ss_cold holds the same lines at 0 C. The nominal
# neighbour line is 168.1 + 700 dV there, which crosses zero at 0.50986 V.
def test_other_corner_uses_tt_slopes(tmp_path):
    slopes = tmp_path / "tt_slopes.json"
    assert run_tt(CASES / "tt", "--write-slopes", slopes)[0].returncode == 0
    folder = CASES / "ss_cold"
    result, figures = run("--corner", "ss_cold", "--temp", 0, "--margins", folder / "margins.csv",
                          "--timing", folder / "timing.csv", "--slopes", slopes)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures["vmin_mv"] == 510.0
    assert "vmin_error_mv" not in figures

    # the corner's own levels and tt's slopes give tt's lines at 0 C
    expected = tt_model().probabilities(0.75, 0)
    for name in ilistor.MECHANISMS:
        label = "p_hold_0v60" if name == "hold" else f"p_{name}_0v75"
        assert figures[label] == pytest.approx(expected[name], rel=1e-3), label


def test_other_corner_needs_slopes():
    folder = CASES / "ss_cold"
    result, figures = run("--corner", "ss_cold", "--temp", 0, "--margins", folder / "margins.csv",
                          "--timing", folder / "timing.csv")
    assert result.returncode != 0
    assert "--slopes" in result.stderr
    assert figures == {}


def test_transient_with_errors_is_left_out_of_the_fit(tmp_path):
    copy_case("tt", tmp_path)
    timing = tmp_path / "timing.csv"
    timing.write_text(re.sub(r"(?m)^tt,1\.32,27,.*$", "tt,1.32,27,,,,,,3", timing.read_text()))
    result, figures = run_tt(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "left out of the timing fit: 1.320 V" in result.stdout
    assert figures["p_read_0v75"] == pytest.approx(TT_FIGURES["p_read_0v75"], rel=1e-3)


def test_empty_time_without_errors_fails(tmp_path):
    copy_case("tt", tmp_path)
    timing = tmp_path / "timing.csv"
    timing.write_text(re.sub(r"(?m)^tt,1\.32,27,.*$", "tt,1.32,27,,,,,,0", timing.read_text()))
    result, figures = run_tt(tmp_path)
    assert result.returncode != 0
    assert "timing.csv, line 6" in result.stderr
    assert figures == {}


# Bad inputs

def remove(path):
    path.unlink()


def truncate(path):
    path.write_text("")


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[-1] = "overflow"
    lines[2] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def rename_column(path):
    text = path.read_text()
    path.write_text(text.replace("errors", "error", 1) if "errors" in text.splitlines()[0]
                    else text.replace("read_ua", "read_na", 1))


@pytest.mark.parametrize("damage", [remove, truncate, garble, rename_column])
@pytest.mark.parametrize("victim", ["margins.csv", "timing.csv", "sweep.csv"])
def test_bad_input_fails_naming_the_file(tmp_path, damage, victim):
    copy_case("tt", tmp_path)
    damage(tmp_path / victim)
    result, figures = run_tt(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "error" in result.stderr and victim in result.stderr
    if damage is garble:
        assert f"{victim}, line 3" in result.stderr
    assert figures == {}


def test_garbled_slopes_file_fails(tmp_path):
    slopes = tmp_path / "tt_slopes.json"
    slopes.write_text('{"generated": "by model/ilistor.py", "corner": "tt", "margins": {}}\n')
    folder = CASES / "ss_cold"
    result, figures = run("--corner", "ss_cold", "--temp", 0, "--margins", folder / "margins.csv",
                          "--timing", folder / "timing.csv", "--slopes", slopes)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "tt_slopes.json" in result.stderr and "margins.hold.mu.a" in result.stderr
    assert figures == {}


def test_too_few_samples_fail(tmp_path):
    copy_case("tt", tmp_path)
    margins = tmp_path / "margins.csv"
    margins.write_text(re.sub(r"(?m)^tt,0\.90,27,[23],.*\n", "", margins.read_text()))
    with pytest.raises(ilistor.ModelInputError, match=r"margins\.csv: 1 mismatch samples at 0\.9 V, 27"):
        ilistor.read_margins(margins, "tt")


def test_missing_condition_fails(tmp_path):
    copy_case("tt", tmp_path)
    margins = tmp_path / "margins.csv"
    margins.write_text(re.sub(r"(?m)^tt,0\.75,85,.*\n", "", margins.read_text()))
    result, figures = run_tt(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "margins.csv: no data at 0.75 V, 85 C" in result.stderr
    assert figures == {}


def test_timing_with_two_supplies_fails(tmp_path):
    copy_case("ss_cold", tmp_path)
    timing = tmp_path / "timing.csv"
    timing.write_text(re.sub(r"(?m)^ss_cold,(0\.90|1\.32),0,.*\n", "", timing.read_text()))
    margins = ilistor.read_margins(tmp_path / "margins.csv", "ss_cold")
    transients = ilistor.read_timing(timing, "ss_cold")
    with pytest.raises(ilistor.ModelInputError, match="2 transients without errors at 0 C, at least 3"):
        ilistor.Model(margins, transients, None, 0, timing_path=str(timing))


def test_wrong_corner_in_a_file_fails():
    with pytest.raises(ilistor.ModelInputError, match=r"margins\.csv, line 2: corner 'tt', expected 'ss_cold'"):
        ilistor.read_margins(CASES / "tt" / "margins.csv", "ss_cold")
