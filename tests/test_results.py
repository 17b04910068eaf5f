import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "results"

loader = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(loader)
loader.loader.exec_module(results)

SPECS = {
    "function_corners": {"name": "function_corners", "figure": "channel.interval_15ns_raw_codes",
                         "min": 384, "max": 497, "unit": "codes"},
    "window_charge": {"name": "window_charge", "figure": "window_charge.zero_error_lsb", "max": 0.5, "unit": "LSB"},
    "model_agreement": {"name": "model_agreement", "figure": "model.full_code_error_lsb", "max": 3, "unit": "LSB"},
    "dnl": {"name": "dnl", "figure": "linearity.dnl_lsb", "max": 0.9, "unit": "LSB", "samples": 10},
}
DRAWN = {"channel": ["charge_cell", "boost_amp"], "window_charge": ["charge_cell"]}


def kept(*names):
    runs = []
    for run in names:
        label, benches, values, netlists = results.read_kept(CASES / f"{run}.csv")
        runs.append((run, label, benches, values, netlists))
    return runs


def row(name, runs=None):
    return results.row_of(name, SPECS[name], kept("ci", "bench_model") if runs is None else runs, DRAWN)


def test_known_values_give_the_known_datasheet_row():
    lines = results.rst_rows("Rows", [row("function_corners")])
    assert "\n".join(lines[-11:-1]) == "\n".join([
        "   * - ``function_corners``",
        "     - 384 to 497 codes",
        "     - 436",
        "     - 396",
        "     - 380 (unmet)",
        "     - 484",
        "     -",
        "     - schematic, charge_cell and boost_amp extracted",
        "     - CI abc1234",
        "     - unmet at ss_cold",
    ])


def test_known_values_give_the_known_readme_line():
    assert results.readme_rows([row("function_corners")])[-1] == (
        "| function_corners (384 to 497 codes) | 436, 396, 380 (unmet), 484 "
        "| schematic, charge_cell and boost_amp extracted | CI abc1234 | unmet at ss_cold |")


def test_unmet_supply_run_is_marked_and_named_worst():
    entry = row("window_charge")
    assert entry.others == "0.12 to 0.31 over 2 runs, worst tt vdd=3.0"
    assert entry.status == "met"
    over = {**SPECS["window_charge"], "max": 0.2}
    entry = results.row_of("window_charge", over, kept("ci"), DRAWN)
    assert entry.status == "unmet at tt vdd=3.0"


def test_missing_row_reads_not_measured():
    entry = row("dnl")
    assert entry.status == "not measured"
    assert entry.netlist == "" and entry.run == ""
    assert "| dnl (at most 0.9 LSB) | not measured |  |  | not measured |" in results.readme_rows([entry])


def test_ci_run_goes_before_a_bench_run_and_the_bench_run_fills_the_rest():
    assert row("function_corners").corners["tt"] == "436"
    entry = row("model_agreement")
    assert entry.corners == {"tt": "1"}
    assert entry.run == "model def5678"
    assert entry.netlist == "model against transistors"


@pytest.mark.parametrize("values", [{"low": 1.5, "high": 3.0}, {"high": 3.0, "low": 1.5}])
def test_worst_of_a_lower_limit_is_the_smallest(values):
    assert results.worst({"min": 1}, values) == "low"


@pytest.mark.parametrize("values", [{"low": 0.1, "high": 0.3}, {"high": 0.3, "low": 0.1}])
def test_worst_of_an_upper_limit_is_the_largest(values):
    assert results.worst({"max": 0.5}, values) == "high"


@pytest.mark.parametrize("values", [{"plus": 3.5, "minus": -4.0}, {"minus": -4.0, "plus": 3.5}])
def test_worst_of_a_window_is_nearest_either_end(values):
    assert results.worst({"min": -5, "max": 5}, values) == "minus"


def test_kept_file_without_its_label_lines_fails(tmp_path):
    garbled = tmp_path / "ci.csv"
    garbled.write_text("row,where,value,unit,netlist\nfunction_corners,tt,436.0,codes,schematic\n")
    with pytest.raises(SystemExit):
        results.read_kept(garbled)


def test_readme_rows_go_between_the_markers_and_a_missing_marker_fails():
    text = f"head\n{results.README_START}\nold\n{results.README_END}\ntail\n"
    assert results.fill_readme(text, ["new"]) == f"head\n{results.README_START}\nnew\n{results.README_END}\ntail\n"
    with pytest.raises(SystemExit):
        results.fill_readme("head\nold\ntail\n", ["new"])


def test_drawn_blocks_follow_the_bench_cells_and_decks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "top.sp").write_text("* top\n.include $ROOT/analog/rowtick.spice\n")
    (tmp_path / "amp.sp").write_text("* amp\nxamp a b boost_amp\n")
    (tmp_path / "setup.toml").write_text(
        '[[cell]]\nname = "charge_cell"\nlayout = "a.gds"\n[[cell]]\nname = "boost_amp"\nlayout = "b.gds"\n'
        '[[bench]]\nname = "top"\ndeck = "top.sp"\n[[bench]]\nname = "amp"\ndeck = "amp.sp"\n'
        '[[bench]]\nname = "kick"\ncommand = "x"\ncell = ["cdac", "comparator"]\n')
    assert results.drawn_blocks("setup.toml") == {"top": ["charge_cell", "boost_amp"], "amp": ["boost_amp"], "kick": []}


def test_cornerless_row_drops_its_corner_in_the_readme():
    entry = results.row_of("model_agreement", SPECS["model_agreement"], kept("bench_model"), DRAWN, {"model"})
    assert results.readme_rows([entry])[-1] == (
        "| model_agreement (at most 3 LSB) | 1 | model against transistors | model def5678 | met |")


def test_rst_cells_escape_markup():
    assert results.rst_cell("a*b `c` d|e rows_ f_g") == "a\\*b \\`c\\` d\\|e rows\\_ f_g"
