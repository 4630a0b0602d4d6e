# ==============================================================================
# test_rawfile.py  Binary raw file reader
# ==============================================================================
import subprocess

import numpy as np
import pytest

from nectile import rawfile


def write_raw(path, names, columns, declared=None, flags="real"):
    points = len(columns[0])
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {declared or len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_reads_known_vectors(tmp_path):
    path = tmp_path / "a.raw"
    time = np.array([0.0, 1e-9, 2e-9])
    write_raw(path, ["time", "v(A)"], [time, np.array([0.0, 0.9, 1.8])])
    vectors = rawfile.read(path)
    assert list(vectors) == ["time", "v(a)"]
    assert vectors["v(a)"] == pytest.approx([0.0, 0.9, 1.8])
    assert vectors["time"][1] == pytest.approx(1e-9)


def test_truncated_data_fails(tmp_path):
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(a)"], [np.zeros(4), np.ones(4)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_count_mismatch_fails(tmp_path):
    path = tmp_path / "c.raw"
    write_raw(path, ["time", "v(a)"], [np.zeros(2), np.ones(2)], declared=3)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_complex_and_ascii_fail(tmp_path):
    path = tmp_path / "d.raw"
    write_raw(path, ["frequency", "v(a)"], [np.zeros(2), np.ones(2)], flags="complex")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    ascii_file = tmp_path / "e.raw"
    ascii_file.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(ascii_file)


def test_reads_an_ngspice_file(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\nv1 in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out 1k\nc1 out 0 1p\n"
        ".options interp\n.control\nset filetype=binary\ntran 10p 6n\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = rawfile.read(tmp_path / "rc.raw")
    time, out = vectors["time"], vectors["v(out)"]
    # one time constant after the step the output is at 1 - 1/e
    assert np.interp(2.001e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
