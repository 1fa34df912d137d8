import pytest

from designsizer.kit import spice

CIRCUIT = "* designsizer test deck\nv1 a 0 dc 1\nr1 a 0 1k\n"


def _deck(*commands: str) -> str:
    return CIRCUIT + ".control\nop\n" + "\n".join(commands) + "\n.endc\n.end\n"


def test_clean_run_returns_its_output(tmp_path):
    out = spice.run(_deck("print v(a)", "wrdata table.txt v(a)"), tmp_path)
    assert "v(a) = 1.000000e+00" in out
    assert [row[1] for row in spice.read_table(tmp_path / "table.txt", 2)] == [1.0]
    assert (tmp_path / "deck.out").read_text() == out


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited 3"):
        spice.run(_deck("quit 3"), tmp_path / "quit")
    deck = CIRCUIT.replace("v1 a", ".include none.spice\nv1 a") + ".op\n.end\n"
    with pytest.raises(spice.SpiceError, match="exited 1"):
        spice.run(deck, tmp_path / "fatal")


def test_error_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Error: &nothing: no such variable"):
        spice.run(_deck("echo $&nothing"), tmp_path)


@pytest.mark.parametrize("command,message", [
    ("print v(nothing)", "Warning from checkvalid: vector nothing is not available or has zero length"),
    ("print v(a) nothing", "Warning from checkvalid: vector nothing is not available"),
    ("wrdata table.txt v(nothing)", "Error: no such vector nothing"),
    ("let twice = v(nothing) * 2", "vector nothing is not available"),
    ("dc v1 0 1 0.5\nmeas dc peak max v(nothing)", "meas dc peak max v\\(nothing\\) failed!"),
])
def test_missing_vector_fails(tmp_path, command, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(_deck(command), tmp_path)


def test_output_lines_that_fail_a_run():
    for line in ("Warning from checkvalid: vector i(vt) is not available or has zero length.",
                 " meas tran delay when v(out)=0.9 failed!", " .meas tran y find v(nope) at=5u failed!",
                 "Error: no such vector nope", "ERROR: fatal error in ngspice, exit(1)"):
        assert spice.ERROR.search(f"before\n{line}\nafter").group(0).strip() == line.strip()
    for line in ("c_pf = 1.900000e+00", "Warning: command 'plot' is not available during batch simulation",
                 "meas dc peak max v(a) = 1.0"):
        assert spice.ERROR.search(f"before\n{line}\nafter") is None


def test_two_runs_in_one_folder_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="share a run folder"):
        spice.run_many([(_deck(), tmp_path, "a"), (_deck(), tmp_path / ".", "b")])


def test_missing_empty_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_table(tmp_path / "none.txt", 2)
    cases = {"empty": ("\n\n", "empty"), "garbled": ("0 1\n1 x\n", "unparsed line"),
             "short": ("0 1\n1\n", "1 numbers, expected 2")}
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(spice.SpiceError, match=message):
            spice.read_table(path, 2)


def test_fingers_are_binned_by_their_own_width(tmp_path):
    """nfet_01v8 W 5 um in three fingers carries what three single fingers of 5/3 um do."""
    from designsizer.kit import pdk
    corner = pdk.Corner("tt", "tt", 1.8, 27.0)
    deck = (f"* three fingers against three devices\n{pdk.corner_header(corner)}"
            "Vg g 0 0.9\nVd d 0 0.9\nVs d1 0 0.9\n"
            "X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=3\n"
            + "".join(f"X{k} d1 g 0 0 sky130_fd_pr__nfet_01v8 W={5 / 3:.6f} L=1 nf=1\n" for k in (2, 3, 4))
            + ".control\nop\nlet fingers = -i(vd)\nlet singles = -i(vs)\nwrdata id.txt fingers singles\n"
              ".endc\n.end\n")
    spice.run(deck, tmp_path)
    (_, fingers, _, singles), = spice.read_table(tmp_path / "id.txt", 4)
    assert fingers > 10e-6
    assert fingers == pytest.approx(singles, rel=0.01)
