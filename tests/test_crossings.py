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


def test_band_table_names_the_serving_code_or_none():
    def band(margins):
        return {code: ({"f_lo_mhz": 2500.0, "f_hi_mhz": 2700.0, "margin_pct": margin}, margin is None)
                for code, margin in zip(crossings.CODES, margins)}
    bands = {"fast_wcs": band([3.38, -2.49, 1.36, -0.79]), "slow_bcs": band([1.7, 0.5, None, -3.0])}
    bands["slow_bcs"][(1, 0)] = ({}, True)
    text = crossings.band_table(bands, ["fast_wcs", "slow_bcs"])
    assert "| fast_wcs | 10 | 00 | 3.38 |" in text
    assert "| slow_bcs | 00 | none (best 00) | 1.7 |" in text
    assert "| slow_bcs | 10 | failed | failed | failed |" in text
