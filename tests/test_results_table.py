import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results_table", ROOT / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def rows_of(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def make_table(values="values.csv"):
    config = results_table.read_config("tests/cases/results/channel.toml", ROOT)
    found = results_table.read_values(CASES / values)
    held = results_table.read_pending(CASES / "pending", "channel")
    return results_table.table(config, found, held, "schematic")


def test_rows_come_in_order_with_the_included_limits_first():
    names = list(rows_of(make_table()))
    assert names == ["error", "margin", "ratio", "model", "settled", "ripple"]


def test_corner_columns_and_missed_cells():
    error = rows_of(make_table())["error"]
    assert error[1] == "at most 0.5 K"
    assert error[2:6] == ["0.31", "0.52 *", "0.12", "0.45"]
    assert error[-1].startswith("missed, pending")


def test_other_corners_give_their_worst_whichever_comes_first(tmp_path):
    error = rows_of(make_table())["error"]
    assert error[6] == "0.74 * (ss_cold_1v98)"
    swapped = (CASES / "values.csv").read_text().replace("ff_hot_1v62,0.61", "ff_hot_1v62,0.94")
    path = tmp_path / "values.csv"
    path.write_text(swapped)
    found = results_table.read_values(path)
    config = results_table.read_config("tests/cases/results/channel.toml", ROOT)
    text = results_table.table(config, found, {"error", "model"}, "schematic")
    assert rows_of(text)["error"][6] == "0.94 * (ff_hot_1v62)"


def test_a_lower_limit_and_a_band():
    rows = rows_of(make_table())
    assert rows["margin"][1] == "at least 60 deg"
    assert rows["margin"][-1] == "met |"
    assert rows["ratio"][1] == "7.92 to 8.08"
    assert rows["ratio"][2:6] == ["8.01", "7.95", "8.07", "7.93"]


def test_worst_of_a_band_is_the_furthest_from_its_middle():
    band = {"min": 7.92, "max": 8.08}
    assert results_table.worst(band, [8.01, 7.93, 8.06]) == 7.93
    assert results_table.worst(band, [8.06, 7.95]) == 8.06
    assert results_table.worst({"min": 60}, [72.5, 61.2]) == 61.2
    assert results_table.worst({"max": 0.5}, [0.1, 0.3]) == 0.3


def test_a_pending_row_with_no_value_is_not_built():
    model = rows_of(make_table())["model"]
    assert model[-1] == "pending, not built |"


def test_pending_rows_of_other_configurations_are_ignored():
    held = results_table.read_pending(CASES / "pending", "channel")
    assert held == {"error", "model", "settled"}


def test_a_corner_with_no_value_misses():
    settled = rows_of(make_table())["settled"]
    assert settled[2:6] == ["0.001", "no value *", "no value *", "0.002"]
    assert settled[-1] == "missed, pending |"


def test_a_row_at_fewer_corners_leaves_the_others_blank():
    ripple = rows_of(make_table())["ripple"]
    assert ripple[2:6] == ["0.045", "", "", ""]
    assert ripple[-1] == "met |"


def test_a_corner_with_no_value_misses_when_not_pending():
    config = results_table.read_config("tests/cases/results/channel.toml", ROOT)
    found = results_table.read_values(CASES / "values.csv")
    text = results_table.table(config, found, {"error", "model"}, "schematic")
    assert rows_of(text)["settled"][-1] == "missed |"


def test_a_row_with_no_value_that_is_not_pending_fails():
    config = results_table.read_config("tests/cases/results/channel.toml", ROOT)
    found = results_table.read_values(CASES / "values.csv")
    with pytest.raises(ValueError):
        results_table.table(config, found, {"error"}, "schematic")


@pytest.mark.parametrize("name", ["garbled.csv", "unreadable.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(ValueError):
        results_table.read_values(CASES / name)


def core_table(held):
    config = results_table.read_config("tests/cases/results/core.toml", ROOT)
    corners = results_table.read_corners("tests/cases/results/core.toml", ROOT)
    found = results_table.read_values(CASES / "core_values.csv")
    return rows_of(results_table.table(config, found, held, "extracted", corners))


def test_corners_come_from_the_configuration():
    assert results_table.read_corners("tests/cases/results/core.toml", ROOT) == ["tt", "ss_cold", "ff_hot"]
    assert results_table.read_corners("tests/cases/results/channel.toml", ROOT) == []


def test_a_corner_that_the_configuration_lacks_stays_blank():
    margin = core_table(set())["margin"]
    assert margin[2:6] == ["74.25", "77.72", "", "71.34"]
    assert margin[-1] == "met |"


def test_a_configured_corner_with_no_value_misses():
    fit = core_table({"fit"})["fit"]
    assert fit[2:6] == ["0.0986 *", "no value *", "", "0.0265"]
    assert fit[-1] == "missed, pending |"


def test_a_stretch_row_with_no_value_is_listed_without_pending():
    stretch = core_table(set())["fit_stretch"]
    assert stretch[-1] == "stretch, no value |"


def test_a_statistic_over_samples_sits_in_its_corner():
    spread = core_table(set())["spread"]
    assert spread[1] == "at most 0.003333 mV/K, sigma/mean"
    assert spread[2:6] == ["0.001997", "", "", ""]
    assert spread[-1] == "met |"


def test_a_row_under_conditions_takes_each_corner_from_its_where():
    agreement = core_table(set())["agreement"]
    assert agreement[2:6] == ["0.0299", "0.25 *", "", "0.0807"]
    assert agreement[-1] == "missed |"


def test_several_conditions_at_a_corner_give_their_worst_in_either_order():
    swing = core_table(set())["swing"]
    # tt lists its worse value last and ss_cold lists it first
    assert swing[2:6] == ["398.2 *", "401.5", "", "450"]
    assert swing[-1] == "missed |"


def test_a_where_with_no_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfit,,0.01,K,extracted\n")
    with pytest.raises(ValueError):
        results_table.read_values(path)


def test_a_bench_can_carry_its_own_netlist_label():
    config = results_table.read_config("tests/cases/results/core.toml", ROOT)
    found = results_table.read_values(CASES / "core_values.csv")
    rows = rows_of(results_table.table(config, found, set(), "extracted", ["tt", "ss_cold", "ff_hot"],
                                       {"model": "model"}))
    assert rows["agreement"][-2] == "model"
    assert rows["margin"][-2] == "extracted"


def test_a_label_without_its_bench_is_refused():
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", "signoff/isoblank.toml", "build", "signoff/pending",
                            "schematic", "model"])


def crossing_table(held):
    config = results_table.read_config("tests/cases/results/crossing.toml", ROOT)
    corners = results_table.read_corners("tests/cases/results/crossing.toml", ROOT)
    found = results_table.read_values(CASES / "crossing_values.csv")
    return rows_of(results_table.table(config, found, held, "extracted", corners))


def test_a_crossing_with_no_value_misses_in_the_other_column():
    settled = crossing_table({"settled"})["settled"]
    assert settled[2:6] == ["0.0001", "0.0002", "0.0003", "0.0004"]
    assert settled[6] == "no value * (ff_hot_1v62)"
    assert settled[-1] == "missed, pending |"
    assert crossing_table(set())["settled"][-1] == "missed |"


def test_a_crossing_with_a_value_is_shown_with_its_name():
    error = crossing_table({"settled"})["error"]
    assert error[6] == "0.31 (ff_hot_1v62)"
    assert error[-1] == "met |"
