"""report.py's own figures, by hand: the settled-start share."""
import pandas as pd
import pytest

from orsac import OrsacError
from orsac.report import settled_share


def _rows(tmp_path, settled_a, tour_a, settled_b, tour_b):
    rows = []
    for cur, s, t in ((3, settled_a, tour_a), (2, settled_b, tour_b)):
        for hist, d in ((cur ^ 1, s), (0 if cur == 3 else 1, t)):   # hist == prev: settled
            rows.append(dict(pin="A", output="Y", changes=True, in_rise=cur == 3,
                             out_rise=cur == 3, cur=cur, prev=cur ^ 1, hist=hist,
                             slew=0.1, load=0.01, delay=d))
    p = tmp_path / "r.pkl"
    pd.DataFrame(rows).to_pickle(p)
    return p


@pytest.mark.parametrize("order", [0, 1])
def test_settled_share_by_hand(tmp_path, order):
    # entry 1: settled 110 ps against tour 100 ps (10 ps, 10 %); entry 2: settled 95 < 100
    a, b = ((110e-12, 100e-12), (95e-12, 100e-12))
    if order:
        a, b = b, a
    n, k, ps, pct = settled_share(_rows(tmp_path, *a, *b), "x")
    assert (n, k) == (2, 1)
    assert ps == pytest.approx(10.0) and pct == pytest.approx(10.0)


def test_settled_share_needs_its_rows(tmp_path):
    with pytest.raises(OrsacError, match="missing"):
        settled_share(tmp_path / "none.pkl", "x")
