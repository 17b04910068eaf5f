import numpy as np
import pytest

from rowtick import code_edges_bench as bench
from rowtick.model import Array, deciding_bit, edge_thresholds, measured_bit_terms
from rowtick.waves import SimulationError

BINARY = np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1])
PLATE = 3e-12
CURRENT = 150e-6


def sar(step=5.2e-15, zero=30):
    """A linear array whose zero charge reads about code zero."""
    levels = np.linspace(0.4, 4.6, 421)
    vcm = 0.45 + (511 - zero + 0.5) * step / PLATE
    return Array(levels, (levels - 0.45) * PLATE, BINARY * step, vcm)


def converter(array, terms, calls):
    def convert(widths):
        calls.append(len(widths))
        return [int(code) for code in array.convert(np.asarray(widths) * CURRENT, thresholds=terms)]
    return convert


def terms_of(**bits):
    terms = np.zeros(10)
    for name, value in bits.items():
        terms[int(name[3:])] = value
    return terms


def test_deciding_bit():
    assert [deciding_bit(code) for code in (512, 256, 768, 64, 960, 511, 513, 514, 1)] == [9, 8, 8, 6, 6, 0, 0, 1, 0]
    for code in (0, 1024):
        with pytest.raises(SimulationError):
            deciding_bit(code)


def test_bracket_takes_the_nearest_conversions_on_each_side():
    seen = [(3.0, 12), (1.0, 10), (2.5, 11), (2.0, 11), (4.0, 13)]
    assert bench.bracket(seen, 11) == (1.0, 2.0)
    assert bench.bracket(seen, 13) == (3.0, 4.0)
    assert bench.bracket(seen, 10) == (None, 1.0)
    assert bench.bracket(seen, 14) == (4.0, None)


def test_bracket_refuses_codes_that_fall():
    with pytest.raises(SimulationError):
        bench.bracket([(1.0, 10), (2.0, 12), (3.0, 11)], 11)


@pytest.mark.parametrize("step, zero", [(5.2e-15, 30), (4.7e-15, 20), (5.7e-15, 40)])
def test_search_finds_known_edges(step, zero):
    array = sar(step, zero)
    terms = terms_of(bit0=0.6, bit8=0.4, bit6=0.5)
    calls = []
    seen, _ = bench.search(converter(array, terms, calls))
    lsb = array.step / CURRENT
    for transition, observations in seen.items():
        for edge, (position, span) in bench.edges_of(observations, transition).items():
            assert span <= bench.RESOLUTION * lsb
            assert abs(position - array.edge(edge, thresholds=terms) / CURRENT) <= 0.5 * span
    assert max(calls) <= bench.SLOTS
    assert sum(calls) <= 110


def test_search_is_bounded_by_its_steps():
    with pytest.raises(SimulationError, match="steps"):
        bench.search(converter(sar(), None, []), steps=3)


def test_a_bracket_that_misses_its_edge_fails():
    array = sar()

    # the codes near 767 are held back by a few codes, which the first guess does not know
    def convert(widths):
        codes = array.convert(np.asarray(widths) * CURRENT)
        return [int(code) - 6 if 740 < code < 800 else int(code) for code in codes]

    with pytest.raises(SimulationError, match="does not hold"):
        bench.search(convert)


def test_edge_thresholds_known_answer():
    lsb = 2.0
    positions = {code: lsb * code for code in (63, 64, 65, 255, 256, 257, 511, 512, 513)}
    positions[512] += 0.3 * lsb
    positions[256] += 0.5 * lsb
    for code in (63, 65, 511, 513):
        positions[code] += 0.1 * lsb
    step, thresholds = edge_thresholds(positions)
    assert step == pytest.approx(lsb)
    assert thresholds[511] == pytest.approx(-0.2)
    assert thresholds[256] == pytest.approx(0.2)
    assert thresholds[255] == pytest.approx(-0.3)
    assert 512 not in thresholds


@pytest.mark.parametrize("positions", [
    {63: 1.0, 65: 3.0, 511: 10.0, 513: 12.0},
    {63: 1.0, 65: 3.0, 512: float("nan"), 513: 12.0},
    {63: 1.0, 65: 3.0, 512: 2.0, 513: 1.5},
    {64: 1.0, 512: 10.0},
])
def test_edge_thresholds_garbled(positions):
    with pytest.raises(SimulationError):
        edge_thresholds(positions)


def test_raised_msb_threshold_moves_one_edge():
    array = sar()
    raised = terms_of(bit9=0.25)
    width = {}
    for terms in (None, raised):
        edges = [array.edge(code, thresholds=terms) / array.step for code in (511, 512, 513)]
        width[terms is None] = np.diff(edges)
    assert width[False][0] - width[True][0] == pytest.approx(0.25)
    assert width[False][1] - width[True][1] == pytest.approx(-0.25)


def test_edges_agree_with_the_search():
    array = sar()
    terms = terms_of(bit9=-0.3, bit0=0.2)
    for code in (63, 64, 511, 512, 513, 960):
        edge = array.edge(code, thresholds=terms)
        below, above = array.convert([edge - 1e-19, edge + 1e-19], thresholds=terms)
        assert (below, above) == (code - 1, code)


def test_measured_thresholds_give_the_per_bit_term():
    measured = {63: 0.7, 65: 0.5, 64: 0.5, 960: 0.3, 255: 0.6, 256: 0.2, 768: 0.4}
    terms = measured_bit_terms(measured)
    assert terms[9] == 0
    assert terms[0] == pytest.approx(0.6)
    assert terms[8] == pytest.approx(0.3)
    assert terms[6] == pytest.approx(0.4)
    assert terms[7] == pytest.approx(0.35)
    assert terms[3] == pytest.approx(0.5)


def test_measured_thresholds_from_the_model_itself_give_nothing():
    array = sar()
    terms = terms_of(bit0=0.6, bit8=0.4, bit6=0.5)
    positions = {code: array.edge(code, thresholds=terms) for code in (63, 64, 65, 255, 256, 257, 511, 512, 513)}
    _, measured = edge_thresholds(positions)
    assert measured_bit_terms(measured, array)[[0, 6, 8, 9]] == pytest.approx([0.6, 0.5, 0.4, 0.0])


@pytest.mark.parametrize("measured", [{}, {511: float("nan")}, {512: 0.1, 511: 0.2}, {0: 0.1}])
def test_measured_thresholds_garbled(measured):
    with pytest.raises(SimulationError):
        measured_bit_terms(measured)


def test_per_bit_term_is_checked():
    with pytest.raises(SimulationError):
        sar().convert([1e-13], thresholds=[0.1] * 9)


def write_deck(path, options):
    path.write_text(f"* a deck\n{options}\nr1 a 0 1k\n.end\n")


def test_step_that_loses_its_time_step_runs_again_without_the_solver(tmp_path, monkeypatch):
    from rowtick import waves
    ran = []

    def run_deck(workdir, name, variables=None):
        text = (tmp_path / f"{name}.sp").read_text()
        ran.append(text)
        if " klu" in text:
            return "doAnalyses: TRAN:  Timestep too small; time = 2.8e-06\n", 1
        return "done\n", 0

    monkeypatch.setattr(waves, "run_deck", run_deck)
    deck = tmp_path / "deck.sp"
    write_deck(deck, ".option method=gear klu")
    waves.run_with_models(tmp_path, deck, "h.spice", "n.spice", "step", {"slots": 1}, bench.SOLVER)
    assert len(ran) == 2
    assert ".option method=gear klu\n" in ran[0]
    assert ".option method=gear\n" in ran[1]


def test_time_step_lost_without_the_solver_still_fails(tmp_path, monkeypatch):
    from rowtick import waves
    monkeypatch.setattr(waves, "run_deck", lambda workdir, name, variables=None:
                        ("doAnalyses: TRAN:  Timestep too small; time = 2.8e-06\n", 1))
    deck = tmp_path / "deck.sp"
    write_deck(deck, ".option method=gear klu")
    with pytest.raises(SimulationError, match="exited with 1"):
        waves.run_with_models(tmp_path, deck, "h.spice", "n.spice", "step", {"slots": 1}, bench.SOLVER)


def test_a_clean_first_step_is_not_run_again(tmp_path, monkeypatch):
    from rowtick import waves
    ran = []
    monkeypatch.setattr(waves, "run_deck", lambda workdir, name, variables=None: ran.append(name) or ("done\n", 0))
    deck = tmp_path / "deck.sp"
    write_deck(deck, ".option method=gear klu")
    waves.run_with_models(tmp_path, deck, "h.spice", "n.spice", "step", {"slots": 1}, bench.SOLVER)
    assert ran == ["step"]


def test_deck_without_the_solver_fails(tmp_path):
    from rowtick import waves
    deck = tmp_path / "deck.sp"
    write_deck(deck, ".option method=gear")
    with pytest.raises(SimulationError, match="solver"):
        waves.run_with_models(tmp_path, deck, "h.spice", "n.spice", "step", {"slots": 1}, bench.SOLVER)


def test_code_edge_deck_names_the_solver():
    assert bench.SOLVER in bench.DECK.read_text()
