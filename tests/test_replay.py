import pytest

from cadcabledrive.replay import compare, read_run, run_rtl

# Duty above 50 % from code 45 up: end codes, SAR to 44, then two up
# decisions to 45 and two down back to 44, the first turn back.
DCC_CODES = [0, 127, 64, 32, 48, 40, 44, 46, 45, 44, 44, 45, 45]
DCC_FINAL = 44


def dcc_text(codes, final, fail=0, trip=45):
    lines = [f"decision {index} code {code} q {int(code >= trip)} duty_pct 50" for index, code in enumerate(codes)]
    return "\n".join(lines + [f"final_code = {final}", f"loop_fail = {fail}"]) + "\n"


def test_dcc_replay_matches_the_search(tmp_path):
    run = read_run("strobe                                       0\n" + dcc_text(DCC_CODES, DCC_FINAL), "dcc")
    rtl = run_rtl("dcc", [strobe.q for strobe in run.strobes], tmp_path)
    assert [code for code, _ in rtl.strobes] == DCC_CODES
    assert (rtl.code, rtl.done, rtl.fail) == (DCC_FINAL, 1, 0)
    assert compare(run, rtl) == []


@pytest.mark.parametrize("index, code", [(5, 41), (9, 45)])
def test_dcc_replay_catches_a_wrong_code(tmp_path, index, code):
    codes = list(DCC_CODES)
    codes[index] = code
    run = read_run(dcc_text(codes, DCC_FINAL), "dcc")
    rtl = run_rtl("dcc", [strobe.q for strobe in read_run(dcc_text(DCC_CODES, DCC_FINAL), "dcc").strobes], tmp_path)
    assert any(f"strobe {index}:" in line for line in compare(run, rtl))


def test_dcc_replay_catches_a_wrong_final_code(tmp_path):
    run = read_run(dcc_text(DCC_CODES, DCC_FINAL + 1), "dcc")
    rtl = run_rtl("dcc", [strobe.q for strobe in run.strobes], tmp_path)
    assert len(compare(run, rtl)) == 1


def test_dcc_stuck_comparator_fails_at_the_end_check(tmp_path):
    text = "decision 0 code 0 q 1\nfinal_code = -1\nloop_fail = 1\n"
    run = read_run(text, "dcc")
    rtl = run_rtl("dcc", [1], tmp_path)
    assert (rtl.code, rtl.fail) == (64, 1)
    assert compare(run, rtl) == []


@pytest.mark.parametrize("text", [
    "decision 0 code 0 q 2\nfinal_code = 1\nloop_fail = 0\n",
    "decision 1 code 0 q 0\nfinal_code = 1\nloop_fail = 0\n",
    "decision 0 code 0 q 0\nloop_fail = 0\n",
    "final_code = 1\nloop_fail = 0\n",
    "",
])
def test_garbled_runs_fail(text):
    with pytest.raises(ValueError):
        read_run(text, "dcc")


# Replica above REXT below code 6: end codes, then pairs at 8, 4, 6 and 5;
# the smallest code that decided down is 6.
TERM_STROBES = [(0, 0), (15, 0), (8, 0), (8, 1), (4, 0), (4, 1), (6, 0), (6, 1), (5, 0), (5, 1)]


def term_text(strobes, final, trip=6, fail=0):
    lines = [f"decision {index} code {code} swap {swap} q {int(code >= trip) ^ swap}"
             for index, (code, swap) in enumerate(strobes)]
    return "\n".join(lines + [f"term_code = {final}", f"term_fail = {fail}"]) + "\n"


def test_term_replay_matches_the_search(tmp_path):
    run = read_run(term_text(TERM_STROBES, 6), "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert rtl.strobes == TERM_STROBES
    assert (rtl.code, rtl.done, rtl.fail) == (6, 1, 0)
    assert compare(run, rtl) == []


def test_term_tie_stops_on_the_trial_code(tmp_path):
    text = "decision 0 code 0 swap 0 q 0\ndecision 1 code 15 swap 0 q 1\ndecision 2 code 8 swap 0 q 1\n" \
           "decision 3 code 8 swap 1 q 1\nterm_code = 8\nterm_fail = 0\n"
    run = read_run(text, "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert (rtl.code, rtl.done, rtl.fail) == (8, 1, 0)
    assert compare(run, rtl) == []


def test_term_replay_catches_a_swap_that_was_not_applied(tmp_path):
    strobes = list(TERM_STROBES)
    strobes[3] = (8, 0)
    run = read_run(term_text(strobes, 6), "term")
    rtl = run_rtl("term", [strobe.q for strobe in read_run(term_text(TERM_STROBES, 6), "term").strobes], tmp_path)
    assert any("strobe 3:" in line for line in compare(run, rtl))
