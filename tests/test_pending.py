import pytest

from jetlvf import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plan_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "# open items\nplan:cell:sky130_fd_sc_hd__sdfxtp_1  not built yet\n\n"
                           "plan:gate:compare  the cold-40 median by compare is not built yet\n")
    assert pending.main([str(path)]) == 0
    assert "2 open rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["jetlvf:reference", "jetlvf:arcs:sky130_fd_sc_hd__dfrtp_4/typ/cell_rise",
                                 "project:paths:cold-40", "project:playback"])
def test_accuracy_rows_fail(tmp_path, key):
    path = write(tmp_path, f"plan:cell:x  not built yet\n{key}  missed by 3 %\n")
    assert pending.main([str(path)]) == 1
    assert [row[1] for row in pending.accuracy_rows(pending.read(path))] == [key]


def test_tool_rows_pass(tmp_path):
    path = write(tmp_path, "jetlvf:arcs:x  tool: the command cannot simulate this arc\n")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("text", ["plan:cell:x\n", "no key here at all\n", "plan:cell:x,y reason\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError, match=":1:"):
        pending.read(write(tmp_path, text))
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2
