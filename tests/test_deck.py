import os
from string import Template

import pytest

from jetlvf import deck as decks
from jetlvf import run

CASES = decks.ROOT / "tests" / "cases"
MODELS = str(CASES / "models" / "standin.lib.spice")
COMMON = Template("""* deck test ${blocks}
.include "${netlist}"
va A 0 pwl(0 0 1n 0 1.1n 1)
x1 A Y rc_cell
.control
set num_threads=1
${control}
.endc
.end
""")


def make_deck(netlist, control):
    deck = decks.Deck("rc_cell", "test", COMMON, {"netlist": str(netlist)}, netlist, MODELS)
    deck.add("only", control)
    return deck


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "CACHE", tmp_path / "cache")
    return tmp_path


MEASURE = """tran 10p 10n
meas tran y_half when v(Y)=0.5 rise=1
meas tran y_never when v(Y)=2 rise=1
echo "y_half = $&y_half" >> {results}
echo "y_never = $&y_never" >> {results}
destroy all"""


def test_failed_measure_reads_as_failed(cache):
    netlist = CASES / "rc_cell.spice"
    results = run.run_deck(make_deck(netlist, MEASURE), cache / "run")
    values = results["only"]
    assert values["y_half"] == pytest.approx(1.05e-9 + 0.693e-9, rel=0.02)   # ramp midpoint plus RC ln 2
    assert values["y_never"] is None
    cached_text = decks.cached(make_deck(netlist, MEASURE).blocks[0])
    assert cached_text["y_never"] is None


def test_error_line_fails_the_deck(cache):
    netlist = CASES / "rc_cell.spice"
    with pytest.raises(decks.DeckError, match="no such"):
        run.run_deck(make_deck(netlist, "alter vnothere dc = 1\n" + MEASURE), cache / "run")


def test_measure_on_a_missing_node_fails_the_deck(cache):
    netlist = CASES / "rc_cell.spice"
    broken = MEASURE.replace("when v(Y)=0.5", "when v(YY)=0.5")
    with pytest.raises(decks.DeckError, match="Error"):
        run.run_deck(make_deck(netlist, broken), cache / "run")


def test_refused_parameter_fails_the_deck(cache):
    netlist = CASES / "rc_cell.spice"
    with pytest.raises(decks.DeckError, match="Error"):
        run.run_deck(make_deck(netlist, "alter va nosuch = 2\n" + MEASURE), cache / "run")


def test_cache_misses_after_netlist_change(cache):
    netlist = cache / "rc_cell.spice"
    netlist.write_text((CASES / "rc_cell.spice").read_text())
    first = make_deck(netlist, MEASURE).blocks[0].key
    run.run_deck(make_deck(netlist, MEASURE), cache / "run")
    assert decks.cached(make_deck(netlist, MEASURE).blocks[0]) is not None
    netlist.write_text(netlist.read_text().replace("1k", "2k"))
    changed = make_deck(netlist, MEASURE).blocks[0]
    assert changed.key != first
    assert decks.cached(changed) is None
    assert run.run_deck(make_deck(netlist, MEASURE), cache / "run")["only"]["y_half"] == pytest.approx(
        1.05e-9 + 2 * 0.693e-9, rel=0.02)


def test_cache_misses_after_common_part_change(cache):
    netlist = CASES / "rc_cell.spice"
    hot = decks.Deck("rc_cell", "hot", Template(COMMON.template.replace("* deck", ".temp 125\n* deck")),
                     {"netlist": str(netlist)}, netlist, MODELS)
    cold = decks.Deck("rc_cell", "hot", Template(COMMON.template.replace("* deck", ".temp 150\n* deck")),
                      {"netlist": str(netlist)}, netlist, MODELS)
    assert hot.add("only", MEASURE).key != cold.add("only", MEASURE).key


def test_cache_misses_after_model_change(tmp_path):
    models = tmp_path / "models" / "sky130.lib.spice"
    models.parent.mkdir()
    models.write_text(".lib tt\n.param sw_vth0=0.0\n.endl tt\n")
    netlist = CASES / "rc_cell.spice"
    first = decks.Deck("rc_cell", "test", COMMON, {"netlist": str(netlist)}, netlist, str(models)).add("only", MEASURE).key
    models.write_text(".lib tt\n.param sw_vth0=0.05\n.endl tt\n")
    decks.models_digest.cache_clear()
    second = decks.Deck("rc_cell", "test", COMMON, {"netlist": str(netlist)}, netlist, str(models)).add("only", MEASURE).key
    decks.models_digest.cache_clear()
    assert first != second


def test_results_parsing_faults():
    assert decks.parse_results("a = 1.5\nb = failed\nc =\nend = x\n", "t") == {"a": 1.5, "b": None, "c": None}
    with pytest.raises(decks.DeckError, match="end"):
        decks.parse_results("a = 1.5\n", "t")
    with pytest.raises(decks.DeckError, match="unparsed"):
        decks.parse_results("a 1.5\nend = x\n", "t")
    with pytest.raises(decks.DeckError, match="not a number"):
        decks.parse_results("a = 1.5x\nend = x\n", "t")


def test_output_check():
    assert run.check_output("Error: measure  p1_o50  when(WHEN) : out of interval\n", "t") == {"p1_o50"}
    assert run.check_output("Error: measure  p1_d  trig(TRIG) : out of interval\n"
                            "Error: &p1_d: no such variable.\n", "t") == {"p1_d"}
    with pytest.raises(decks.DeckError, match="no such variable"):
        run.check_output("Error: &p2_d: no such variable.\n", "t")
    with pytest.raises(decks.DeckError, match="no such vector"):
        run.check_output("Error: measure  x  trig(TARG) : no such vector as 'v(qq)'\n", "t")
    with pytest.raises(decks.DeckError, match="no such parameter"):
        run.check_output("Error: measure  z  trig(TARG) : no such parameter as 'rsie'\n", "t")
    with pytest.raises(decks.DeckError):
        run.check_output("Note: fine\nError: no such parameter nosuch.\n", "t")
    assert run.check_output("Warning: Eta0 = -0.02 is negative.\n", "t") == set()


ABORT = ('doAnalyses: TRAN:  Timestep too small; time = 4.582e-09, timestep = 1.25e-23: trouble with node '
         '"vreset_b#branch"\n\n\ntran simulation(s) aborted\n\n')


@pytest.mark.parametrize("after, passes", [
    ("No. of Data Rows : 1045\njetlvf short of the stop by 1.25e-23 s\nm_before = 1\n", True),
    ("jetlvf short of the stop by 1.0e-14 s\njetlvf retry 1 ps later\nNo. of Data Rows : 9\n", True),
    ("jetlvf short of the stop by 1.0e-14 s\nm_before = 1\n", False),     # short and not run again
    ("No. of Data Rows : 1045\nm_before = 1\n", False),                          # nothing said about the abort
    ("", False),                                                                  # the log ends at the abort
    ("jetlvf short of the stop by 1e-13 s\njetlvf retry 1 ps later\n" + ABORT
     + "jetlvf short of the stop by 1e-13 s\nm_before = 1\n", False),        # the run again stops short
    ("jetlvf short of the stop by 1.2x s\n", False),                           # garbled
    ("jetlvf retry 1 ps later\n", False),                                         # a retry with no reason
])
def test_an_aborted_transient_passes_only_where_the_deck_answers_it(after, passes):
    text = "Note: start\n" + ABORT + after
    if passes:
        assert run.check_output(text, "t") == set()
    else:
        with pytest.raises(decks.DeckError, match=r"t:\d+: (a transient was aborted: doAnalyses|unparsed)"):
            run.check_output(text, "t")


def test_pwl_rejects_no_change():
    events = [decks.Event("D", 1, 1.0, 0.1), decks.Event("D", 1, 2.0, 0.1)]
    with pytest.raises(decks.DeckError):
        decks.pwl(0, events, 1.8)
    assert decks.pwl(0, events[:1], 1.8) == "0n 0 1n 0 1.1n 1.8"


def test_pwl_corners_lie_on_a_one_femtosecond_grid():
    """dfsbp_1's SET_B fall at hot125 (slew 5 ns) from the study deck whose stop at 57.69921833 ns aborted."""
    events = [decks.Event("SET_B", 1, 0.2, 0.0166666667), decks.Event("SET_B", 0, 40.750885, 8.33333333)]
    assert decks.pwl(0, events, 1.6) == "0n 0 0.2n 0 0.216667n 1.6 40.750885n 1.6 49.084218n 0"
    assert decks.on_grid(57.6992186) == 57.699219


def test_a_transient_stops_on_a_whole_picosecond_at_or_after_its_window():
    assert decks.stop_time(57.69921833) == 57.7
    assert decks.stop_time(57.7) == 57.7
    assert decks.stop_time(57.7000001) == 57.701


def test_model_files_follow_includes_and_calls(tmp_path):
    top = tmp_path / "lib" / "sky130.lib.spice"
    (tmp_path / "lib" / "corners").mkdir(parents=True)
    (tmp_path / "ref").mkdir()
    top.write_text('.lib tt\n.include "corners/tt.spice"\n.endl tt\n.lib mc\n.lib "corners/mc.spice" mc\n.endl mc\n')
    (tmp_path / "lib" / "corners" / "tt.spice").write_text(".include ../../ref/special.pm3.spice\n")
    (tmp_path / "lib" / "corners" / "mc.spice").write_text("* monte carlo\n")
    special = tmp_path / "ref" / "special.pm3.spice"
    special.write_text(".param vth0=0.4\n")
    assert {path.name for path in decks.model_files(top)} == {"sky130.lib.spice", "tt.spice", "mc.spice",
                                                               "special.pm3.spice"}
    before = decks.models_digest(str(top))
    special.write_text(".param vth0=0.5\n")
    decks.models_digest.cache_clear()
    assert decks.models_digest(str(top)) != before
    decks.models_digest.cache_clear()
    special.unlink()
    with pytest.raises(decks.DeckError, match="special.pm3.spice"):
        decks.model_files(top)


def two_blocks(netlist, second):
    deck = decks.Deck("rc_cell", "test", COMMON, {"netlist": str(netlist)}, netlist, MODELS)
    deck.add("first", MEASURE)
    deck.add("second", second)
    return deck


KILLER = """pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then kill -9 "$pid"; exit 0; fi
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
exit 1
"""


def test_killed_run_keeps_the_finished_block(cache):
    netlist = CASES / "rc_cell.spice"
    killer = cache / "kill.sh"
    killer.write_text(KILLER)
    second = f"shell sh {killer}\n" + MEASURE
    with pytest.raises(decks.DeckError, match="exited"):
        run.run_deck(two_blocks(netlist, second), cache / "run")
    deck = two_blocks(netlist, second)
    assert decks.cached(deck.blocks[0])["y_half"] == pytest.approx(1.05e-9 + 0.693e-9, rel=0.02)
    assert decks.cached(deck.blocks[1]) is None


def test_error_in_a_later_block_keeps_the_earlier_one(cache):
    netlist = CASES / "rc_cell.spice"
    with pytest.raises(decks.DeckError, match="no such"):
        run.run_deck(two_blocks(netlist, "alter vnothere dc = 1\n" + MEASURE), cache / "run")
    deck = two_blocks(netlist, "alter vnothere dc = 1\n" + MEASURE)
    assert decks.cached(deck.blocks[0]) is not None
    assert decks.cached(deck.blocks[1]) is None


# RUN RECORDS
TIMED = MEASURE + "\nshell exec sh cpu.sh run k1 10n\ntran 10p 30n\ndestroy all\nshell exec sh cpu.sh run k2 30n"


def test_record_gives_each_run_its_time(cache):
    netlist = CASES / "rc_cell.spice"
    deck = decks.Deck("rc_cell", "test", COMMON, {"netlist": str(netlist)}, netlist, MODELS)
    deck.add("only", TIMED, kind="grid", points=2)
    records = []
    run.run_deck(deck, cache / "run", records=records)
    (record,) = records
    assert (record["block"], record["kind"], record["points"]) == ("only", "grid", 2)
    assert [item["key"] for item in record["runs"]] == ["k1", "k2"]
    assert [item["sim_ns"] for item in record["runs"]] == [10.0, 30.0]
    assert [item["time_points"] for item in record["runs"]] == [1014, 3014]
    assert all(item["cpu_s"] >= 0 for item in record["runs"])
    records.clear()
    run.run_deck(deck, cache / "run", records=records)
    assert records == []


def test_record_faults():
    block = decks.Block("only", "tran 1p 1n\ntran 1p 2n")
    good = ("jetlvf cpu block only 10 2\nNo. of Data Rows : 101\njetlvf cpu run a 1n 20 2\n"
            "No. of Data Rows : 7\njetlvf cpu run b 2n 50 3\n")
    deck = decks.Deck("rc_cell", "test", COMMON, {}, CASES / "rc_cell.spice", MODELS)
    ticks = os.sysconf("SC_CLK_TCK")
    record = run.block_record(deck, block, good, "t")
    assert [item["cpu_s"] for item in record["runs"]] == [pytest.approx(10 / ticks), pytest.approx(31 / ticks)]
    assert [item["time_points"] for item in record["runs"]] == [101, 7]
    with pytest.raises(decks.DeckError, match="no CPU reading at its start"):
        run.block_record(deck, block, good.split("\n", 1)[1], "t")
    with pytest.raises(decks.DeckError, match="2 runs but printed 1"):
        run.block_record(deck, block, good.rsplit("jetlvf", 1)[0], "t")
    with pytest.raises(decks.DeckError, match="unparsed CPU line"):
        run.block_record(deck, block, good.replace("run b 2n 50", "run b 2n fifty"), "t")
    with pytest.raises(decks.DeckError, match="not in ns"):
        run.block_record(deck, block, good.replace("run b 2n", "run b 2p"), "t")
    with pytest.raises(decks.DeckError, match="run b printed no data rows"):
        run.block_record(deck, block, good.replace("No. of Data Rows : 7\n", ""), "t")


def test_progress_survives_bytes_that_are_not_text(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_bytes(b"jetlvf cpu block only 1 0\n\xff\xfe odd\njetlvf cpu run k1 1n 2 0\n")
    lines = []

    class Finished:
        @staticmethod
        def poll():
            return 0
    run.PROGRESS_RUNS, saved = 1, run.PROGRESS_RUNS
    try:
        run.watch(Finished, log, [decks.Block("only", "tran 1p 1n")], "rc_cell at test", lines.append)
    finally:
        run.PROGRESS_RUNS = saved
    assert lines and "block only 1/1 runs" in lines[0]
