"""The code chooser (espira.choose) on the hand-written case map (tests/cases/choose_map.csv) and on
whole maps written here from a made-up law; and the bench point's reading of signoff's parameters.
Nothing here runs the simulator or signoff."""

from decimal import Decimal
from pathlib import Path

import pytest

from benches.mismatch import CODE as FIXED_CODE
from benches.point import code_from_env
from espira import choose
from espira.choose import ChooseError, check_complete, parse_map, pick, read_map
from espira.codes import i1_rel, i4_rel
from espira.sim import SimulationError

CASE = Path(__file__).parent / "cases" / "choose_map.csv"
D = Decimal


def case_rows():
    return parse_map(CASE.read_text(), CASE).rows


def codes(rows):
    return [r.code for r in rows]


# --- the pick ---

def test_window_with_several_codes_picks_the_nearest_q():
    # 3600 to 4400 Hz holds seven range-0 codes and the boundary code at 3600.0 Hz; 3559.0 and
    # 4420.5 Hz (both Q 2.0) lie outside.
    inside = choose.window(case_rows(), D(4000))
    assert len(inside) == 8
    assert (9, 9, 0) not in codes(inside) and (12, 12, 0) not in codes(inside)
    chosen = pick(case_rows(), D(4000), D(2))
    assert codes(chosen) == [(10, 10, 0), (13, 12, 0), (14, 8, 0)]


def test_window_ends_are_inside():
    # (7, 15, 0) lies at exactly 0.9 x 4000 Hz with Q 3.5; (2, 5, 1) at exactly 1.1 x 15000 Hz, Q 2.3.
    assert pick(case_rows(), D(4000), D("3.5"))[0].code == (7, 15, 0)
    assert pick(case_rows(), D(15000), D("2.3"))[0].code == (2, 5, 1)
    assert (2, 5, 1) not in codes(choose.window(case_rows(), D(14999)))


def test_tie_on_q_goes_to_the_nearer_f0_in_either_order():
    # At 16 kHz (range 1), Q 1.7 at 15200 Hz and Q 2.3 at 16500 Hz are both 0.3 from 2: the decimals
    # tie exactly, and 16500 Hz lies nearer. The file lists the farther one first.
    rows = case_rows()
    for order in (rows, list(reversed(rows))):
        chosen = pick(order, D(16000), D(2))
        assert codes(chosen) == [(2, 5, 1), (5, 2, 1), (3, 7, 1)]


def test_both_ranges_share_the_window():
    # 7200 to 8800 Hz holds (22, 24) of range 0 (Q 1.98) and (1, 3) and (2, 1) of range 1.
    assert pick(case_rows(), D(8000), D(2))[0].code == (22, 24, 0)
    assert pick(case_rows(), D(8000), D("2.04"))[0].code == (1, 3, 1)


def test_no_code_in_the_window():
    with pytest.raises(ChooseError, match="no code of either range"):
        pick(case_rows(), D(30000), D(2))


def test_a_window_of_one_code_gives_no_other_candidate():
    assert codes(pick(case_rows(), D(730), D(2))) == [(0, 0, 0)]


# --- the map's format ---

def test_the_case_file_parses_but_is_not_a_whole_map():
    m = parse_map(CASE.read_text(), CASE)
    assert len(m.rows) == 26 and m.comments[0].startswith("Test case written by hand")
    with pytest.raises(ChooseError, match="range 0 has 15 codes, not 1024"):
        check_complete(m)
    with pytest.raises(ChooseError, match="not 1024"):
        read_map(CASE)


@pytest.mark.parametrize("bad, reason", [
    ("0,10,10,5.027,7.320,3719.7,2.001", "fields 7, expected 8"),
    ("0,10,10,5.027,7.320,3719.7,two,12.11", "q 'two' is not a number"),
    ("0,10,10,5.027,7.320,nan,2.001,12.11", "f0_hz 'nan' is not a finite number"),
    ("0,10,10,5.027,7.320,-3719.7,2.001,12.11", "f0_hz -3719.7 is not positive"),
    ("0,10.0,10,5.027,7.320,3719.7,2.001,12.11", "n1 '10.0' is not a whole number"),
    ("0,32,10,5.027,7.320,3719.7,2.001,12.11", "n1 32 is not from 0 to 31"),
    ("2,10,10,5.027,7.320,3719.7,2.001,12.11", "rng 2 is not from 0 to 1"),
    ("0,0,0,1.160,1.220,730.2,1.73,9.58", "appears again"),
    ("", "fields 1, expected 8"),
    ("# a comment after the header", "fields 1, expected 8"),
])
def test_a_garbled_row_fails_with_its_line(bad, reason):
    lines = CASE.read_text().splitlines()
    lines.insert(10, bad)
    with pytest.raises(ChooseError, match=reason) as err:
        parse_map("\n".join(lines) + "\n", CASE)
    assert ":11:" in str(err.value)


def test_a_wrong_header_fails():
    text = CASE.read_text().replace("f0_hz,q,peak_gain_db", "q,f0_hz,peak_gain_db")
    with pytest.raises(ChooseError, match="wrong header"):
        parse_map(text, CASE)


def test_a_map_without_comment_lines_fails():
    text = "".join(ln for ln in CASE.read_text().splitlines(True) if not ln.startswith("#"))
    with pytest.raises(ChooseError, match="no comment line"):
        parse_map(text, CASE)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ChooseError, match="cannot read the map"):
        read_map(tmp_path / "model_tt.csv")


# --- the command, on whole maps written here ---

def whole_map(drop=None):
    """A made-up whole map: f0 from the DACs' code law, Q from the current ratio (not a model)."""
    lines = ["# Test case written for the code chooser's tests, not a model output: made-up law.", choose.HEADER]
    for rng in (0, 1):
        for n1 in range(32):
            for n4 in range(32):
                if (n1, n4, rng) == drop:
                    continue
                i1, i4 = 1.16 * i1_rel(n1) * 8 ** rng, 1.22 * i4_rel(n4) * 8 ** rng
                f0 = 730.0 * 8 ** rng * (i1_rel(n1) * i4_rel(n4)) ** 0.5
                q = 2.0 * (i4_rel(n4) / i1_rel(n1)) ** 0.5
                lines.append(f"{rng},{n1},{n4},{i1:.4f},{i4:.4f},{f0:.2f},{q:.4f},12.00")
    return "\n".join(lines) + "\n"


def test_the_command_prints_the_chosen_code_and_two_more(tmp_path, capsys):
    (tmp_path / "model_tt.csv").write_text(whole_map())
    assert choose.main(["--f0", "4000", "--q", "2", "--maps", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    chosen = next(ln for ln in out.splitlines() if ln.startswith("chosen:"))
    assert "rng 0" in chosen
    assert "i1b4 i1b3 i1b2 i1b1 i1b0" in out and "candidate 2:" in out and "candidate 3:" in out
    assert "not a model output" in out


def test_the_command_refuses_a_map_short_of_one_code(tmp_path, capsys):
    (tmp_path / "model_fast_hot.csv").write_text(whole_map(drop=(5, 6, 1)))
    assert choose.main(["--f0", "4000", "--q", "2", "--corner", "fast_hot", "--maps", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "range 1 has 1023 codes, not 1024" in captured.err and "chosen" not in captured.out


def test_the_command_with_no_code_in_the_window(tmp_path, capsys):
    (tmp_path / "model_tt.csv").write_text(whole_map())
    assert choose.main(["--f0", "100", "--q", "2", "--maps", str(tmp_path)]) == 1
    assert "no code of either range" in capsys.readouterr().err


def test_the_command_with_a_missing_map(tmp_path, capsys):
    assert choose.main(["--f0", "4000", "--q", "2", "--maps", str(tmp_path)]) == 1
    assert "cannot read the map" in capsys.readouterr().err


def test_pin_levels():
    assert choose.pin_levels((3, 7, 1)) == ("i1b4 i1b3 i1b2 i1b1 i1b0 = 0 0 0 1 1, "
                                             "i4b4 i4b3 i4b2 i4b1 i4b0 = 0 0 1 1 1, rng = 1")


# --- what --simulate runs and reads (the command line and the bench's log, not a simulation) ---

def test_the_point_command_gives_one_at_a_parameter():
    cmd = choose.point_command("slow_cold", (3, 7, 1), "build/runs/x")
    assert cmd[:6] == ["signoff", "sim", "signoff/espira.toml", "point", "--corner", "slow_cold"]
    assert cmd[6:12] == ["--at", "n1=3", "--at", "n4=7", "--at", "rng=1"]


LOG = """# code from signoff's parameters: n1 3, n4 7, range 1
# pins: i1b4 i1b3 i1b2 i1b1 i1b0 = 0 0 0 1 1, i4b4 i4b3 i4b2 i4b1 i4b0 = 0 0 1 1 1, rng = 1; corner tt
f0_hz = 17285
q = 2.47194
peak_gain_db = 15.6835
"""


def test_the_point_log_is_read():
    assert choose.read_point_log(LOG, (3, 7, 1)) == {"f0_hz": 17285.0, "q": 2.47194, "peak_gain_db": 15.6835}


def test_a_point_log_of_another_code_or_without_a_figure_fails():
    with pytest.raises(ChooseError, match="did not say"):
        choose.read_point_log(LOG, (3, 7, 0))
    with pytest.raises(ChooseError, match="printed no q"):
        choose.read_point_log(LOG.replace("q = 2.47194\n", ""), (3, 7, 1))
    with pytest.raises(ChooseError, match="not a number"):
        choose.read_point_log(LOG.replace("2.47194", "2.47x"), (3, 7, 1))


def test_the_netlist_is_read_from_signoff():
    said = "Not a sign-off. Schematic of bias_ref, dac_i1, dac_i4, out_buffer; runs in build/x/spec"
    assert choose.netlist_words(said).startswith("c4_core extracted; schematic of bias_ref")
    assert "not extracted" in choose.netlist_words(said.replace("bias_ref,", "bias_ref, c4_core,"))
    with pytest.raises(ChooseError):
        choose.netlist_words("point tt n1=3.0: f0_hz=17285")


# --- the bench point's code ---

def test_point_without_parameters_takes_the_mismatch_code():
    assert code_from_env({}) == (FIXED_CODE, False)


def test_point_reads_signoff_parameters():
    env = {"SIGNOFF_N1": "3.0", "SIGNOFF_N4": "7.0", "SIGNOFF_RNG": "1.0"}
    assert code_from_env(env) == ((3, 7, 1), True)


@pytest.mark.parametrize("env, reason", [
    ({"SIGNOFF_N1": "3.0"}, "only in part"),
    ({"SIGNOFF_N1": "32", "SIGNOFF_N4": "7", "SIGNOFF_RNG": "1"}, "n1 = 32 is not a whole number from 0 to 31"),
    ({"SIGNOFF_N1": "3", "SIGNOFF_N4": "-1", "SIGNOFF_RNG": "1"}, "n4 = -1 is not"),
    ({"SIGNOFF_N1": "3.5", "SIGNOFF_N4": "7", "SIGNOFF_RNG": "1"}, "n1 = 3.5 is not"),
    ({"SIGNOFF_N1": "3", "SIGNOFF_N4": "7", "SIGNOFF_RNG": "2"}, "rng = 2 is not 0 or 1"),
    ({"SIGNOFF_N1": "x", "SIGNOFF_N4": "7", "SIGNOFF_RNG": "1"}, "is not a number"),
])
def test_point_refuses_a_bad_code(env, reason):
    with pytest.raises(SimulationError, match=reason):
        code_from_env(env)
