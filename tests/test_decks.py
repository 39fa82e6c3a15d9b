# ---------------------------------------------------------------------------------------------
# test_decks.py    rendered decks held to their recorded digests
# ---------------------------------------------------------------------------------------------
import hashlib
import json

import pandas as pd
import pytest

from orsac import runs
from orsac.char import ArcDeck, Aux, arc_deck, aux_deck, run_arc_deck, run_aux

# The digest of each deck as 867ea10 rendered it, the kit root written $PDK_ROOT.
AUX_SHA256 = "13841104685cb2b28e309fd3ac8752d23285ebb2bad18268778f32745c824b53"
ARC_SHA256 = "ae750bae4e3f079c41f4a02b71430b880b00320cbc7b364d6f6e730cf134de24"
# The digest of each deck's measuring context (the rest of its cache key) as 867ea10 made it.
AUX_CONTEXT_SHA256 = "cdb6d37a976487d58a617d864df6b93895aa043f3bbf7015575e2424f440560b"
ARC_CONTEXT_SHA256 = "9510547f48cff68bc18a837c5b1a6c021ea87ee0f512a0e5a2b052051529308a"

PILOT_WINDOW = 10e-9                # s
DECK = ArcDeck("row1", 0.0306, [0.0017, 0.0073, 0.0241, 0.0551], 2e-9,
               [0b000, 0b001, 0b011, 0b111, 0b110, 0b100, 0b000],
               [(0b010, 0b011), (0b100, 0b000, 0b001)], copies=2)


def digest(setup, text: str) -> str:
    return hashlib.sha256(text.replace(str(setup.kit.pdk_root), "$PDK_ROOT").encode()).hexdigest()


def changed(name: str) -> str:
    return (f"the rendered {name} deck changed, and every cache key changes with it: a build "
            f"folder made before would run again. A wanted change updates the digest here.")


def test_the_auxiliary_deck_renders_as_recorded(fa_setup):
    text, _ = aux_deck(fa_setup, PILOT_WINDOW)
    assert digest(fa_setup, text) == AUX_SHA256, changed("auxiliary")


def test_the_arc_deck_renders_as_recorded(fa_setup):
    text = arc_deck(fa_setup, DECK)
    assert "settled start 100/000->001" in text and "* Cell copy 1" in text
    assert digest(fa_setup, text) == ARC_SHA256, changed("arc")


# == Measuring context of the cache key ========================================================

def test_the_measuring_contexts_key_as_recorded(fa_setup, monkeypatch, always_hit):
    contexts = []

    def record(text, context, base=None, label=""):
        contexts.append(json.dumps(context, sort_keys=True, default=str))
        return "0" * 64
    monkeypatch.setattr(runs, "cache_key", record)
    aux = Aux({s: {"COUT": 0.6 * (s & 1), "SUM": 0.6 * (s >> 1 & 1)} for s in range(8)},
              {s: 1e-12 * (s + 1) for s in range(8)}, {}, {"slowest": 3e-10})

    # auxiliary deck, then one arc deck
    monkeypatch.setattr(fa_setup, "cache", always_hit(aux))
    run_aux(fa_setup, runs.Cores(1))
    monkeypatch.setattr(fa_setup, "cache", always_hit(pd.DataFrame()))
    run_arc_deck(fa_setup, DECK, aux)

    found = [hashlib.sha256(text.encode()).hexdigest() for text in contexts]
    assert found == [AUX_CONTEXT_SHA256, ARC_CONTEXT_SHA256], (
        "a measuring context of the cache key changed (names or values), and every cache key "
        "changes with it. A wanted change updates the digests here.")
