import math

import pytest

from conftest import stub

from otadi import ngspice
from otadi.ngspice import NgspiceError

NAMES = ("r_avg", "r_peak")
VALUES = "r_avg = 561.2\nr_peak = 1.39E+03\n"


# Deck templating

def test_render_fills_text_and_numbers():
    deck = ngspice.render("Vdd vdd 0 {{vdd}}\n.temp {{temp}}\n.lib x {{section}}\n",
                          {"vdd": "1.2", "temp": -40, "section": "mos_tt"})
    assert deck == "Vdd vdd 0 1.2\n.temp -40\n.lib x mos_tt\n"


def test_render_keeps_single_braces():
    assert ngspice.render("R1 a b {2*{{r}}}\n", {"r": "1k"}) == "R1 a b {2*1k}\n"


def test_render_missing_value_fails():
    with pytest.raises(NgspiceError, match="without a value: vdd"):
        ngspice.render("Vdd vdd 0 {{vdd}}\n.temp {{temp}}\n", {"temp": "25"})


def test_render_unused_value_fails():
    with pytest.raises(NgspiceError, match="does not use: vmid"):
        ngspice.render("Vdd vdd 0 {{vdd}}\n", {"vdd": "1.2", "vmid": "0.6"})


@pytest.mark.parametrize("template", ["{{ vdd }}", "{{vdd}", "{vdd}}", "{{v-dd}}", "{{}}"])
def test_render_malformed_placeholder_fails(template):
    with pytest.raises(NgspiceError, match="malformed"):
        ngspice.render(f"Vdd vdd 0 {template}\n", {})


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True])
def test_render_value_neither_text_nor_number_fails(value):
    with pytest.raises(NgspiceError, match="vdd"):
        ngspice.render("Vdd vdd 0 {{vdd}}\n", {"vdd": value})


# Kit lookup

def test_kit_found(fake_kit):
    assert ngspice.kit() == fake_kit


@pytest.mark.parametrize("root", [None, ""])
def test_kit_without_pdk_root_fails(root, monkeypatch):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.kit()


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="no kit ihp-sg13g2 under PDK_ROOT"):
        ngspice.kit()


@pytest.mark.parametrize("part", [ngspice.SPICEINIT, ngspice.MODELS])
def test_kit_file_missing_fails(fake_kit, part):
    (fake_kit / part).unlink()
    with pytest.raises(NgspiceError, match=f"kit file .*{part.name} is missing"):
        ngspice.kit()


# Running

@pytest.fixture
def bench(tmp_path):
    path = tmp_path / "bench.cir"
    path.write_text("* bench\n.include cell.spice\nVdd vdd 0 {{vdd}}\n.end\n")
    return path


def test_run_writes_folder_and_reads_values(fake_kit, tmp_path, bench):
    folder = tmp_path / "runs" / "tgate_dc-adamp_x1-typ"
    folder.mkdir(parents=True)
    (folder / "stale.txt").write_text("r_avg = 2\n")
    body = f"echo \"$@ $PDK $PDK_ROOT $OMP_NUM_THREADS\" > called.txt\nprintf '{VALUES}'"
    values = ngspice.run(folder, bench, {"vdd": "1.2"}, NAMES, {"cell.spice": "* cell\n"},
                         command=stub(tmp_path, body))
    assert values == {"r_avg": 561.2, "r_peak": 1390.0}
    assert not (folder / "stale.txt").exists()
    assert (folder / "called.txt").read_text().split() == [
        "-b", "deck.cir", "ihp-sg13g2", str(fake_kit.parent), "1"]
    assert (folder / "deck.cir").read_text() == "* bench\n.include cell.spice\nVdd vdd 0 1.2\n.end\n"
    assert (folder / "cell.spice").read_text() == "* cell\n"
    assert (folder / ".spiceinit").read_text() == "* spiceinit\n"
    assert "r_peak = 1.39E+03" in (folder / ngspice.LOG).read_text()


def test_run_exit_status_fails(fake_kit, tmp_path, bench):
    with pytest.raises(NgspiceError, match="run: ngspice exited with status 1"):
        ngspice.run(tmp_path / "run", bench, {"vdd": "1.2"}, NAMES,
                    command=stub(tmp_path, f"printf '{VALUES}'; exit 1"))


@pytest.mark.parametrize("body", [
    "echo 'Error: measure  m_avg  when(WHEN) : out of interval'",
    "echo 'Error: measure  m_avg  when(WHEN) : out of interval' >&2",
    "echo ' meas tran m_bounce max v(y_n) failed!'",
])
def test_run_failure_line_fails(fake_kit, tmp_path, bench, body):
    with pytest.raises(NgspiceError, match="ngspice reported"):
        ngspice.run(tmp_path / "run", bench, {"vdd": "1.2"}, NAMES,
                    command=stub(tmp_path, f"printf '{VALUES}'\n{body}"))


def test_run_missing_output_fails(fake_kit, tmp_path, bench):
    with pytest.raises(NgspiceError, match="run: missing output r_avg"):
        ngspice.run(tmp_path / "run", bench, {"vdd": "1.2"}, NAMES, command=stub(tmp_path, "exit 0"))


def test_run_absent_ngspice_fails(fake_kit, tmp_path, bench):
    with pytest.raises(NgspiceError, match="cannot start"):
        ngspice.run(tmp_path / "run", bench, {"vdd": "1.2"}, NAMES, command=str(tmp_path / "absent"))


def test_run_unfilled_deck_fails(fake_kit, tmp_path, bench):
    with pytest.raises(NgspiceError, match="run: deck placeholders without a value: vdd"):
        ngspice.run(tmp_path / "run", bench, {}, NAMES, command=stub(tmp_path, f"printf '{VALUES}'"))


def test_run_missing_bench_fails(fake_kit, tmp_path):
    with pytest.raises(NgspiceError, match="run: .*nobench.cir"):
        ngspice.run(tmp_path / "run", tmp_path / "nobench.cir", {}, NAMES,
                    command=stub(tmp_path, f"printf '{VALUES}'"))


def test_run_without_kit_fails(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="no kit"):
        ngspice.run(tmp_path / "run", bench, {"vdd": "1.2"}, NAMES,
                    command=stub(tmp_path, f"printf '{VALUES}'"))
    assert not (tmp_path / "run").exists()


def divider(tmp_path, at):
    path = tmp_path / "divider.cir"
    path.write_text("* divider\nV1 a 0 {{v}}\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\n"
                    f"dc V1 0 {{{{v}}}} 0.5\nmeas dc v_b find v(b) at={at}\necho \"v_b = $&v_b\"\n.endc\n.end\n")
    return path


def test_run_on_the_kit(tmp_path):
    # 1 V over 1 k and 3 k gives 0.75 V, and the meas report line of the same name is skipped.
    values = ngspice.run(tmp_path / "run", divider(tmp_path, 1), {"v": 1}, ("v_b",))
    assert values == {"v_b": pytest.approx(0.75, rel=1e-6)}
    assert "v_b                 =  7.5" in (tmp_path / "run" / ngspice.LOG).read_text()


def test_run_on_the_kit_failed_measure_fails(tmp_path):
    # ngspice exits with status 0 on a failed meas, so only its messages show the failure.
    with pytest.raises(NgspiceError, match="ngspice reported: Error: measure  v_b"):
        ngspice.run(tmp_path / "run", divider(tmp_path, 5), {"v": 1}, ("v_b",))


# Output parsing

def test_parse_reads_values():
    text = "Circuit: * deck\nm_avg = 5.6e+02 from= 0\n" + VALUES
    assert ngspice.parse(text, NAMES) == {"r_avg": 561.2, "r_peak": 1390.0}


def test_parse_skips_measure_report_of_the_same_name():
    text = ("r_avg               =  5.612000e+02 from=  -1.000000e+99 to=  1.200000e+00\n"
            "r_peak              =  -1.390000e+03 at=  5.900000e-01\n" + VALUES)
    assert ngspice.parse(text, NAMES) == {"r_avg": 561.2, "r_peak": 1390.0}


def test_parse_missing_value_fails():
    with pytest.raises(NgspiceError, match="missing output r_peak"):
        ngspice.parse("r_avg = 561.2\n", NAMES)


def test_parse_empty_output_fails():
    with pytest.raises(NgspiceError, match="missing output r_avg"):
        ngspice.parse("", NAMES)


def test_parse_repeated_value_fails():
    with pytest.raises(NgspiceError, match="r_avg printed 2 times"):
        ngspice.parse("r_avg = 561.2\nr_avg = 561.2\nr_peak = 1.0\n", NAMES)


@pytest.mark.parametrize("value", ["5.6e+0x2", "1.2.3", "$&m_avg", "1_000", "0x10", "561ohm"])
def test_parse_non_numeric_value_fails(value):
    with pytest.raises(NgspiceError, match="not a number"):
        ngspice.parse(f"r_avg = {value}\nr_peak = 1.0\n", NAMES)


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "Infinity"])
def test_parse_nan_or_inf_fails(value):
    with pytest.raises(NgspiceError, match="not a number"):
        ngspice.parse(f"r_avg = {value}\nr_peak = 1.0\n", NAMES)


def test_parse_overflow_fails():
    with pytest.raises(NgspiceError, match="not finite"):
        ngspice.parse("r_avg = 1e999\nr_peak = 1.0\n", NAMES)


@pytest.mark.parametrize("line", ["r_avg = ", "r_avg = 561.2 ohm", "r_avg=561.2", "r_avg  = 561.2", " r_avg = 561.2",
                                  "r_avg: 561.2"])
def test_parse_garbled_line_fails(line):
    with pytest.raises(NgspiceError, match="garbled"):
        ngspice.parse(f"{line}\nr_avg = 561.2\nr_peak = 1.0\n", NAMES)


@pytest.mark.parametrize("line", [
    "Error: measure  m_avg  when(WHEN) : out of interval",
    "ERROR: no such vector v(yn)",
    "doAnalyses: TRAN:  Timestep too small; simulation failed",
    " meas tran m_bounce max v(y_n) failed!",
])
def test_parse_failure_line_fails(line):
    with pytest.raises(NgspiceError, match="ngspice reported"):
        ngspice.parse(f"{line}\n{VALUES}", NAMES)


def test_parse_without_names_fails():
    with pytest.raises(NgspiceError, match="no output names"):
        ngspice.parse(VALUES, ())
