import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import compare_recorded  # noqa: E402
import runner  # noqa: E402


LOG = """model_gain1 = 1.9998
model_leak1 = 0.000653675
model_settle1 = 1.2e-08
model_copy = 0.12469
model_gain2 = 0.998783
model_leak2 = 0.000231404
model_offset_na = 2.5
model_noise_na = 3.363
model_dac1_ua = 12.4982
model_dac2_ua = -6.2484
model_comparator_offset_na = -22.5
"""


def test_parameters_come_back_in_amperes():
    parameters = characterise.parameters_from_log(LOG)
    assert parameters["OFFSET"] == pytest.approx(2.5e-9)
    assert parameters["DAC1"] == pytest.approx(12.4982e-6)
    assert parameters["DAC2"] == pytest.approx(-6.2484e-6)
    assert parameters["GAIN1"] == pytest.approx(1.9998)


def test_a_missing_or_doubled_or_garbled_parameter_fails():
    with pytest.raises(runner.BenchError):
        characterise.parameters_from_log(LOG.replace("model_noise_na = 3.363\n", ""))
    with pytest.raises(runner.BenchError):
        characterise.parameters_from_log(LOG + "model_gain2 = 1.0\n")
    with pytest.raises(runner.BenchError):
        characterise.parameters_from_log(LOG.replace("= 2.5", "= many"))


def test_staircases_of_the_deck_cover_the_row_and_half_a_coarse_step():
    text = (ROOT / "benches" / "model_comparator.sp").read_text()
    first = re.search(r"^vstair step 0 pwl\(0 (-?\d+)$", text, re.M)
    stairs = [(int(period), int(level)) for period, level in re.findall(r"\{11n\+(\d+)\*period\+50n\} (-?\d+)", text)]
    assert first and int(first.group(1)) == -characterise.STAIR_STEPS
    assert stairs == [(k, k - 2 - characterise.STAIR_STEPS) for k in range(3, 3 + 2 * characterise.STAIR_STEPS)]
    # the coarse pass spans the comparator_offset row's +-1100 na, the fine one half a coarse step
    assert characterise.STAIR_STEPS * characterise.COARSE_STAIR > 1100e-9
    assert characterise.STAIR_STEPS * characterise.FINE_STAIR > characterise.COARSE_STAIR / 2
    # the last stair is read a quarter into the period after it
    assert characterise.STAIR_PERIODS >= 2 + 2 * characterise.STAIR_STEPS + 1.25


def test_drive_of_the_blocks_deck():
    assert [characterise.drive(k, 1.0) for k in range(14)] == [0, 0, 1, 1, 0, 0, 0, -1, -1, -1, -1, 0, 0, 0]


def held_table(path, rows):
    names = ["xint1.gap_ua", "xint1.gan_ua", "xint1.gbp_ua", "xint1.gbn_ua",
             "xint2.gcp_ua", "xint2.gcn_ua", "xint2.gdp_ua", "xint2.gdn_ua"]
    path.write_text("time_s," + ",".join(names) + "\n" + "".join(
        f"{index}e-6," + ",".join(str(value) for value in row) + "\n" for index, row in enumerate(rows)))


def test_extremes_take_the_largest_magnitude_either_sign(tmp_path):
    table = tmp_path / "held.csv"
    held_table(table, [[55, 55, 80, 30, 20, 20, 20, 20], [55, 55, 20, 70, 28, 12, 20, 20]])
    assert compare_recorded.extremes(table) == (50, 16)
    held_table(table, [[55, 55, 20, 70, 12, 28, 20, 20], [55, 55, 80, 30, 20, 20, 20, 20]])
    assert compare_recorded.extremes(table) == (50, 16)


def test_extremes_refuse_a_garbled_table(tmp_path):
    table = tmp_path / "held.csv"
    held_table(table, [[55, 55, "x", 30, 20, 20, 20, 20]])
    with pytest.raises(SystemExit):
        compare_recorded.extremes(table)
    table.write_text("time_s,xint1.gbp_ua\n")
    with pytest.raises(SystemExit):
        compare_recorded.extremes(table)


def test_octave_power_of_a_known_stream():
    # alternating bits put all the power at half the clock, in the top octave
    power = compare_recorded.octave_power([0, 1] * 1040)
    assert power[-1] > -1
    assert max(power[:-1]) < power[-1] - 60


def test_peak_takes_either_sign():
    states = {"b_low_ua": -61.0, "b_high_ua": 40.0, "c_low_ua": -5.0, "c_high_ua": 9.5}
    result = compare_recorded.simulate.Result([], [], {}, states)
    assert result.peak("b") == 61.0
    assert result.peak("c") == 9.5
