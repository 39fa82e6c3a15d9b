"""Input transitions of a combinational cell, and a history tour for characterisation.

A cell with n inputs (in a fixed pin order) has input states 0 .. 2^n - 1; a state is
an int bitmask in which bit i is the value of input i: ``(state >> i) & 1``.
A transition is a pair (prev, cur).  A history triple (h, p, c) means the inputs held
state h in the window before p, then went p -> c.

The history tour is one input sequence s_0, s_1, ..., s_L for a single transient run:
window i is the transition s_i -> s_{i+1}, and every single-input transition p -> c is
measured once after every earlier state h != p.  Settled starts (p, p, c) are not in
the tour; they are simulated from a DC operating point.
"""
from __future__ import annotations

from collections import Counter, defaultdict
from numbers import Integral
from typing import Callable, Iterator


def bits(state: int, n: int) -> tuple[int, ...]:
    """Input values of ``state``: element i is input i."""
    return tuple((state >> i) & 1 for i in range(n))


def state_of(values) -> int:
    """State of input ``values`` (element i is input i); inverse of :func:`bits`."""
    state = 0
    for i, v in enumerate(values):
        if v not in (0, 1):
            raise ValueError(f"input {i} has value {v!r}, not 0 or 1")
        state |= v << i
    return state


def _hamming(a: int, b: int) -> int:
    return bin(a ^ b).count("1")


def all_transitions(n: int) -> list[tuple[int, int]]:
    """Every (prev, cur) pair over n inputs, prev == cur included: 4^n pairs."""
    return [(p, c) for p in range(1 << n) for c in range(1 << n)]


def output_changing(n: int, outputs: list[Callable[[int], int]]) -> list[tuple[int, int]]:
    """Transitions of :func:`all_transitions` in which at least one output changes.

    ``outputs`` holds one function per output, mapping a state to 0 or 1.
    """
    return [(p, c) for p, c in all_transitions(n)
            if any(f(p) != f(c) for f in outputs)]


def rca_transitions(nbits: int) -> Iterator[tuple[int, int]]:
    """All (prev, cur) pairs, prev != cur, over the 2*nbits + 1 inputs of an
    nbits-wide ripple-carry adder (A, B and carry in)."""
    count = 1 << (2 * nbits + 1)
    for p in range(count):
        for c in range(count):
            if p != c:
                yield p, c


def rca_transition_count(nbits: int) -> int:
    """Number of pairs :func:`rca_transitions` yields, counted by enumeration."""
    return sum(1 for _ in rca_transitions(nbits))


def single_input_transitions(n: int) -> list[tuple[int, int]]:
    """Pairs (prev, cur) that differ in exactly one input: n * 2^n pairs."""
    return [(p, p ^ (1 << i)) for p in range(1 << n) for i in range(n)]


def switching_input(prev: int, cur: int) -> int:
    """Index of the one input that differs between ``prev`` and ``cur``.

    Raises ValueError unless exactly one input differs.
    """
    diff = prev ^ cur
    if diff <= 0 or diff & (diff - 1):
        raise ValueError(f"{prev} -> {cur} does not change exactly one input")
    return diff.bit_length() - 1


def required_triples(n: int) -> set[tuple[int, int, int]]:
    """All (h, p, c) with p -> c single-input and h != p: n * 2^n * (2^n - 1)."""
    return {(h, p, c) for p, c in single_input_transitions(n)
            for h in range(1 << n) if h != p}


def settled_triples(n: int) -> set[tuple[int, int, int]]:
    """(p, p, c) for every single-input p -> c: the starts from a DC operating point."""
    return {(p, p, c) for p, c in single_input_transitions(n)}


def euler_circuit(edges: list, start) -> list:
    """Euler circuit through every edge of a directed multigraph, by Hierholzer's algorithm.

    ``edges`` is a list of (u, v) pairs; returns the nodes visited, starting and ending
    at ``start`` (len(edges) + 1 nodes).  Out-edges are taken in list order, so the
    result depends only on the input.  Raises ValueError if some node has in-degree
    different from out-degree, or if the edges are not all reachable from ``start``.
    """
    out_edges = defaultdict(list)
    balance = Counter()
    for u, v in edges:
        out_edges[u].append(v)
        balance[u] += 1
        balance[v] -= 1
    unbalanced = sorted((node for node, b in balance.items() if b), key=repr)
    if unbalanced:
        raise ValueError(f"graph is not balanced: out-degree != in-degree at "
                         f"{len(unbalanced)} nodes, e.g. {unbalanced[0]!r}")
    if not edges:
        return [start]
    used = defaultdict(int)          # next unused out-edge index per node
    stack = [start]
    circuit = []
    while stack:
        u = stack[-1]
        if used[u] < len(out_edges[u]):
            stack.append(out_edges[u][used[u]])
            used[u] += 1
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    if len(circuit) != len(edges) + 1:
        raise ValueError(f"graph is not connected: the circuit from {start!r} uses "
                         f"{len(circuit) - 1} of {len(edges)} edges")
    return circuit


def _required_degrees(n: int):
    """In- and out-degree of every pair node (h, p) in the required-triple graph."""
    indeg, outdeg = Counter(), Counter()
    for h, p, c in required_triples(n):
        outdeg[(h, p)] += 1
        indeg[(p, c)] += 1
    nodes = [(h, p) for h in range(1 << n) for p in range(1 << n) if h != p]
    return nodes, indeg, outdeg


def tour_lower_bound(n: int) -> int:
    """Fewest windows any history tour over n inputs can have, from degrees.

    Each window after the first ends one triple (s_{i-1}, s_i, s_{i+1}); these triples
    form a trail in the graph of pair nodes (h, p), which holds every required triple
    as an edge.  Let D be the sum over nodes of max(0, in - out) of the required-edge
    graph.  A trail leaves at most one node (its end) with in - out = 1, and each
    further edge lowers that sum by at most one, so at least D - 1 further edges are
    needed; the first window adds one more.
    """
    nodes, indeg, outdeg = _required_degrees(n)
    surplus = sum(max(0, indeg[v] - outdeg[v]) for v in nodes)
    return sum(outdeg.values()) + max(surplus - 1, 0) + 1


def history_tour(n: int) -> list[int]:
    """Shortest state sequence in which every required triple occurs exactly once.

    Pair nodes (h, p), h != p; each required triple (h, p, c) is the edge
    (h, p) -> (p, c).  Nodes with in-degree above out-degree are joined to nodes with
    out-degree above in-degree through connector edges (x, y) -> (y, v), y -> v a
    multi-input step, solving the transport separately for each middle state y.  An
    Euler circuit of the balanced graph is cut open at one connector (preferably one
    through state 0), which makes the tour one window shorter than the closed
    circuit and equal to :func:`tour_lower_bound`.  Deterministic.
    """
    required = sorted(required_triples(n))
    nodes, indeg, outdeg = _required_degrees(n)
    edges = [((h, p), (p, c)) for h, p, c in required]

    surplus, deficit = defaultdict(list), defaultdict(list)
    for x, y in nodes:
        d = indeg[(x, y)] - outdeg[(x, y)]
        if d > 0:
            surplus[y].append([(x, y), d])       # grouped by its second state
        elif d < 0:
            deficit[x].append([(x, y), -d])      # grouped by its first state
    for y in sorted(surplus):
        sources, sinks = surplus[y], deficit.get(y, [])
        i = j = 0
        while i < len(sources) and j < len(sinks):
            (src, s_left), (dst, d_left) = sources[i], sinks[j]
            if _hamming(dst[0], dst[1]) < 2:
                raise RuntimeError(f"connector into {dst} would repeat a required triple")
            k = min(s_left, d_left)
            edges.extend([(src, dst)] * k)
            sources[i][1] -= k
            sinks[j][1] -= k
            i += sources[i][1] == 0
            j += sinks[j][1] == 0

    balance = Counter()
    for u, v in edges:
        balance[u] += 1
        balance[v] -= 1
    if any(balance.values()):
        raise RuntimeError(f"connectors did not balance the triple graph for n = {n}")

    circuit = euler_circuit(edges, edges[0][0])   # raises if not connected
    steps = len(circuit) - 1
    connectors = [k for k in range(steps)
                  if _hamming(*circuit[k + 1]) != 1]   # edge k enters a multi-input step
    if connectors:
        through_zero = [k for k in connectors if circuit[k][1] == 0]
        k = (through_zero or connectors)[0]
        # Drop edge k: start at its head, wrap around, end at its tail.
        trail = circuit[k + 1:] + circuit[1:k + 1]
    else:
        trail = circuit
    return [trail[0][0]] + [p for _, p in trail]


def tour_coverage(tour: list[int], n: int) -> Counter:
    """Count of triples (s_{i-1}, s_i, s_{i+1}) in ``tour`` whose last step is single-input."""
    return Counter((tour[i - 1], tour[i], tour[i + 1]) for i in range(1, len(tour) - 1)
                   if _hamming(tour[i], tour[i + 1]) == 1)


def _check_cover(tour: list[int], n: int, wanted: set, coverage, what: str,
                 unit: str = "triples", single_steps: bool = False) -> None:
    """Raise ValueError unless every state of ``tour`` lies in 0 .. 2^n - 1, no two
    consecutive states are equal (with single_steps, each step changes one input), and
    coverage(tour) holds each item of ``wanted`` once."""
    bad = [(i, s) for i, s in enumerate(tour)
           if isinstance(s, bool) or not isinstance(s, Integral) or not 0 <= s < (1 << n)]
    if bad:
        raise ValueError(f"state out of range 0..{(1 << n) - 1}: tour[{bad[0][0]}] = {bad[0][1]!r}")
    equal = [i for i in range(len(tour) - 1) if tour[i] == tour[i + 1]]
    if equal:
        raise ValueError(f"equal consecutive states at tour[{equal[0]}] = tour[{equal[0] + 1}]"
                         f" = {tour[equal[0]]}")
    multi = [i for i in range(len(tour) - 1) if single_steps
             and _hamming(tour[i], tour[i + 1]) != 1]
    if multi:
        i = multi[0]
        raise ValueError(f"tour[{i}] = {tour[i]} -> tour[{i + 1}] = {tour[i + 1]} does not "
                         f"change exactly one input")
    seen = coverage(tour)
    problems = []
    missing = sorted(wanted - set(seen))
    if missing:
        problems.append(f"{len(missing)} of {len(wanted)} {what} {unit} missing, "
                        f"e.g. {missing[0]}")
    twice = sorted(t for t, k in seen.items() if k > 1)
    if twice:
        problems.append(f"{len(twice)} {what} {unit} occur more than once, e.g. {twice[0]}")
    if problems:
        raise ValueError("; ".join(problems))


def check_tour(tour: list[int], n: int) -> None:
    """Raise ValueError unless ``tour`` holds every required single-input triple once."""
    _check_cover(tour, n, required_triples(n), lambda x: tour_coverage(x, n), "required")


# == Full tour ================================================================================

def full_triples(n: int) -> set[tuple[int, int, int]]:
    """All (h, p, c) with h != p and p != c over n inputs: 2^n (2^n - 1)^2 triples, every
    transition (single- or multi-input) after every history."""
    m = 1 << n
    return {(h, p, c) for h in range(m) for p in range(m) for c in range(m)
            if h != p and p != c}


def full_tour(n: int) -> list[int]:
    """State sequence in which every triple of :func:`full_triples` occurs exactly once as three
    consecutive states.

    Pair nodes (h, p), h != p, and edges (h, p) -> (p, c) for every c != p: the line graph of
    the complete directed graph on the 2^n states. Every node has in- and out-degree 2^n - 1,
    so one Euler circuit holds every edge once. The sequence has 2^n (2^n - 1)^2 + 2 states;
    its first window starts settled. Deterministic.
    """
    if n < 1:
        raise ValueError(f"a full tour needs at least one input, not {n}")
    edges = [((h, p), (p, c)) for h, p, c in sorted(full_triples(n))]
    circuit = euler_circuit(edges, edges[0][0])
    return [circuit[0][0]] + [p for _, p in circuit]


def full_coverage(tour: list[int]) -> Counter:
    """Count of every triple (s_{i-1}, s_i, s_{i+1}) of ``tour``."""
    return Counter((tour[i - 1], tour[i], tour[i + 1]) for i in range(1, len(tour) - 1))


def check_full_tour(tour: list[int], n: int) -> None:
    """Raise ValueError unless ``tour`` holds every triple of :func:`full_triples` once."""
    _check_cover(tour, n, full_triples(n), full_coverage, "full-tour")


# == Deep history tour ========================================================================

def deep_tuples(n: int, depth: int) -> set[tuple[int, ...]]:
    """Every walk of depth single-input steps over n inputs, as its depth + 1 states: 2^n n^depth
    walks. The last step is the judged transition, and the states before it are the previous
    state, the history and the states further back."""
    if n < 1 or depth < 1:
        raise ValueError(f"a deep history tour needs at least one input and one step, not "
                         f"{n} inputs and {depth} steps")
    walks = [(s,) for s in range(1 << n)]
    for _ in range(depth):
        walks = [w + (w[-1] ^ (1 << i),) for w in walks for i in range(n)]
    return set(walks)


def deep_history_tour(n: int, depth: int) -> list[int]:
    """State sequence of single-input steps in which every walk of :func:`deep_tuples` occurs
    exactly once as depth + 1 consecutive states.

    Nodes are the walks of depth - 1 steps and each walk of depth steps is the edge from its
    first depth states to its last depth states. Every node has in- and out-degree n, so one
    Euler circuit holds every edge once. The sequence has 2^n n^depth + depth states; window
    w >= depth - 1 ends the walk tour[w - depth + 1 .. w + 1]. Deterministic.
    """
    edges = [(walk[:-1], walk[1:]) for walk in sorted(deep_tuples(n, depth))]
    circuit = euler_circuit(edges, edges[0][0])
    return list(circuit[0]) + [node[-1] for node in circuit[1:]]


def deep_coverage(tour: list[int], depth: int) -> Counter:
    """Count of every depth + 1 consecutive states of ``tour``."""
    return Counter(tuple(tour[i - depth + 1:i + 2]) for i in range(depth - 1, len(tour) - 1))


def check_deep_tour(tour: list[int], n: int, depth: int) -> None:
    """Raise ValueError unless every state of ``tour`` lies in 0 .. 2^n - 1, every step changes
    one input and the tour holds every walk of :func:`deep_tuples` once."""
    _check_cover(tour, n, deep_tuples(n, depth), lambda x: deep_coverage(x, depth), "deep",
                 f"{depth}-step walks", single_steps=True)


def two_back_sequences(n: int) -> list[tuple[int, int, int, int]]:
    """(second history, history, previous, current) of three single-input steps, each run as
    its own analysis from the DC operating point at the second history: 2^n n^3 sequences."""
    return sorted(deep_tuples(n, 3))
