import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(__file__), "..", "doc", "stray_table.py")
spec = importlib.util.spec_from_file_location("stray_table", PATH)
stray_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stray_table)

# the trim sweep at tt of the extracted blocks at 721e63e, ppm against 10 MHz
SWEEP = [93.8, 64.66, 38.97, 15.88, -5.05, -23.99, -41.14, -56.86]


def sweep(values):
    return {code: value for code, value in zip(stray_table.CODES, values)}


def test_recentring_code_known_answer():
    # running 33 ppm below .ac: code 010 reads +6.0, code 001 +31.7
    code, running = stray_table.recentring_code(sweep(SWEEP), -33.0)
    assert code == "010"
    assert running == pytest.approx(5.97)


@pytest.mark.parametrize("offset, expected", [(+20.0, "101"), (-20.0, "011")])
def test_recentring_code_follows_the_offset_sign(offset, expected):
    code, _ = stray_table.recentring_code(sweep(SWEEP), offset)
    assert code == expected


def test_recentring_code_picks_the_nearest_either_way():
    # -3 and +4 around zero, in both orders of the codes
    assert stray_table.recentring_code(sweep([50, 40, 30, 20, 10, 4, -3, -20]), 0.0)[0] == "110"
    assert stray_table.recentring_code(sweep([-20, -3, 4, 10, 20, 30, 40, 50]), 0.0)[0] == "001"


def test_running_offset_sign():
    assert stray_table.running_offset({"ac_freq_ppm": -5.05, "freq_running_ppm": -38.09}, "t") == pytest.approx(-33.04)


def test_running_offset_missing_fails():
    with pytest.raises(stray_table.TableError):
        stray_table.running_offset({"ac_freq_ppm": -5.05}, "t")


def test_trim_missing_code_fails():
    values = {f"trim_{code}_normal_ppm": 0.0 for code in stray_table.CODES[:-1]}
    with pytest.raises(stray_table.TableError, match="111"):
        stray_table.trim_ppm(values, "t")


def test_named_garbled_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("trim_000_normal_ppm = 1.0\ntrim_001_normal_ppm = nan-ish\n")
    with pytest.raises(stray_table.TableError):
        stray_table.named(str(path))


def test_named_missing_fails(tmp_path):
    with pytest.raises(stray_table.TableError):
        stray_table.named(str(tmp_path / "none.log"))
