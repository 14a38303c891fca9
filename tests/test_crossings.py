import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

HOT = {"name": "hot", "process": "ff", "vdd": 1.35, "temp": 85, "params": {"vdd_lv": 1.08}}
TYPICAL = {"name": "typ", "process": "tt", "vdd": 1.5, "temp": 27, "params": {"vdd_lv": 1.2}}

DETECTOR = """No. of Data Rows : 3
Index   frequency       db(gain1)       db(gain2)
--------------------------------------------------------------------------------
0\t6.3000000000e+09\t5.2655297180e+00\t1.2721026762e+01\t
1\t7.3000000000e+09\t5.1083232837e+00\t1.2370876226e+01\t
2\t8.3000000000e+09\t4.9413618239e+00\t1.1994383347e+01\t

Index   frequency       db(gainf)
--------------------------------------------------------------------------------
0\t6.3000000000e+09\t2.2431970273e+01\t
1\t7.3000000000e+09\t1.9049444948e+01\t
2\t8.3000000000e+09\t2.1634779363e+01\t
rise20 = 5.9195100000e+01
"""


def test_detector_gain_is_read_at_the_image():
    figures = crossings.read_detector(DETECTOR, TYPICAL)
    assert figures["gainf_db_7g3"] == pytest.approx(19.049, abs=1e-3)
    assert figures["gain2_db_7g3"] == pytest.approx(12.371, abs=1e-3)
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("detector", figures))
    assert verdicts == {"gainf_db_7g3": False}


def test_a_table_without_the_frequency_fails():
    with pytest.raises(crossings.ReadError):
        crossings.at_frequency(DETECTOR, "db(gainf)", 5.8e9)
    with pytest.raises(crossings.ReadError):
        crossings.at_frequency(DETECTOR, "db(gain3)", 7.3e9)


def test_startup_ramps_are_read_in_order():
    figures = crossings.read_startup("start_ns = 91.5\nstart_ns = 0\n", TYPICAL)
    assert figures == {"start_ns_fast": 91.5, "start_ns_slow": 0.0}
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("startup", figures))
    assert verdicts == {"start_ns_fast": False, "start_ns_slow": True}


def test_a_missing_startup_ramp_fails():
    figures = crossings.read_startup("start_ns = 15\n", TYPICAL)
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("startup", figures))
    assert verdicts == {"start_ns_fast": True, "start_ns_slow": False}
    with pytest.raises(crossings.ReadError):
        crossings.read_startup("start_ns = 1\nstart_ns = 2\nstart_ns = 3\n", TYPICAL)


def test_bias_currents_are_judged_against_ptat():
    log = "i(vmlna) = 1.8309e-04\ni(vmbuf) = 2.5e-05\ni(vmdac) = 3.7e-05\ni(vmdet) = 2.0e-05\ni(vmkick) = 2.0e-05\n"
    hot = crossings.read_bias(log, HOT)
    assert hot["ib_lna_ptat"] == pytest.approx(183.09 / (140 * 358.15 / 300.15), rel=1e-3)
    typical = crossings.read_bias(log.replace("1.8309e-04", "1.4e-04"), TYPICAL)
    assert typical["ib_lna_ptat"] == pytest.approx(1.0)
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("bias", typical))
    assert verdicts["ib_lna_ptat"] and not verdicts["ib_buf_ptat"] and verdicts["ib_dac_ptat"]


def test_buffer_output_must_be_passive_and_input_conductance_positive():
    figures = {"s22_db_5g8": 0.0, "g_min_50ohm_ms": 0.5, "g_min_short_ms": -0.01, "g_min_open_ms": 0.5,
               "g_min_1nh_ms": 0.6, "g_min_0p5pf_ms": 0.4, "g_min_lc_ms": 0.4}
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("buffer", figures))
    assert not verdicts["s22_db_5g8"] and not verdicts["g_min_short_ms"] and verdicts["g_min_open_ms"]
    figures["s22_db_5g8"] = -13.6
    assert dict((name, passed) for name, _, _, passed in crossings.judge("buffer", figures))["s22_db_5g8"]


def test_buffer_conductances_follow_the_loads():
    log = ("g_min               =  5.37e-04 at=  5.0e+09\ng_min = 5.37e-04\n"
           "g_min               =  -1.0e-04 at=  5.0e+09\ng_min = -1.0e-04\n"
           "g_min               =  5.24e-04 at=  9.0e+09\ng_min = 5.24e-04\n")
    figures = crossings.read_buffer(log, TYPICAL)
    assert figures["g_min_50ohm_ms"] == pytest.approx(0.537)
    assert figures["g_min_short_ms"] == pytest.approx(-0.1)
    assert figures["g_min_open_ms"] == pytest.approx(0.524)


def test_threshold_is_the_first_negative_conductance():
    assert crossings.threshold_code([4e-4, 1e-4, -2e-5, -3e-4]) == 2
    assert crossings.threshold_code([4e-4, 3e-4]) == 2
    assert crossings.threshold_code([-1e-5, 3e-4]) == 0
    with pytest.raises(crossings.ReadError):
        crossings.threshold_code([])


def test_notch_at_code_zero_already_oscillating_fails():
    log = ("trim 0 fnotch 7.8E+09 depth 3\ntrim 7 fnotch 7.0E+09 depth 3\n"
           "code 0 gab -1E-05 bab 0 zb73 50 fnotch 7.3E+09 depth 1\ncode 1 gab -2E-05 bab 0 zb73 50 fnotch 7.3E+09 depth 1\n")
    figures = crossings.read_notch(log, TYPICAL)
    assert figures["notch_lowest_ghz"] == pytest.approx(7.0) and figures["notch_highest_ghz"] == pytest.approx(7.8)
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("notch", figures))
    assert verdicts == {"notch_lowest_ghz": True, "notch_highest_ghz": True, "threshold_code": False}


def test_notch_range_beside_the_image_fails():
    log = "trim 0 fnotch 8.19E+09 depth 3\ntrim 7 fnotch 7.40E+09 depth 3\n"
    verdicts = dict((name, passed) for name, _, _, passed in crossings.judge("notch", crossings.read_notch(log, TYPICAL)))
    assert not verdicts["notch_lowest_ghz"] and verdicts["notch_highest_ghz"]


@pytest.mark.parametrize("order", [(18, 25), (25, 18)])
def test_kick_takes_the_largest_swing(order):
    swings = {18: 0.0091, 25: 0.0062}
    log = "".join(f"trial {code} ikick 5.6E-05 swing {swings[code]} mid 3E-06 final 5E-08 sink 0.24\n" for code in order)
    figures = crossings.read_kick(log, TYPICAL)
    assert figures["swing_mv"] == pytest.approx(9.1)
    assert not dict((name, passed) for name, _, _, passed in crossings.judge("kick", figures))["swing_mv"]


def test_a_garbled_figure_fails_the_run():
    figures, verdicts, reason = crossings.evaluate("comparator", TYPICAL, "voff_mv = nan\n", 0)
    assert reason and figures == {}
    assert [passed for _, _, _, passed in verdicts] == [False, False]


def test_a_crashed_run_fails_even_with_figures():
    log = "voff_mv = 1.5e+01\ndoAnalyses: TRAN:  Timestep too small; time = 4.6e-09\n"
    figures, verdicts, reason = crossings.evaluate("comparator", TYPICAL, log, 1)
    assert figures["voff_mv"] == 15 and "Timestep too small" in reason
    assert verdicts[0] == ("run", None, "clean exit", False) and verdicts[1][3]


def test_the_table_shows_every_miss_and_no_blank():
    corners = {"typ": TYPICAL, "hot": HOT}
    clean = crossings.evaluate("comparator", TYPICAL, "voff_mv = 15\n", 0)
    crashed = crossings.evaluate("comparator", HOT, "rf bench failed: no lock\n", 1)
    results = {("comparator", name): {"figures": figures, "verdicts": verdicts, "reason": reason, "cpu": 60.0}
               for name, (figures, verdicts, reason) in (("typ", clean), ("hot", crashed))}
    text, misses = crossings.table(corners, results, "make crossings")
    rows = {line.split()[1]: line for line in text.splitlines() if line.startswith("comparator")}
    assert "15 ok" in rows["voff_mv"] and "missing MISS" in rows["voff_mv"]
    assert "ok" in rows["run"] and "FAIL" in rows["run"]
    assert len(misses) == 2 and "CPU time of all runs: 2.0 min" in text
    assert text.startswith("# generated by make crossings")


def test_scalars_keep_repeats_in_order():
    found = crossings.scalars("g_min = 1e-3\ng_min = -2e-3\nstart_ns = 4\n")
    assert found["g_min"] == [1e-3, -2e-3] and math.isclose(found["start_ns"][0], 4)


LNA = "ilna = 4.03e-03\ngain_a_db_5g8 = 17.5\ntrim 1 gain_a 12.0\ntrim 3 gain_a 17.5\ntrim 6 gain_a 21.0\n"


def lna_at(trim):
    figures, verdicts, reason = crossings.evaluate("lna", TYPICAL, LNA, 0)
    results = {("lna", "typ"): {"figures": figures, "verdicts": verdicts, "reason": reason, "cpu": 1.0}}
    if trim is not None:
        results["rf", "typ"] = {"figures": {"trim": trim}, "verdicts": [], "reason": None, "cpu": 1.0}
    crossings.tester_trim(results, {"typ": TYPICAL})
    lna = results["lna", "typ"]
    return lna["figures"], dict((name, passed) for name, _, _, passed in lna["verdicts"])


@pytest.mark.parametrize("trim, gain, passed", [(6, 21.0, True), (1, 12.0, False), (3, 17.5, False)])
def test_lna_gain_is_taken_at_the_testers_trim(trim, gain, passed):
    figures, verdicts = lna_at(trim)
    assert figures["gain_a_db_5g8"] == pytest.approx(gain) and figures["gain_a_trim"] == trim
    assert verdicts["gain_a_db_5g8"] is passed and verdicts["ilna_ma"]


def test_lna_gain_without_the_rf_trim_fails():
    figures, verdicts = lna_at(None)
    assert "gain_a_db_5g8" not in figures and not verdicts["gain_a_db_5g8"]


def test_lna_gain_at_a_trim_not_printed_fails():
    figures, verdicts = lna_at(5)
    assert "gain_a_db_5g8" not in figures and not verdicts["gain_a_db_5g8"]


def test_a_garbled_lna_trim_line_fails():
    with pytest.raises(ValueError):
        crossings.read_lna(LNA + "trim 7 gain_a x17\n", TYPICAL)
