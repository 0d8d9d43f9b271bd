from meteor import crossings


def test_figures_from_post_log_win_over_run_log(tmp_path):
    (tmp_path / "run.log").write_text("start_ns = 12.5\nnoise line = x\np_uw = 3e2\n")
    (tmp_path / "post.log").write_text("start_ns = 9.75\n")
    assert crossings.figures_of(tmp_path) == {"start_ns": 9.75, "p_uw": 300.0}


def test_garbled_and_missing_logs_give_no_figures(tmp_path):
    assert crossings.figures_of(tmp_path) == {}
    (tmp_path / "run.log").write_text("start_ns = 1.2.3\nstart_ns =\n= 4\n")
    assert crossings.figures_of(tmp_path) == {}


def test_table_marks_failed_and_missing_runs():
    results = {("div_start", "slow_cold"): ({"start_ns": 2.0}, False, []),
               ("div_start", "fast_wcs"): ({}, True, [])}
    text = crossings.table(results, ["div_start"], ["slow_cold", "fast_wcs"])
    row = [line for line in text.splitlines() if line.startswith("| div_start")][0]
    assert "| 2 |" in row and row.endswith("| failed |")
