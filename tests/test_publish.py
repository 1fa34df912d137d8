import os

import pytest

from designsizer.kit import publish

DOC = "# Note\n\nWritten by `make x` on 2026-12-23.\n\n| corner | figure |\n|---|---|\n| tt | 1.25 |\n"


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "note.md"
    path.write_text(DOC)
    os.utime(path, (1e9, 1e9))
    return path


def test_a_document_whose_dates_alone_differ_is_not_written(written):
    assert not publish.write_doc(written, DOC.replace("2026-12-23", "2027-01-02"))
    assert written.read_text() == DOC and written.stat().st_mtime == 1e9


def test_a_document_whose_figure_differs_is_written(written):
    changed = DOC.replace("2026-12-23", "2027-01-02").replace("1.25", "1.26")
    assert publish.write_doc(written, changed)
    assert written.read_text() == changed


@pytest.mark.parametrize("old, new", [("2026-12-23.", "2026-12-23, at tt."), ("| tt |", "| ss |")])
def test_text_beside_a_date_counts_as_a_change(written, old, new):
    assert publish.write_doc(written, DOC.replace(old, new))
    assert written.read_text() == DOC.replace(old, new)


def test_a_missing_document_is_written(tmp_path):
    path = tmp_path / "docs" / "note.md"
    assert publish.write_doc(path, DOC)
    assert path.read_text() == DOC
    assert [p.name for p in path.parent.iterdir()] == ["note.md"]


def test_a_garbled_document_is_replaced(written):
    written.write_bytes(b"\xff\xfe garbled")
    assert publish.write_doc(written, DOC)
    assert written.read_text() == DOC


def figure(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(3, 2))
    ax.plot(values)
    wrote = publish.save_figure(fig, path, dpi=50)
    plt.close(fig)
    return wrote


def test_a_plot_is_written_only_when_its_pixels_change(tmp_path):
    path = tmp_path / "plot.png"
    assert figure([1, 2, 3], path)
    before = path.read_bytes()
    assert b"Software" not in before and b"Matplotlib" not in before
    assert not figure([1, 2, 3], path)
    assert path.read_bytes() == before
    assert figure([1, 2, 4], path)
    assert path.read_bytes() != before


def test_a_png_with_the_same_pixels_but_other_bytes_stays(tmp_path):
    import matplotlib.image
    import numpy as np
    image = np.zeros((4, 5, 3))
    image[1, 2] = 1.0
    path, other = tmp_path / "a.png", tmp_path / "b.png"
    matplotlib.image.imsave(path, image, metadata={"Software": None})
    matplotlib.image.imsave(other, image, metadata={"Software": "another writer"})
    assert path.read_bytes() != other.read_bytes()
    assert not publish.write_png(path, other.read_bytes())
    image[1, 2] = 0.5
    matplotlib.image.imsave(other, image)
    assert publish.write_png(path, other.read_bytes())
    assert path.read_bytes() == other.read_bytes()


def test_a_garbled_or_missing_png_is_written(tmp_path):
    data = (tmp_path / "src.png")
    figure([1, 2, 3], data)
    path = tmp_path / "plot.png"
    assert publish.write_png(path, data.read_bytes())
    path.write_bytes(b"not a png")
    assert publish.write_png(path, data.read_bytes())
    assert path.read_bytes() == data.read_bytes()


def test_a_document_write_that_fails_leaves_the_old_one_whole(tmp_path, monkeypatch):
    from designsizer.kit import records
    path = tmp_path / "doc.md"
    path.write_text("old figure 1.0\n")

    def refuse(source, target):
        raise OSError(5, "Input/output error")

    monkeypatch.setattr(records.os, "replace", refuse)
    with pytest.raises(OSError, match="Input/output error"):
        publish.write_doc(path, "new figure 2.0\n")
    assert path.read_text() == "old figure 1.0\n" and sorted(p.name for p in tmp_path.iterdir()) == ["doc.md"]
