import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from griplight.noise import device_label, device_shares, noise_source_figures, read_noise_summary  # noqa: E402

# DEVICES AND THEIR PARTS
RESISTOR = ("onoise_n.xtia.xrb.nr1", 3e-7)
INPUT = ("onoise_n.xtia.xm1.nsg13_lv_nmos", 2e-7)
LOAD = ("onoise_n.xtia.xmpl.nsg13_lv_pmos", 1e-7)
PARTS = {
    "onoise_n.xtia.xm1.nsg13_lv_nmos_flicker": 1.5e-7,
    "onoise_n.xtia.xm1.nsg13_lv_nmos_idid": 1.3e-7,
    "onoise_n.xtia.xrb.nr1_body 1/f noise": 1e-9,
}
TRANSIMPEDANCE = 1e6


def summary(devices, total_scale=1.0):
    output = math.sqrt(sum(value ** 2 for _, value in devices)) * total_scale
    lines = [f"{name} = {value:.10e}" for name, value in devices]
    lines += [f"{name} = {value:.10e}" for name, value in PARTS.items()]
    lines += [f"onoise_spectrum = {output:.10e}", f"inoise_spectrum = {output / TRANSIMPEDANCE:.10e}", ""]
    return "\n".join(lines)


def write(tmp_path, text):
    path = tmp_path / "noise_sources.txt"
    path.write_text(text)
    return path


def test_shares_and_leading_devices(tmp_path):
    values = read_noise_summary(write(tmp_path, summary([RESISTOR, INPUT, LOAD])))
    shares = device_shares(values)
    assert sorted(shares) == sorted(name for name, _ in (RESISTOR, INPUT, LOAD))
    assert shares[RESISTOR[0]] == pytest.approx(9 / 14, rel=1e-9)
    assert shares[LOAD[0]] == pytest.approx(1 / 14, rel=1e-9)

    figures = noise_source_figures(values)
    assert [figure.name for figure in figures] == [
        "in_pa_rthz", "share_xtia_xrb_pct", "share_xtia_xm1_pct", "share_xtia_xmpl_pct"]
    assert figures[0].value == pytest.approx(math.sqrt(14e-14) / TRANSIMPEDANCE * 1e12, rel=1e-9)
    assert figures[1].value == pytest.approx(100 * 9 / 14, rel=1e-9)


def test_leading_device_in_either_order(tmp_path):
    for order in ([LOAD, INPUT, RESISTOR], [RESISTOR, LOAD, INPUT]):
        figures = noise_source_figures(read_noise_summary(write(tmp_path, summary(order))))
        assert figures[1].name == "share_xtia_xrb_pct"
        assert figures[3].name == "share_xtia_xmpl_pct"


def test_label_drops_device_letter_and_model():
    assert device_label("onoise_n.xtia.xrb.nr1") == "xtia_xrb"
    assert device_label("onoise_rcheck") == "rcheck"


def test_shares_that_do_not_close_fail(tmp_path):
    values = read_noise_summary(write(tmp_path, summary([RESISTOR, INPUT, LOAD], total_scale=2.0)))
    with pytest.raises(ValueError, match="add up"):
        device_shares(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_noise_summary(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="line 2"):
        read_noise_summary(write(tmp_path, "onoise_spectrum = 1e-7\nonoise_n.x1.nr1 = nan?\n"))


def test_missing_total_fails(tmp_path):
    with pytest.raises(ValueError, match="no onoise_spectrum"):
        read_noise_summary(write(tmp_path, "inoise_spectrum = 1e-13\n"))
