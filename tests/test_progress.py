import re

from designsizer.kit import progress, spice


def test_a_group_reports_once_its_last_run_ends(capsys):
    read = []

    def figure(label):
        read.append(label)
        return f"figure of {label}"

    batch = progress.Batch(["tt", "ss", "tt", "ff"], figure)
    batch.finished(0, 10.0, 12.0)
    assert capsys.readouterr().out == ""
    batch.finished(3, 11.0, 11.5)
    batch.finished(2, 9.5, 13.25)
    batch.finished(1, 10.0, 14.0)
    assert capsys.readouterr().out.splitlines() == [
        "ff: figure of ff (0.5 s)", "tt: figure of tt (3.8 s)", "ss: figure of ss (4.0 s)"]
    assert read == ["ff", "tt", "ss"]


def test_a_figure_that_cannot_be_read_is_named(capsys):
    def figure(label):
        raise ValueError(f"result file of {label} is missing")

    progress.Batch(["tt"], figure).finished(0, 1.0, 2.0)
    assert capsys.readouterr().out == "tt: no figure (result file of tt is missing) (1.0 s)\n"


def test_the_runner_reports_each_run_as_it_ends(tmp_path, capsys):
    deck = "* one resistor\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a) > out.txt\n.endc\n.end\n"
    jobs = [(deck, tmp_path / name, "r") for name in ("first", "second")]
    batch = progress.Batch(["first", "second"], lambda label: (tmp_path / label / "out.txt").read_text().split()[-1])
    spice.run_many(jobs, 2, batch.finished)
    lines = sorted(capsys.readouterr().out.splitlines())
    assert len(lines) == 2
    for line, name in zip(lines, ("first", "second")):
        assert re.fullmatch(rf"{name}: 1\.0+e\+00 \(\d+\.\d s\)", line), line
