import numpy as np
import pytest

from meas.spiceio import read_wrdata
from tests.benchload import load

idle_buf = load("idle_buf_post")

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    cases = [(("idle", "0.35"), (20e6, 75.0)), (("dn", "0.35"), (18e6, 61.0)), (("up", "0.75"), (32e6, 92.0))]
    assert idle_buf.least_margin(dict(cases[::order])) == ("dn", "0.35")


def test_no_cases_raises():
    with pytest.raises(ValueError):
        idle_buf.least_margin({})


def write_cases(folder, worst):
    # the two-pole case (51.9 degrees) everywhere, and a third pole that costs margin at one case
    data = read_wrdata(CASES / "loopbreak_two_pole.txt")
    freq, loop = data[:, 0], data[:, 1] + 1j * data[:, 2]
    for state in idle_buf.STATES:
        for level in idle_buf.LEVELS:
            gain = loop / (1 + 1j * freq / 20e6) if (state, level) == worst else loop
            rows = np.column_stack([freq, gain.real, gain.imag])
            np.savetxt(folder / f"loop_{state}_{level}.txt", rows)


@pytest.mark.parametrize("worst", [("idle", "0.35"), ("off", "0.75")])
def test_main_reports_the_least(tmp_path, monkeypatch, capsys, worst):
    write_cases(tmp_path, worst)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    idle_buf.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst_tag = f"{worst[0]}_{worst[1].replace('0.', '0')}"
    assert float(lines["pm_deg"]) == pytest.approx(float(lines[f"pm_{worst_tag}_deg"]))
    assert 25 < float(lines["pm_deg"]) < 45
    assert float(lines["pm_up_055_deg"]) == pytest.approx(51.9, abs=0.5)


def test_missing_or_garbled_case_raises(tmp_path, monkeypatch):
    write_cases(tmp_path, ("idle", "0.35"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "loop_dn_0.55.txt").unlink()
    with pytest.raises(OSError):
        idle_buf.main()
    (tmp_path / "loop_dn_0.55.txt").write_text((CASES / "loopbreak_garbled.txt").read_text())
    with pytest.raises(ValueError):
        idle_buf.main()
