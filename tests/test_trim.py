from decimal import Decimal
from pathlib import Path

import pytest

from glass_ear.trim import (
    BANDS,
    TrimError,
    code_bits,
    format_picks,
    named_band,
    pick_bias,
    pick_cap,
    read_bias,
    read_cap,
)

CASES = Path(__file__).parent / "cases" / "trim"


def case(name):
    return (CASES / f"{name}.txt").read_text()


# BIAS PICKS

@pytest.mark.parametrize(
    "name, code, current, at_end",
    [
        ("bias_near_low", 6, 2.490e-3, False),
        ("bias_near_high", 7, 2.510e-3, False),
        ("bias_tie", 6, 2.490e-3, False),
        ("bias_top_end", 15, 2.450e-3, True),
        ("bias_bottom_end", 0, 2.560e-3, True),
        ("bias_stale", 6, 2.490e-3, False),
        ("bias_equal_nearer", 3, 2.496e-3, False),
        ("bias_equal_farther", 6, 2.490e-3, False),
        ("bias_broken_dac", 3, 2.138554e-3, False),
    ],
)
def test_bias_pick(name, code, current, at_end):
    pick = pick_bias(case(name))
    assert pick.code == code
    assert pick.value == pytest.approx(current, rel=1e-12)
    assert pick.at_end is at_end
    if at_end:
        assert f"bias code {code}" in pick.note and "used up" in pick.note
    else:
        assert pick.note == ""


def test_bias_target_moves_pick():
    assert pick_bias(case("bias_near_low"), target=2.6e-3).code == 8


@pytest.mark.parametrize("target", [0, -2.5e-3, float("nan"), float("inf"), "high"])
def test_bias_target_refused(target):
    with pytest.raises(TrimError, match="target"):
        pick_bias(case("bias_near_low"), target=target)


# BIAS FAULTS

@pytest.mark.parametrize(
    "name, message",
    [
        ("bias_failed", r"bias code 9: reading failed"),
        ("bias_missing", r"bias code 11: missing reading"),
        ("bias_repeated", r"bias code 4: repeated reading"),
        ("bias_garbled", r"bias code 5: garbled line 6"),
        ("bias_drift", r"bias code 8: current still drifts"),
        ("bias_guard", r"bias code 10: current -1.000000e\+99 A is the guard value"),
        ("bias_zero", r"bias code 0: current .* not positive"),
        ("bias_negative", r"bias code 3: current .* not positive"),
    ],
)
def test_bias_fault(name, message):
    with pytest.raises(TrimError, match=message):
        pick_bias(case(name))


@pytest.mark.parametrize(
    "line",
    [
        "bias_reading code=5 icas=nan drift=4.10e-05",
        "bias_reading code=5 icas=inf drift=4.10e-05",
        "bias_reading code=5 icas=1e999 drift=4.10e-05",
        "bias_reading code=5 icas=2.415000e-03 drift=NaN",
        "bias_reading code=5 icas= drift=4.10e-05",
        "bias_reading code=5 icas=2.415000e-03",
        "bias_reading code=5 drift=4.10e-05 icas=2.415000e-03",
        "bias_reading code=5 icas=2.415000e-03 drift=4.10e-05 extra=1",
        "bias_reading code=5 icas=2.415000e-03,drift=4.10e-05",
        "bias_reading code=5 icas=2.415000e-03 drift=-4.10e-05",
        "bias_reading code=5 icas=2.415000e-03 drift=4.10e-05 failed",
        "bias_reading code=5.0 icas=2.415000e-03 drift=4.10e-05",
        "bias_reading code=05 icas=2.415000e-03 drift=4.10e-05",
        "bias_reading code=16 icas=2.415000e-03 drift=4.10e-05",
        "bias_reading code=-1 icas=2.415000e-03 drift=4.10e-05",
        "bias_reading icas=2.415000e-03 drift=4.10e-05",
        "bias_readings code=5 icas=2.415000e-03 drift=4.10e-05",
        "bias_reading code=5 failed now",
    ],
)
def test_bias_garbled_line(line):
    lines = case("bias_near_low").splitlines()
    assert lines[5].startswith("bias_reading code=5 ")
    lines[5] = line
    with pytest.raises(TrimError, match="garbled line 6"):
        read_bias("\n".join(lines))


def test_bias_drift_at_limit_is_taken():
    text = case("bias_near_low").replace("drift=2.90e-05", "drift=1.00e-03")
    assert read_bias(text)[6].drift == 1e-3
    text = case("bias_near_low").replace("drift=2.90e-05", "drift=1.01e-03")
    with pytest.raises(TrimError, match="bias code 6: current still drifts"):
        read_bias(text)


def test_bias_same_current_in_other_digits_ties():
    text = case("bias_near_low").replace("icas=2.740000e-03", "icas=0.002665")
    assert read_bias(text)[10].icas == read_bias(text)[9].icas
    assert pick_bias(text, target=2.665e-3).code == 9
    assert pick_bias(text, target=2.7e-3).code == 9


def test_bias_broken_dac_target_above():
    assert pick_bias(case("bias_broken_dac"), target=2.6e-3).code == 4


@pytest.mark.parametrize("icas", ["-1e99", "-1.000000e+99", "-1.0E+99", "-100000e94"])
def test_bias_guard_in_any_digits(icas):
    text = case("bias_near_low").replace("icas=2.740000e-03", f"icas={icas}")
    with pytest.raises(TrimError, match="bias code 10: .* guard value"):
        read_bias(text)


def test_bias_near_guard_is_only_negative():
    text = case("bias_near_low").replace("icas=2.740000e-03", "icas=-1.000001e+99")
    with pytest.raises(TrimError, match="bias code 10: .* not positive"):
        read_bias(text)


def test_bias_empty_text():
    with pytest.raises(TrimError, match=r"bias code 0, 1, .*, 15: missing reading"):
        read_bias("no readings here\n")


# CAP PICKS

def check_cap_pick(pick, code, worst, at_end):
    assert pick.code == code
    assert pick.value == worst
    assert pick.at_end is at_end
    if at_end:
        assert f"cap code {code}" in pick.note and "used up" in pick.note
    else:
        assert pick.note == ""


@pytest.mark.parametrize(
    "name, code, worst, at_end",
    [
        ("cap_worst_decides", 9, -15.0, False),
        ("cap_worst_decides_mirror", 8, -15.0, False),
        ("cap_out_of_band", 5, -16.0, False),
        ("cap_band_edge", 6, -14.0, False),
        ("cap_tie", 7, -14.0, False),
        ("cap_bottom_end", 0, -13.0, True),
        ("cap_top_end", 15, -13.0, True),
    ],
)
def test_cap_pick(name, code, worst, at_end):
    check_cap_pick(pick_cap(case(name)), code, worst, at_end)


def test_cap_worst_values():
    sweeps = read_cap(case("cap_worst_decides"))
    assert sweeps[8].worst_db == -11.0
    assert min(sweeps[8].s11_db) == -32.0
    assert sweeps[9].worst_db == -15.0
    assert len(sweeps[0].freq) == 5


def test_cap_points_in_any_order():
    lines = case("cap_worst_decides_mirror").splitlines()
    assert pick_cap("\n".join(reversed(lines))).code == 8


# CAP FAULTS

@pytest.mark.parametrize(
    "name, message",
    [
        ("cap_failed", r"cap code 12: reading failed"),
        ("cap_missing", r"cap code 3: missing reading"),
        ("cap_repeated", r"cap code 6: repeated reading at 1.575000e\+09 Hz"),
        ("cap_garbled", r"cap code 2: garbled line 13"),
        ("cap_few_points", r"cap code 13: 2 frequency points"),
        ("cap_short_sweep", r"cap code 4: sweep ends at"),
        ("cap_far_start", r"cap code 4: sweep starts at"),
        ("cap_guard", r"cap code 5: S11 at 1.575000e\+09 Hz is the guard value"),
    ],
)
def test_cap_fault(name, message):
    with pytest.raises(TrimError, match=message):
        pick_cap(case(name))


@pytest.mark.parametrize(
    "line",
    [
        "cap_reading code=2 freq=1.575000e+09 s11_db=nan",
        "cap_reading code=2 freq=1.575000e+09 s11_db=-inf",
        "cap_reading code=2 freq=1.575000e+09",
        "cap_reading code=2 s11_db=-9.0 freq=1.575000e+09",
        "cap_reading code=2 freq=1.575 GHz s11_db=-9.0",
        "cap_reading code=2 freq=0 s11_db=-9.0",
        "cap_reading code=2 freq=-1.575000e+09 s11_db=-9.0",
        "cap_reading code=20 freq=1.575000e+09 s11_db=-9.0",
        "cap_reading code=x freq=1.575000e+09 s11_db=-9.0",
    ],
)
def test_cap_garbled_line(line):
    lines = case("cap_worst_decides").splitlines()
    assert lines[12].startswith("cap_reading code=2 freq=1.575")
    lines[12] = line
    with pytest.raises(TrimError, match="garbled line 13"):
        read_cap("\n".join(lines))


# BANDS

def test_band_edges():
    assert BANDS["l1"].low == Decimal("1.565e9") and BANDS["l1"].high == Decimal("1.585e9")
    assert BANDS["gnss"].low == Decimal("1.559e9") and BANDS["gnss"].high == Decimal("1.610e9")
    assert named_band() is BANDS["l1"]


@pytest.mark.parametrize("band", ["l5", "GNSS", "", None, 1])
def test_unknown_band_refused(band):
    with pytest.raises(TrimError, match="band .* is not one of l1, gnss"):
        pick_cap(case("gnss_edges"), band)


# GNSS PICKS

@pytest.mark.parametrize(
    "name, code, worst, at_end",
    [
        ("gnss_edges", 7, -12.0, False),
        ("gnss_out_of_band", 5, -16.0, False),
        ("gnss_worst_decides", 9, -15.0, False),
        ("gnss_worst_decides_mirror", 8, -15.0, False),
        ("gnss_tie", 7, -14.0, False),
        ("gnss_top_end", 15, -13.0, True),
    ],
)
def test_gnss_pick(name, code, worst, at_end):
    check_cap_pick(pick_cap(case(name), "gnss"), code, worst, at_end)


def test_gnss_points_on_the_edges_count():
    sweeps = read_cap(case("gnss_edges"), "gnss")
    assert sweeps[5].freq[0] == 1.559e9 and sweeps[5].worst_db == -9.0
    assert sweeps[6].freq[-1] == 1.610e9 and sweeps[6].worst_db == -9.5
    assert sweeps[7].worst_db == -12.0


def test_gnss_worst_values():
    sweeps = read_cap(case("gnss_worst_decides"), "gnss")
    assert sweeps[8].worst_db == -11.0
    assert min(sweeps[8].s11_db) == -32.0
    assert sweeps[9].worst_db == -15.0
    assert len(sweeps[0].freq) == 6


def test_gnss_worst_inside_the_band_only():
    sweeps = read_cap(case("gnss_out_of_band"), "gnss")
    assert sweeps[5].freq[0] == 1.5585e9 and sweeps[5].freq[-1] == 1.6105e9
    assert sweeps[5].worst_db == -16.0
    assert sweeps[6].worst_db == -12.0


def test_gnss_points_in_any_order():
    lines = case("gnss_worst_decides_mirror").splitlines()
    assert pick_cap("\n".join(reversed(lines)), "gnss").code == 8


def test_l1_and_gnss_picks_differ():
    l1 = read_cap(case("split_l1"))
    gnss = read_cap(case("split_gnss"), "gnss")
    for code in (8, 9):
        shared = set(l1[code].freq) & set(gnss[code].freq)
        assert shared == {1.565e9, 1.575e9, 1.585e9}
        for freq in shared:
            assert l1[code].s11_db[l1[code].freq.index(freq)] == gnss[code].s11_db[gnss[code].freq.index(freq)]
    assert pick_cap(case("split_l1")).code == 8
    assert pick_cap(case("split_l1")).value == -16.0
    assert pick_cap(case("split_gnss"), "gnss").code == 9
    assert pick_cap(case("split_gnss"), "gnss").value == -13.5


# GNSS SWEEP ENDS

@pytest.mark.parametrize(
    "old, new",
    [
        ("code=9 freq=1.559000e+09", "code=9 freq=1.558000e+09"),
        ("code=9 freq=1.610000e+09", "code=9 freq=1.611000e+09"),
    ],
)
def test_gnss_end_within_slack_is_taken(old, new):
    text = case("gnss_edges").replace(old, new)
    assert pick_cap(text, "gnss").code == 7


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("code=9 freq=1.559000e+09", "code=9 freq=1.557999e+09",
         r"cap code 9: sweep starts at 1.557999E\+9 Hz, not within 1E\+6 Hz at or below 1.559E\+9 Hz"),
        ("code=9 freq=1.610000e+09", "code=9 freq=1.611001e+09",
         r"cap code 9: sweep ends at 1.611001E\+9 Hz, not within 1E\+6 Hz at or above 1.610E\+9 Hz"),
    ],
)
def test_gnss_end_beyond_slack_is_refused(old, new, message):
    text = case("gnss_edges").replace(old, new)
    assert text != case("gnss_edges")
    with pytest.raises(TrimError, match=message):
        pick_cap(text, "gnss")


@pytest.mark.parametrize("name", ["cap_worst_decides", "split_l1", "run_typical"])
def test_l1_sweep_refused_for_gnss(name):
    with pytest.raises(TrimError, match=r"cap code 0: sweep starts at 1.565000E\+9 Hz, not within 1E\+6 Hz at or below 1.559E\+9 Hz"):
        pick_cap(case(name), "gnss")


def test_gnss_sweep_stopping_at_l1_refused():
    lines = [line for line in case("gnss_edges").splitlines() if not any(
        f"freq={freq}" in line for freq in ("1.597000e+09", "1.610000e+09"))]
    with pytest.raises(TrimError, match=r"cap code 0: sweep ends at 1.585000E\+9 Hz, not within 1E\+6 Hz at or above 1.610E\+9 Hz"):
        pick_cap("\n".join(lines), "gnss")


def test_gnss_sweep_refused_for_l1():
    with pytest.raises(TrimError, match=r"cap code 0: sweep starts at 1.559000E\+9 Hz, not within 1E\+6 Hz at or below 1.565E\+9 Hz"):
        pick_cap(case("gnss_edges"))


# GNSS FAULTS

@pytest.mark.parametrize(
    "name, message",
    [
        ("gnss_short_start", r"cap code 4: sweep starts at 1.560000E\+9 Hz"),
        ("gnss_short_end", r"cap code 11: sweep ends at 1.609000E\+9 Hz"),
        ("gnss_missing", r"cap code 3: missing reading"),
        ("gnss_garbled", r"cap code 2: garbled line 18"),
        ("gnss_guard", r"cap code 5: S11 at 1.610000e\+09 Hz is the guard value"),
        ("gnss_failed", r"cap code 12: reading failed"),
    ],
)
def test_gnss_fault(name, message):
    with pytest.raises(TrimError, match=message):
        pick_cap(case(name), "gnss")


def test_gnss_empty_text():
    with pytest.raises(TrimError, match=r"cap code 0, 1, .*, 15: missing reading"):
        read_cap("no readings here\n", "gnss")


# WHOLE RUN

def test_run_log():
    text = case("run_typical")
    bias = pick_bias(text)
    cap = pick_cap(text)
    assert format_picks(bias, cap) == [
        "bias_code = 6",
        "cap_code = 9",
        "trim_icas_ma = 2.49",
        "trim_s11_db = -15",
    ]


def test_end_picks_are_printed():
    lines = format_picks(pick_bias(case("bias_top_end")), pick_cap(case("cap_bottom_end")))
    assert lines[:2] == ["bias_code = 15", "cap_code = 0"]
    assert len(lines) == 6
    assert "bias code 15" in lines[4] and "cap code 0" in lines[5]


# CODE PINS

def test_code_bits():
    assert code_bits(0, 15) == ((0, 0, 0, 0), (1, 1, 1, 1))
    assert code_bits(1, 8) == ((1, 0, 0, 0), (0, 0, 0, 1))
    assert code_bits(6, 9) == ((0, 1, 1, 0), (1, 0, 0, 1))
    for code in range(16):
        bias_bits, _ = code_bits(code, 0)
        assert sum(bit << index for index, bit in enumerate(bias_bits)) == code


@pytest.mark.parametrize("bias, cap", [(16, 0), (0, -1), (2.0, 3), (True, 3), ("5", 3)])
def test_code_bits_refused(bias, cap):
    with pytest.raises(TrimError):
        code_bits(bias, cap)
