import numpy as np
import pytest

from haber_lume.raw import RawError, read_raw


def test_binary_and_ascii_agree(rc_raw):
    binary, ascii_file = (read_raw(path)[0] for path in rc_raw)
    assert binary.complex and ascii_file.complex
    assert len(binary.scale) == 121
    np.testing.assert_allclose(binary.scale, ascii_file.scale, rtol=1e-12)
    np.testing.assert_allclose(binary["v(rc)"], ascii_file["v(rc)"], rtol=1e-9)


def test_rc_values(rc_raw):
    plot = read_raw(rc_raw[0])[0]
    at_pole = np.argmin(abs(plot.scale - 1e6))
    assert abs(plot["rc"][at_pole]) == pytest.approx(1 / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("which", [0, 1])
def test_truncated_file_fails(rc_raw, tmp_path, which):
    blob = rc_raw[which].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 40])
    with pytest.raises(RawError):
        read_raw(cut)


def test_header_only_fails(rc_raw, tmp_path):
    blob = rc_raw[0].read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(blob[: blob.index(b"Binary:")])
    with pytest.raises(RawError):
        read_raw(cut)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")


def test_garbled_value_fails(rc_raw, tmp_path):
    text = rc_raw[1].read_text()
    head, _, values = text.partition("Values:\n")
    lines = values.splitlines()
    lines[5] = "\tnot-a-number"
    (tmp_path / "garbled.raw").write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "garbled.raw")


def test_missing_vector_fails(rc_raw):
    plot = read_raw(rc_raw[0])[0]
    with pytest.raises(RawError):
        plot["v(nowhere)"]
