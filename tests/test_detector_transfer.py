import pytest

from lovat import detector_transfer


def test_reading_inverts_the_line(tmp_path):
    path = tmp_path / "transfer.spice"
    path.write_text(".param det_v0=0.25\n.param det_k=0.8\n")
    assert detector_transfer.vppd_from_det(0.25 + 0.8 * 0.6, path) == pytest.approx(0.6)
    assert detector_transfer.vppd_from_det(0.25 + 0.8 * 0.4, path) == pytest.approx(0.4)


def test_negative_slope_keeps_its_sign(tmp_path):
    path = tmp_path / "transfer.spice"
    path.write_text(".param det_v0=1.2\n.param det_k=-0.5\n")
    assert detector_transfer.vppd_from_det(1.2 - 0.5 * 0.7, path) == pytest.approx(0.7)


def test_missing_constant_fails(tmp_path):
    path = tmp_path / "transfer.spice"
    path.write_text(".param det_v0=0.25\n")
    with pytest.raises(ValueError):
        detector_transfer.transfer(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        detector_transfer.transfer(tmp_path / "none.spice")
