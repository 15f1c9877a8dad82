"""Crossings table collector"""

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "crossings"))

import collect  # noqa: E402


def rows():
    return collect.read_config(CASES / "small.toml", ROOT)[0]


def table(text, tmp_path):
    log = tmp_path / "amp.log"
    log.write_text(text)
    _, runs = collect.read_log(log)
    return collect.collect(runs, rows())["amp"]


def good_log():
    return (CASES / "amp.log").read_text()


def test_included_rows_are_read():
    found, corners = collect.read_config(CASES / "small.toml", ROOT)
    assert [row["name"] for row in found] == ["gain", "swing", "swing_stretch", "current", "output_level"]
    assert [corner["name"] for corner in corners] == ["cold", "hot"]


def test_known_cells_and_status(tmp_path):
    lines = table(good_log(), tmp_path)["lines"]
    gain = lines[("level=0.4", "gain_db", "gain")]
    assert gain["cells"] == {"cold": ("70.5", "pass"), "hot": ("55.25 (miss)", "miss")}
    assert collect.status(gain, ["cold", "hot"]) == "miss at hot"
    swing = lines[("level=0.4", "swing_mv", "swing")]
    assert swing["cells"]["hot"] == ("-2.5 (miss)", "miss")
    assert lines[("level=0.8", "idd_ua", "current")]["cells"]["hot"] == ("52", "pass")


def test_row_applies_only_at_its_levels(tmp_path):
    lines = table(good_log(), tmp_path)["lines"]
    assert ("level=0.8", "swing_mv", "swing") not in lines
    unbound = lines[("level=0.8", "swing_mv", "")]
    assert collect.status(unbound, ["cold", "hot"]) == "reported"


def test_row_without_bounds_is_reported(tmp_path):
    line = table(good_log(), tmp_path)["lines"][("level=0.4", "out_v", "output_level")]
    assert line["cells"]["hot"] == ("0.61", "reported")
    assert collect.status(line, ["cold", "hot"]) == "reported"


def test_stretch_row_stands_apart(tmp_path):
    lines = table(good_log(), tmp_path)["lines"]
    stretch = lines[("level=0.4", "swing_mv", "swing_stretch")]
    assert collect.status(stretch, ["cold", "hot"]) == "miss at cold, hot (stretch)"


def test_negative_value_misses_lone_max(tmp_path):
    lines = table(good_log(), tmp_path)["lines"]
    assert lines[("level=0.4", "idd_ua", "current")]["cells"]["hot"][1] == "miss"


def test_range_is_judged_at_both_ends_in_either_order():
    assert collect.read_value("61.5..65") == (61.5, 65.0, "61.5 to 65")
    assert collect.read_value("65..61.5") == (61.5, 65.0, "61.5 to 65")
    assert not collect.within(collect.read_value("59.5..66"), 60.0, None)
    assert not collect.within(collect.read_value("66..59.5"), 60.0, None)
    assert not collect.within(collect.read_value("1..2.5"), None, 2.0)
    assert not collect.within(collect.read_value("2.5..1"), None, 2.0)


def test_miss_found_at_first_or_last_crossing(tmp_path):
    text = good_log().replace("amp cold level=0.4: gain_db=70.5", "amp cold level=0.4: gain_db=50.5")
    text = text.replace("amp hot level=0.4: gain_db=55.25", "amp hot level=0.4: gain_db=75.25")
    gain = table(text, tmp_path)["lines"][("level=0.4", "gain_db", "gain")]
    assert collect.status(gain, ["cold", "hot"]) == "miss at cold"


def test_failed_run_marks_every_figure(tmp_path):
    text = good_log().replace(
        "amp hot level=0.8: gain_db=59.5..66, swing_mv=0.5, idd_ua=52, out_v=0.81",
        "amp hot level=0.8: ngspice: Error: timestep too small; see build/x/run.log")
    lines = table(text, tmp_path)["lines"]
    for key in [("level=0.8", "gain_db", "gain"), ("level=0.8", "out_v", "output_level")]:
        assert lines[key]["cells"]["hot"] == ("run failed", "failed")
        assert collect.status(lines[key], ["cold", "hot"]) == "failed at hot"


def test_garbled_figure_fails(tmp_path):
    text = good_log().replace("swing_mv=3,", "swing_mv=3.x1,")
    line = table(text, tmp_path)["lines"][("level=0.8", "swing_mv", "")]
    assert line["cells"]["cold"] == ("none", "failed")


def test_figure_missing_at_one_crossing_fails(tmp_path):
    text = good_log().replace(" idd_ua=44.9,", "")
    line = table(text, tmp_path)["lines"][("level=0.8", "idd_ua", "current")]
    assert line["cells"]["cold"] == ("not printed", "failed")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Not a sign-off.", "Traceback"),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("amp hot level=0.8:", "xamp hot level=0.8:"),
    lambda text: text.replace("out_v=0.81", "out_v=0.81 and 2 more"),
    lambda text: text.replace("amp hot level=0.8:", "amp hot level=0.8 mismatch:"),
    lambda text: "",
])
def test_broken_log_is_refused(tmp_path, change):
    log = tmp_path / "amp.log"
    log.write_text(change(good_log()))
    with pytest.raises(collect.CollectError):
        collect.read_log(log)


def run_script(logs, output):
    return subprocess.run([sys.executable, str(ROOT / "crossings" / "collect.py"), str(logs), str(output)],
                          capture_output=True, text=True, cwd=ROOT)


def test_script_writes_table(tmp_path):
    output = tmp_path / "table.rst"
    done = run_script(CASES, output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.startswith(".. Generated by crossings/collect.py")
    assert "Made by make crossings on the schematic" in text
    assert '"level=0.4", "gain_db", "gain", "at least 60 dB", "70.5", "55.25 (miss)", "miss at hot"' in text


def test_script_fails_without_logs(tmp_path):
    done = run_script(tmp_path, tmp_path / "table.rst")
    assert done.returncode == 1
    assert not (tmp_path / "table.rst").exists()


def test_script_fails_on_unknown_corner(tmp_path):
    (tmp_path / "amp.log").write_text(good_log().replace("hot", "warm"))
    done = run_script(tmp_path, tmp_path / "table.rst")
    assert done.returncode == 1
    assert "no corner warm" in done.stderr


def test_failed_run_listed_once_among_misses(tmp_path):
    log = tmp_path / "amp.log"
    log.write_text(good_log().replace(
        "amp hot level=0.8: gain_db=59.5..66, swing_mv=0.5, idd_ua=52, out_v=0.81",
        "amp hot level=0.8: ngspice: Error: timestep too small; see build/x/run.log"))
    _, runs = collect.read_log(log)
    _, corners = collect.read_config(CASES / "small.toml", ROOT)
    text = collect.render(runs, collect.collect(runs, rows()), corners, "Made here.")
    misses = text.split("Misses")[1].split("\namp\n")[0]
    assert misses.count("run failed") == 1
    assert '"run failed: ngspice: Error: timestep too small"' in misses
    assert misses.count("(miss)") == 3
