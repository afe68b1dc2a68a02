# ============================================================================
#  test_cpu.py  CPU table of a signoff run
# ============================================================================

import pytest

from namlc import cpu


def write_run(root, entries, faults=()):
    (root / "report.json").write_text("{}")
    for part, bench, where, text in entries:
        base = root / "spec" if part == "benches" else root / "faults" / part / "run" / "spec"
        folder = base / bench / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def test_one_figure_is_read():
    assert cpu.cpu_of_log("fit_cpu_s = 3\ncpu_s = 12.5\n") == 12.5


@pytest.mark.parametrize("text", ["", "fit_cpu_s = 3\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = fast\n",
                                  "cpu_s = nan\n", "cpu_s = -1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        cpu.cpu_of_log(text)


def test_samples_add_up_per_corner_and_faults_stay_apart(tmp_path):
    run = write_run(tmp_path, [
        ("benches", "pump", "tt_sample_1", "cpu_s = 30\n"),
        ("benches", "pump", "tt_sample_2", "cpu_s = 40\n"),
        ("benches", "pump", "ss_hot_sample_1", "cpu_s = 5\n"),
        ("benches", "model", "tt", "cpu_s = 200\n"),
        ("r1_tenfold", "model", "tt", "cpu_s = 190\n"),
    ])
    table = cpu.collect(run)
    assert table[("benches", "pump", "tt")] == (70.0, 2)
    assert table[("benches", "pump", "ss_hot")] == (5.0, 1)
    assert table[("r1_tenfold", "model", "tt")] == (190.0, 1)
    text, total = cpu.render({"namlc": table}, budget_min=5)
    assert total == 465.0
    assert "OVER" in text


def test_a_bench_without_its_figure_fails_the_table(tmp_path):
    run = write_run(tmp_path, [("benches", "loop", "tt", "settle_error_ps = 0.6\n")])
    with pytest.raises(ValueError, match="cpu_s"):
        cpu.collect(run)


def test_an_unfinished_run_fails(tmp_path):
    with pytest.raises(ValueError, match="report.json"):
        cpu.collect(tmp_path)
    assert cpu.main([str(tmp_path)]) == 1
