from benches.sndr_mismatch_table import read_runs, write

FIGURES = "sndr_db = 60.27\nsfdr_db = 78.9\noffset_mv = -15.14\ntrim_step_mv = 2.43\nnoise_mv = 0.278\ngain = 0.9836\n"


def sample(spec, number, log):
    folder = spec / f"fast_hot_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* fast_hot sample {number}\n.param MC_MM_SWITCH=1\n")
    if log is not None:
        (folder / "command.log").write_text(log)


def table(tmp_path, stopped):
    spec = tmp_path / "spec"
    sample(spec, 1, FIGURES)
    sample(spec, 2, "model: 1 wrong decisions in the decision deck\n")
    sample(spec, 3, None)
    runs, failed, corners = read_runs(spec)
    return write(runs, failed, corners, 4, "abc1234", 42, stopped=stopped)


def test_a_failed_sample_is_reported_as_failed_in_a_stopped_run(tmp_path):
    text, met = table(tmp_path, stopped=True)
    assert "| 2 | failed: model: 1 wrong decisions in the decision deck |" in text
    assert "| 3 | stopped before it finished |" in text
    assert "| 4 | not run |" in text
    assert "not complete" in text and not met


def test_a_failed_sample_fails_a_finished_run(tmp_path):
    text, met = table(tmp_path, stopped=False)
    assert "| 2 | failed: model: 1 wrong decisions in the decision deck |" in text
    assert "| 1 | 60.27 |" in text
    assert not met


def test_sections_are_replaced_and_kept(tmp_path):
    from benches.sndr_mismatch_table import replace_section
    document = tmp_path / "sndr.md"
    replace_section(document, "FIRST", "first text")
    replace_section(document, "SECOND", "second text")
    replace_section(document, "FIRST", "first again")
    text = document.read_text()
    assert text.startswith("# SNDR over mismatch")
    assert "first again" in text and "first text" not in text
    assert "second text" in text
    assert text.index("first again") < text.index("second text")
