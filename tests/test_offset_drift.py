import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_drift  # noqa: E402


def write_sample(folder, sample, temperature, at_trim, at_other):
    path = folder / f"tt_temp_{temperature}_sample_{sample}"
    path.mkdir()
    (path / "command.log").write_text(
        f"untrimmed_na = {at_other}\ntrimmed_na = 3\nuntrimmed_27c_na = {at_trim}\ntrim_code = 1\n")


def test_drift_of_a_known_pair_and_its_sign():
    # 100 nA at 27 C growing to 129 nA at -40 C is -0.433 nA/K
    assert offset_drift.drift(100.0, 129.0, -40.0) == pytest.approx(-29 / 67)
    assert offset_drift.drift(-100.0, -129.0, -40.0) == pytest.approx(29 / 67)
    assert offset_drift.drift(100.0, 129.0, 85.0) == pytest.approx(29 / 58)


def test_samples_are_read_in_order(tmp_path):
    write_sample(tmp_path, 2, -40.0, -50.0, -64.0)
    write_sample(tmp_path, 1, -40.0, 100.0, 129.0)
    rows = offset_drift.samples(tmp_path)
    assert rows == [(1, -40.0, 100.0, 129.0), (2, -40.0, -50.0, -64.0)]


def test_the_worst_drift_is_the_largest_magnitude_in_either_order(tmp_path, capsys):
    for order in ((1, 2), (2, 1)):
        folder = tmp_path / f"run{order[0]}"
        folder.mkdir()
        write_sample(folder, order[0], -40.0, 10.0, 12.0)
        write_sample(folder, order[1], -40.0, -80.0, -120.0)
        offset_drift.main(folder)
        assert "drift_worst_na_per_k = 0.597" in capsys.readouterr().out


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(offset_drift.DriftError):
        offset_drift.samples(tmp_path)
    path = tmp_path / "tt_temp_-40.0_sample_1"
    path.mkdir()
    with pytest.raises(offset_drift.DriftError):
        offset_drift.samples(tmp_path)
    (path / "command.log").write_text("untrimmed_na = 12\n")
    with pytest.raises(offset_drift.DriftError):
        offset_drift.samples(tmp_path)
    (path / "command.log").write_text("untrimmed_na = twelve\nuntrimmed_27c_na = 3\n")
    with pytest.raises(offset_drift.DriftError):
        offset_drift.samples(tmp_path)
    with pytest.raises(offset_drift.DriftError):
        offset_drift.drift(1.0, 2.0, 27.0)
