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
    assert [code for code, _, _ in rtl.strobes] == DCC_CODES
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


# The straight search trips at half code 17 and the swapped one at 17 too, as in the
# rl bench at tt: both end on 16, and the centre (16 + 16 + 2) / 4 is code 8.
TERM_STROBES = [(0, 0, 0), (0, 0, 1), (15, 1, 0), (15, 1, 1),
                (8, 0, 0), (12, 0, 0), (10, 0, 0), (9, 0, 0), (8, 1, 0),
                (8, 0, 1), (12, 0, 1), (10, 0, 1), (9, 0, 1), (8, 1, 1)]


def term_text(strobes, final, straight=17, swapped=17, fail=0):
    lines = []
    for index, (code, half, swap) in enumerate(strobes):
        trip = swapped if swap else straight
        q = int(2 * code + half >= trip) ^ swap
        lines.append(f"decision {index} code {code} half {half} swap {swap} q {q} input_mv {0.5 - index:.3f}")
    return "\n".join(lines + [f"term_code = {final}", f"term_fail = {fail}"]) + "\n"


def test_term_replay_matches_the_search(tmp_path):
    run = read_run(term_text(TERM_STROBES, 8), "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert rtl.strobes == TERM_STROBES
    assert (rtl.code, rtl.done, rtl.fail) == (8, 1, 0)
    assert compare(run, rtl) == []


def test_term_offset_moves_the_searches_apart(tmp_path):
    # trips at 19 straight and 17 swapped end on 18 and 16, a centre of (18 + 16 + 2) / 4 = 9
    strobes = TERM_STROBES[:4] + [(8, 0, 0), (12, 0, 0), (10, 0, 0), (9, 0, 0), (9, 1, 0),
                                  (8, 0, 1), (12, 0, 1), (10, 0, 1), (9, 0, 1), (8, 1, 1)]
    run = read_run(term_text(strobes, 9, straight=19), "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert rtl.strobes == strobes
    assert (rtl.code, rtl.done, rtl.fail) == (9, 1, 0)
    assert compare(run, rtl) == []


def test_term_end_check_fails_on_a_stuck_comparator(tmp_path):
    text = "decision 0 code 0 half 0 swap 0 q 1 input_mv -201.2\nterm_code = 8\nterm_fail = 1\n"
    run = read_run(text, "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert (rtl.code, rtl.fail) == (8, 1)
    assert compare(run, rtl) == []


@pytest.mark.parametrize("index, change", [(3, (15, 1, 0)), (8, (8, 0, 0)), (12, (9, 1, 1))])
def test_term_replay_catches_a_line_that_was_not_applied(tmp_path, index, change):
    strobes = list(TERM_STROBES)
    strobes[index] = change
    run = read_run(term_text(strobes, 8), "term")
    rtl = run_rtl("term", [strobe.q for strobe in read_run(term_text(TERM_STROBES, 8), "term").strobes], tmp_path)
    assert any(f"strobe {index}:" in line for line in compare(run, rtl))


def test_term_replay_catches_a_wrong_final_code(tmp_path):
    run = read_run(term_text(TERM_STROBES, 9), "term")
    rtl = run_rtl("term", [strobe.q for strobe in run.strobes], tmp_path)
    assert len(compare(run, rtl)) == 1


@pytest.mark.parametrize("text", [
    "decision 0 code 0 swap 0 q 0\nterm_code = 8\nterm_fail = 0\n",
    "decision 0 code 0 half 0 swap 0 q 0\nterm_code = 8\nterm_fail = 0\n",
    "decision 0 code 0 half 2 swap 0 q 0 input_mv 1.0\nterm_code = 8\nterm_fail = 0\n",
    "decision 0 code 0 half 0 swap 0 q 0 input_mv nan\nterm_code = 8\nterm_fail = 0\n",
    "decision 1 code 0 half 0 swap 0 q 0 input_mv 1.0\nterm_code = 8\nterm_fail = 0\n",
    "decision 0 code 0 half 0 swap 0 q 0 input_mv 1.0\nterm_fail = 0\n",
    "term_code = 8\nterm_fail = 0\n",
])
def test_garbled_term_runs_fail(text):
    with pytest.raises(ValueError):
        read_run(text, "term")
