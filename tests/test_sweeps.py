import pytest

from hohvik.sweeps import SweepError, collect, read_figures, summarise, worst


def write_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                   "tsen_low            =  9.159756e-08\nlow_margin_mv = 3.5080380000e+02\n")
    assert read_figures(log) == {"tsen_low": pytest.approx(9.159756e-08), "low_margin_mv": pytest.approx(350.8038)}


def test_missing_log_fails(tmp_path):
    with pytest.raises(SweepError):
        read_figures(tmp_path / "run.log")


@pytest.mark.parametrize("text", ["low_margin_mv = 3.5.0\n", "low_margin_mv = nan\n", "settle_ns = -inf\n"])
def test_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SweepError):
        read_figures(log)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_margin_is_the_smaller_in_either_order(order):
    values = {1: 212.5, 2: 180.25}
    runs = {f"sample_{i}": {"low_margin_mv": values[i]} for i in order}
    assert worst(runs, "low_margin_mv") == (180.25, "sample_2")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_settle_time_is_the_larger_in_either_order(order):
    values = {1: 12.0, 2: 24.0}
    runs = {f"sample_{i}": {"settle_ns": values[i]} for i in order}
    assert worst(runs, "settle_ns") == (24.0, "sample_2")


def test_unknown_direction_and_absent_figure_fail():
    with pytest.raises(SweepError):
        worst({"a": {"trip_mv": 1.0}}, "trip_mv")
    with pytest.raises(SweepError):
        worst({"a": {}}, "low_margin_mv")


def test_failed_run_is_counted(tmp_path):
    write_run(tmp_path, "column", "ss_cold_sample_1", "low_margin_mv = 300\n")
    write_run(tmp_path, "column", "ss_cold_sample_2", "doAnalyses: TRAN:  Timestep too small\n")
    rows, failed = summarise("column_300_ss_cold", collect(tmp_path, "column"))
    assert failed == ["ss_cold_sample_2"]
    assert rows == [("column_300_ss_cold", "low_margin_mv", "300", "ss_cold_sample_1", "1 of 2")]


def test_operating_point_found_by_the_fallback_is_a_run(tmp_path):
    write_run(tmp_path, "column", "sf_cold_sample_1",
              "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
              "Note: Transient op finished successfully\nlow_margin_mv = 300\n")
    rows, failed = summarise("column_300_sf_cold", collect(tmp_path, "column"))
    assert failed == []
    assert rows == [("column_300_sf_cold", "low_margin_mv", "300", "sf_cold_sample_1", "1 of 1")]


def test_failed_measure_is_counted(tmp_path):
    write_run(tmp_path, "column", "sf_cold_sample_1", "low_margin_mv = 300\n")
    write_run(tmp_path, "column", "sf_cold_sample_2",
              " meas dc trip find v(rbl) when v(xdut.xcol.xsense.so)=vexprint2 failed!\n"
              "low_margin_mv = 280\n")
    rows, failed = summarise("column_300_sf_cold", collect(tmp_path, "column"))
    assert failed == ["sf_cold_sample_2"]


def test_error_line_is_counted(tmp_path):
    write_run(tmp_path, "column", "sf_cold_sample_1", "low_margin_mv = 300\n")
    write_run(tmp_path, "column", "sf_cold_sample_2",
              "Error: The operating point could not be simulated successfully.\nlow_margin_mv = 280\n")
    rows, failed = summarise("column_300_sf_cold", collect(tmp_path, "column"))
    assert failed == ["sf_cold_sample_2"]


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SweepError):
        collect(tmp_path, "column")


def test_post_script_figures_are_read(tmp_path):
    write_run(tmp_path, "skew", "ff_hot", "tsen_low = 1e-9\n")
    (tmp_path / "spec" / "skew" / "ff_hot" / "post.log").write_text("bit_errors = 2\n")
    assert collect(tmp_path, "skew") == {"ff_hot": {"tsen_low": 1e-9, "bit_errors": 2.0}}


def test_run_that_stopped_after_a_figure_is_counted(tmp_path):
    # The trip point is printed before the transient, which then stops.
    write_run(tmp_path, "column", "sf_cold_sample_1", "trip_mv = 473.1\nlow_margin_mv = 280\n")
    write_run(tmp_path, "column", "sf_cold_sample_2",
              "trip_mv = 470.2\ndoAnalyses: TRAN:  Timestep too small; time = 4.1e-08\n")
    rows, failed = summarise("column_300_sf_cold", collect(tmp_path, "column"))
    assert failed == ["sf_cold_sample_2"]
    assert rows == [("column_300_sf_cold", "low_margin_mv", "280", "sf_cold_sample_1", "1 of 2")]


def test_failed_post_script_is_counted(tmp_path):
    write_run(tmp_path, "write", "ff_hot_sample_1", "No. of Data Rows : 941\n")
    (tmp_path / "spec/write/ff_hot_sample_1/post.log").write_text("write_margin_mv = 380.5\n")
    write_run(tmp_path, "write", "ff_hot_sample_2", "No. of Data Rows : 941\n")
    (tmp_path / "spec/write/ff_hot_sample_2/post.log").write_text(
        "write_trip: the cell flips at 1.2 ns, before the sweep starts\n")
    rows, failed = summarise("write_300_ff_hot", collect(tmp_path, "write"))
    assert failed == ["ff_hot_sample_2"]
    assert rows == [("write_300_ff_hot", "write_margin_mv", "380.5", "ff_hot_sample_1", "1 of 2")]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_latch_slack_is_the_smaller_in_either_order(order):
    values = {1: 137.6, 2: 114.1}
    runs = {f"sample_{i}": {"latch_slack_ps": values[i]} for i in order}
    assert worst(runs, "latch_slack_ps") == (114.1, "sample_2")


def test_plan_has_the_300_draw_runs():
    from hohvik.sweeps import plan
    names = [name for name, _, _ in plan()]
    assert {"column_300_sf_cold", "column_300_ss_cold", "write_300_ff_hot"} <= set(names)
