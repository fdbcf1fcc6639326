"""The conventional row's report from the sweep, the ideal row's windows and the noise table."""
import csv

import pytest

from otadi.study import conventional, fit

RAMPS = (10.0, 20.0, 50.0, 100.0, 200.0)


def write(folder, splitter="5", window=("10", "200")):
    lines = [",".join(fit.HEADER)]
    for corner in ("typ", "slow"):
        for wave in fit.WAVES:
            for full in RAMPS:
                energy = 1000.0 / full
                lines.append(f"adamp_x4,{corner},{wave},2,0,{full:g},{energy:.9g},0,0,{energy:.9g}")
        (folder / f"adamp_x4_{corner}_2pF.csv").write_text("\n".join(line for line in lines
                                                                       if line.startswith(("cell", f"adamp_x4,{corner}"))) + "\n")
    slopes = ["cell,corner,wave,coupling,first_ns,last_ns"]
    slopes += [f"adamp_x4,{corner},{wave},0,{window[0]},{window[1]}" for corner in ("typ", "slow") for wave in fit.WAVES]
    (folder / "slopes.csv").write_text("\n".join(slopes) + "\n")
    noise = ["driver,corner," + conventional.ACTIVITY_COLUMN]
    noise += [f"adamp_x4,{corner},{splitter}" for corner in ("typ", "slow")]
    (folder / "noise.csv").write_text("\n".join(noise) + "\n")


def test_splitter_energy_added_to_every_point(tmp_path, capsys):
    write(tmp_path)
    assert conventional.main(["--out", str(tmp_path)]) == 0
    table = list(csv.DictReader((tmp_path / "conventional.csv").read_text().splitlines()))
    assert len(table) == 2 * 2 * len(RAMPS)
    for row in table:
        assert float(row["total_fj"]) == pytest.approx(1000.0 / float(row["ramp_ns"]) + 5.0, rel=1e-5)
    # 1000/T + 5 flattens: the slope over 10 to 200 ns lies between the driver's -1 and 0
    slopes = [float(line.split("slope ")[1].split()[0]) for line in capsys.readouterr().out.splitlines()
              if "slope" in line]
    assert len(slopes) == 4 and all(-1 < slope < -0.5 for slope in slopes)


@pytest.mark.parametrize("splitter", ["0", "-1", "x", "nan"])
def test_bad_splitter_energy_fails(tmp_path, capsys, splitter):
    write(tmp_path, splitter=splitter)
    assert conventional.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("conventional: ")
    assert not (tmp_path / "conventional.csv").exists()


@pytest.mark.parametrize("name", ["noise.csv", "slopes.csv", "adamp_x4_slow_2pF.csv"])
def test_missing_input_fails(tmp_path, capsys, name):
    write(tmp_path)
    (tmp_path / name).unlink()
    assert conventional.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / "conventional.csv").exists()


def test_no_window_is_said(tmp_path, capsys):
    write(tmp_path, window=("", ""))
    assert conventional.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.count("no window in the ideal row") == 4
