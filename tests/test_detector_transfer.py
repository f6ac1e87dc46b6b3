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


def test_fit_recovers_a_known_line_in_any_order():
    from lovat.fit_detector import fit
    points = [(vppd, 0.05 + 0.6 * vppd) for vppd in (0.4, 0.5, 0.6, 0.7, 0.8, 0.9)]
    assert fit(points) == pytest.approx((0.05, 0.6))
    assert fit(points[::-1]) == pytest.approx((0.05, 0.6))


def test_fit_needs_three_points():
    from lovat.fit_detector import fit
    with pytest.raises(ValueError):
        fit([(0.4, 0.3), (0.9, 0.6)])


def test_fit_reads_the_temperature_of_each_line():
    from lovat.fit_detector import LINE
    found = LINE.match("detector tt amplitude_vppd=0.4 temp=85.0: det_v=0.17431, idd=-0.00017664, error_pct=0.64")
    assert (found[1], found[2], found[3]) == ("0.4", "85.0", "0.17431")
    assert LINE.match("detector tt amplitude_vppd=0.4: det_v=0.17431") is None
