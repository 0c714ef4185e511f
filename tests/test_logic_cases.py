"""Tests of the logic bench's expectations and judging."""
import pytest

from korspec import logic_cases as lc

PARAMS = """# test
korspec-model-parameters 1
corner = test
phase = 8
rotation = 3
pulse_even[0] = 0 0 0 0 0 0 0 0 240 0 0 0 0 0 0 0
pulse_even[1] = 0 0 0 0 0 0 0 0 18 20 0 0 0 0 0 0
pulse_even[3] = 0 0 0 0 0 0 0 0 -6 0 0 0 0 0 0 0
offset = 0 0
mute_offset = 1.5 -1.1
slicer_offset = 4.2 -3.6 2.8 -5.0 1.4
term_cmp = 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
threshold_code = -200 0 200
threshold_mv = -400 0 400
tap_code = -63 0 63
tap2_mv = -63 0 63
tap3_mv = -63 0 63
tap4_mv = -63 0 63
"""


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text(PARAMS)
    return lc.read_parameters(path)


def log_text(name="nominal", **codes):
    values = dict(train_us=120, status=1, failures=0, rotation=3, pattern31=0, sum_clamped=0, term=15,
                  trim_ep=-1, trim_en=3, trim_op=-2, trim_on=2, trim_x=0, h1=9, dlev=120,
                  tap2=0, tap3=-6, tap4=0, thr_x=130, checker_errors=0, bench_errors=0,
                  bench_words=2000, locked=1)
    values.update(codes)
    lines = [f"code {k} = {v}" for k, v in values.items()]
    lines += ["check bypass_zeroes_taps = 1", f"logic_tb: case {name} finished"]
    return "\n".join(lines)


def test_term_search_follows_the_rule():
    assert lc.term_search([1] * 16 + [0] * 16) == (15, False)
    assert lc.term_search([1] * 21 + [0] * 11) == (20, False)
    assert lc.term_search([1] * 32) == (31, True)
    assert lc.term_search([0] * 32) == (0, True)


def test_code_of_inverts_the_curve_with_its_sign():
    assert lc.code_of(10.0, [-200, 0, 200], [-400, 0, 400]) == pytest.approx(5.0)
    assert lc.code_of(-10.0, [-200, 0, 200], [-400, 0, 400]) == pytest.approx(-5.0)
    with pytest.raises(lc.BenchError):
        lc.code_of(500.0, [-200, 0, 200], [-400, 0, 400])


def test_trims_cancel_mute_and_slicer_offsets(params):
    trims = lc.expected_trims(params)
    assert trims[0] == pytest.approx((1.5 - 4.2) / 2)
    assert trims[3] == pytest.approx((-1.1 + 5.0) / 2)
    assert trims[4] == pytest.approx((1.5 - 1.4) / 2)


def test_cursor_interpolates_between_phases(params):
    assert lc.cursor(params, 1) == pytest.approx(18.0)
    params["phase"] = 8.5
    assert lc.cursor(params, 1) == pytest.approx(19.0)


def test_a_good_run_passes(params):
    results = lc.judge(lc.parse_log(log_text(), "nominal"), params, {})
    assert results.failures == 0, results.lines
    assert results.sign_errors == 0


def test_a_tap_of_the_wrong_sign_is_counted(params):
    results = lc.judge(lc.parse_log(log_text(tap3=6), "nominal"), params, {})
    assert results.sign_errors == 1
    assert results.failures == 1


def test_failure_bits_both_ways(params):
    # an expected failure that is not shown, and one that is shown but not expected
    case = dict(must=["term"], cal_failure="term")
    missing = lc.judge(lc.parse_log(log_text(), "nominal"), params, case)
    assert missing.reported == 0 and missing.failures >= 1
    shown = lc.judge(lc.parse_log(log_text(failures=1, term=31), "nominal"), params, {})
    assert shown.failures >= 1
    reported = lc.judge(lc.parse_log(log_text(failures=1), "nominal"), params, case)
    assert reported.reported == 1


def test_errors_after_training_fail(params):
    results = lc.judge(lc.parse_log(log_text(bench_errors=3), "nominal"), params, {})
    assert results.failures == 1


def test_garbled_or_unfinished_logs_fail():
    with pytest.raises(lc.BenchError):
        lc.parse_log("code h1 = ten\nlogic_tb: case nominal finished", "nominal")
    with pytest.raises(lc.BenchError):
        lc.parse_log("code h1 = 10", "nominal")
    with pytest.raises(lc.BenchError):
        lc.parse_log("check x = 2\nlogic_tb: case nominal finished", "nominal")


def test_a_missing_code_fails(params):
    text = log_text().replace("code dlev = 120\n", "")
    with pytest.raises(lc.BenchError):
        lc.judge(lc.parse_log(text, "nominal"), params, {})


def test_parameter_files_are_checked(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("korspec-model-parameters 2\n")
    with pytest.raises(lc.BenchError):
        lc.read_parameters(bad)
    short = tmp_path / "short.txt"
    short.write_text("korspec-model-parameters 1\nphase = 8\n")
    with pytest.raises(lc.BenchError):
        lc.read_parameters(short)


def test_a_clamped_tap_must_sit_at_its_clamp(params):
    params["pulse_even"][2] = [0.0] * 8 + [80.0] + [0.0] * 7
    case = dict(must=["clamp_tap2"], clamped=[2])
    at_clamp = lc.judge(lc.parse_log(log_text(failures=1 << 9, tap2=63), "nominal"), params, case)
    assert at_clamp.failures == 0, at_clamp.lines
    short = lc.judge(lc.parse_log(log_text(failures=1 << 9, tap2=60), "nominal"), params, case)
    assert short.failures == 1
