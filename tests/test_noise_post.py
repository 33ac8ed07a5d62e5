import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_post  # noqa: E402
from runner import BenchError  # noqa: E402


def write_raw(path, vectors, points=None, flags="real"):
    names = list(vectors)
    points = points if points is not None else len(vectors[names[0]])
    header = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)] + ["Binary:"]
    values = []
    for point in range(len(vectors[names[0]])):
        values += [vectors[name][point] for name in names]
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + struct.pack(f"<{len(values)}d", *values))


def grid():
    return [10 ** (k / 10) for k in range(0, 101)]


def test_raw_vectors_come_back_by_name(tmp_path):
    frequencies = grid()
    write_raw(tmp_path / "a.raw", {"frequency": frequencies, "onoise_spectrum": [2.0] * len(frequencies)})
    vectors = noise_post.read_raw(tmp_path / "a.raw")
    assert vectors["frequency"] == frequencies
    assert vectors["onoise_spectrum"] == [2.0] * len(frequencies)


def test_parts_split_the_held_noise_by_instance(tmp_path):
    frequencies = grid()
    memory = "onoise.m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8"
    node = "onoise.m.xint1.xjp.msky130_fd_pr__pfet_01v8"
    steering = "onoise.m.xint1.xhpp.msky130_fd_pr__nfet_01v8"
    detail = "onoise.m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8.id"
    write_raw(tmp_path / "b.raw", {
        "frequency": frequencies,
        memory: [3e-9] * len(frequencies),
        detail: [3e-9] * len(frequencies),
        node: [1e-9] * len(frequencies),
        steering: [2e-9] * len(frequencies),
        "onoise_rsrcp": [1e-9] * len(frequencies),
        "onoise_rsrcp_thermal": [1e-9] * len(frequencies),
        "onoise_spectrum": [5e-9] * len(frequencies),
    })
    parts = noise_post.held_parts(tmp_path / "b.raw")
    assert parts["memory"] == pytest.approx(9 * parts["node"])
    assert parts["input"] == pytest.approx(4 * parts["node"])
    assert parts["rest"] == pytest.approx(parts["node"])
    assert parts["dac"] == 0
    assert parts["memory"] == pytest.approx(9e-18 * 1e10, rel=2e-3)


def test_parts_are_withheld_without_schematic_names(tmp_path):
    frequencies = grid()
    write_raw(tmp_path / "c.raw", {
        "frequency": frequencies,
        "onoise.m.xint1.m17.msky130_fd_pr__nfet_01v8": [3e-9] * len(frequencies),
    })
    assert noise_post.held_parts(tmp_path / "c.raw") is None


def test_parts_are_withheld_when_only_the_blocks_around_keep_names(tmp_path):
    frequencies = grid()
    write_raw(tmp_path / "d.raw", {
        "frequency": frequencies,
        "onoise.m.xint1.m17.msky130_fd_pr__nfet_01v8": [3e-9] * len(frequencies),
        "onoise.m.xdac1.xunit0.msky130_fd_pr__nfet_01v8": [1e-9] * len(frequencies),
        "onoise.m.xbias.xcopy0.msky130_fd_pr__pfet_01v8": [1e-9] * len(frequencies),
    })
    assert noise_post.held_parts(tmp_path / "d.raw") is None


def test_garbled_raw_files_fail(tmp_path):
    frequencies = grid()
    write_raw(tmp_path / "short.raw", {"frequency": frequencies}, points=len(frequencies) + 1)
    with pytest.raises(BenchError):
        noise_post.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", {"frequency": frequencies}, flags="complex")
    with pytest.raises(BenchError):
        noise_post.read_raw(tmp_path / "complex.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(BenchError):
        noise_post.read_raw(tmp_path / "text.raw")
    with pytest.raises(BenchError):
        noise_post.read_raw(tmp_path / "missing.raw")


def test_levels_file_must_hold_every_figure(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("noise_gate_ohm = 1250\n")
    with pytest.raises(BenchError):
        noise_post.named(path, ("noise_gate_ohm", "noise_dac_ua"))
    path.write_text("noise_gate_ohm = twelve\n")
    with pytest.raises(BenchError):
        noise_post.named(path, ("noise_gate_ohm",))
    path.write_text("noise_gate_ohm = 1250\nnoise_dac_ua = 1.25e-05\n")
    assert noise_post.named(path, ("noise_gate_ohm", "noise_dac_ua"))["noise_dac_ua"] == pytest.approx(12.5e-6)
    assert math.isfinite(noise_post.named(path, ())["noise_gate_ohm"])


def levels(dac=12.5e-6, quiet=12.5e-6, pb=0.0, pc=0.0):
    return {"noise_dac_ua": dac, "noise_quiet_dac_ua": quiet, "noise_quiet_pb_v": pb, "noise_quiet_pc_v": pc}


def test_line_share_is_the_difference_of_the_two_copies():
    # 5 and 3 nA of band noise leave 4 nA to the lines
    assert noise_post.line_share(levels(), 5e-9, 3e-9) == pytest.approx(4e-9)
    # a quiet copy noisier than the dac leaves nothing to the lines, never a negative share
    assert noise_post.line_share(levels(), 3e-9, 5e-9) == 0.0


def test_line_share_is_withheld_for_two_mismatch_draws():
    # 12.13 against 12.5 uA, as a mismatch sample at tt gave
    assert noise_post.line_share(levels(dac=12.5e-6, quiet=12.13e-6), 5e-9, 3e-9) is None
    assert noise_post.line_share(levels(dac=12.13e-6, quiet=12.5e-6), 5e-9, 3e-9) is None
    assert noise_post.line_share(levels(quiet=12.45e-6), 5e-9, 3e-9) == pytest.approx(4e-9)


def test_line_share_refuses_a_copy_off_the_lines_or_a_dac_off_its_level():
    with pytest.raises(BenchError):
        noise_post.line_share(levels(pb=0.5e-3), 5e-9, 3e-9)
    with pytest.raises(BenchError):
        noise_post.line_share(levels(pc=-0.5e-3), 5e-9, 3e-9)
    with pytest.raises(BenchError):
        noise_post.line_share(levels(dac=6.25e-6, quiet=6.25e-6), 5e-9, 3e-9)
