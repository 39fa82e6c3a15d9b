import time

import pytest

from orsac.transitions import (
    all_transitions, bits, check_tour, euler_circuit, history_tour, output_changing,
    rca_transition_count, required_triples, settled_triples, single_input_transitions,
    state_of, switching_input, tour_coverage, tour_lower_bound)

# Full adder, input order (A, B, CIN).
FA_COUT = lambda s: int(bin(s).count("1") >= 2)
FA_SUM = lambda s: bin(s).count("1") & 1


def o2bb2ai_y(s):
    """o2bb2ai_1, input order (A1_N, A2_N, B1, B2): Y = (!B1&!B2) | (A1_N&A2_N)."""
    a1_n, a2_n, b1, b2 = bits(s, 4)
    return int((not b1 and not b2) or (a1_n and a2_n))


def test_bits_round_trip():
    assert bits(0b110, 3) == (0, 1, 1)
    assert all(state_of(bits(s, 4)) == s for s in range(16))
    with pytest.raises(ValueError):
        state_of((0, 2))


def test_full_adder_transitions():
    assert len(all_transitions(3)) == 64
    assert len(output_changing(3, [FA_COUT, FA_SUM])) == 44


def test_o2bb2ai_transitions():
    changing = output_changing(4, [o2bb2ai_y])
    n1 = sum(o2bb2ai_y(s) for s in range(16))
    n0 = 16 - n1
    assert (n0, n1) == (9, 7)
    assert len(changing) == n0 * n1 * 2 == 126


@pytest.mark.parametrize("nbits, count", [(2, 992), (3, 16256), (4, 261632)])
def test_rca_transition_count(nbits, count):
    m = 2 ** (2 * nbits + 1)
    assert rca_transition_count(nbits) == count == m * (m - 1)


def test_single_input_transitions():
    assert len(single_input_transitions(3)) == 24
    assert len(single_input_transitions(4)) == 64
    assert all(bin(p ^ c).count("1") == 1 for p, c in single_input_transitions(4))
    assert switching_input(0b101, 0b111) == 1
    for p, c in [(3, 3), (0, 3)]:
        with pytest.raises(ValueError):
            switching_input(p, c)


def test_triple_counts():
    assert len(required_triples(3)) == 168
    assert len(required_triples(4)) == 960
    assert len(settled_triples(3)) == 24
    assert len(settled_triples(4)) == 64


def test_euler_circuit():
    edges = [("a", "b"), ("b", "c"), ("c", "a"), ("a", "c"), ("c", "a")]
    circuit = euler_circuit(edges, "a")
    assert circuit == euler_circuit(edges, "a")
    assert circuit[0] == circuit[-1] == "a"
    assert sorted(zip(circuit, circuit[1:])) == sorted(edges)
    with pytest.raises(ValueError, match="not balanced"):
        euler_circuit([("a", "b"), ("b", "c")], "a")
    with pytest.raises(ValueError, match="not connected"):
        euler_circuit([("a", "b"), ("b", "a"), ("c", "d"), ("d", "c")], "a")


# Windows: 168 required triples + 96 - 1 connectors + the first window (n = 3);
# 960 + 704 - 1 + 1 (n = 4).  The closed Euler circuit is one window longer.
@pytest.mark.parametrize("n, windows", [(2, 32), (3, 264), (4, 1664)])
def test_history_tour(n, windows):
    t0 = time.perf_counter()
    tour = history_tour(n)
    elapsed = time.perf_counter() - t0
    check_tour(tour, n)
    assert len(tour) - 1 == tour_lower_bound(n) == windows
    coverage = tour_coverage(tour, n)
    assert set(coverage) == required_triples(n)
    assert set(coverage.values()) == {1}
    assert tour == history_tour(n)
    assert tour[0] == 0
    if n == 4:
        assert elapsed < 0.5


def test_check_tour_rejects():
    n = 3
    tour = history_tour(n)
    k = next(i for i in range(len(tour) // 2, len(tour) - 1) if tour[i - 1] != tour[i + 1])
    with pytest.raises(ValueError, match="missing"):
        check_tour(tour[:k] + tour[k + 1:], n)
    k = len(tour) // 2
    with pytest.raises(ValueError, match="more than once"):
        check_tour(tour[:k + 6] + tour[k + 1:], n)
    with pytest.raises(ValueError, match="equal consecutive"):
        check_tour(tour[:k] + [tour[k]] + tour[k:], n)
    with pytest.raises(ValueError, match="out of range"):
        check_tour(tour[:k] + [8] + tour[k + 1:], n)
