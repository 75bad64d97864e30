"""ngspice's warnings on the kit's model cards against the spec's record (lowvolt/cardcheck.py):
each card says exactly the record; a log with one warning more, one fewer, or none at all is
refused; a card with a parameter planted into a copy of the kit stops lowvolt characterize
before any deck."""
import os

import pytest

from lowvolt import cardcheck
from lowvolt.kit import Kit, KitError

from conftest import lowvolt
from kitcopy import PATCHES, kit_copy

RECORD = ("version", "coremod", "capmod", "nseg")


def test_record_is_the_four_parameters():
    assert cardcheck.record() == RECORD


@pytest.mark.parametrize("process", ["TT", "FF", "SS"])
def test_each_card_says_exactly_the_record(kit, process):
    w = cardcheck.card_warnings(kit, process)
    assert set(w.ignored) == set(cardcheck.MODELS)
    assert all(p == RECORD for p in w.ignored.values()), w.ignored
    assert w.other == () and cardcheck.unexpected(w) == []


def _log(models, params=RECORD, extra=""):
    out = ["Note: No compatibility mode selected!", "Circuit: * lowvolt model-card check"]
    for k, m in enumerate(models):
        out += ["Warning: Model issue on line %d :" % (35 + 64 * k),
                f"  .model {m} bsimcmg_va type=1 version=107 bulkmod=1 ..."]
        out += [f"unrecognized parameter ({p}) - ignored" for p in params]
    out += [extra, "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    return "\n".join(out) + "\n"


def test_a_log_beside_the_record_is_refused():
    models = cardcheck.MODELS
    assert cardcheck.unexpected(cardcheck.parse(_log(models), "c")) == []
    # one parameter more, in every model
    more = cardcheck.unexpected(cardcheck.parse(_log(models, RECORD + ("nokitparam",)), "c"))
    assert len(more) == len(models) and "nokitparam" in more[0]
    # one fewer: the record no longer describes the card
    assert len(cardcheck.unexpected(cardcheck.parse(_log(models, RECORD[:3]), "c"))) == len(models)
    # one model among six with one more: that model alone
    text = _log(models[:1], RECORD + ("nokitparam",)) + _log(models[1:])
    bad = cardcheck.unexpected(cardcheck.parse(text, "c"))
    assert len(bad) == 1 and models[0] in bad[0]
    # a model not loaded at all, or nothing said: no proof the card was read as recorded
    assert len(cardcheck.unexpected(cardcheck.parse(_log(models[1:]), "c"))) == 1
    assert len(cardcheck.unexpected(cardcheck.parse("", "c"))) == len(models)
    # any other warning or error line
    for extra in ("Warning: singular matrix: check node d", "Error: unknown model type"):
        bad = cardcheck.unexpected(cardcheck.parse(_log(models, extra=extra), "c"))
        assert len(bad) == 1 and extra in bad[0], bad


def test_planted_card_parameter_stops_characterize(kit, tmp_path):
    root = kit_copy(kit.pdk_root, PATCHES / "card_unknown_parameter.patch", tmp_path / "pdk")
    faulty = Kit(root, kit.flow_home)
    with pytest.raises(KitError, match="nmos_rvt ignores .*nokitparam"):
        cardcheck.check_cards(faulty, ["TT"])
    cardcheck.check_cards(faulty, ["FF", "SS"])      # the other cards are the kit's
    p = lowvolt("characterize", "--cells", "INVx2", "--flavours", "R", "--corners", "TT_700mV_25C",
                "--jobs", "1", "--out", tmp_path / "build", env=dict(os.environ, PDK_ROOT=str(root)),
                check=False)
    assert p.returncode == 2 and "nokitparam" in p.stderr and "model cards" in p.stderr
    assert not (tmp_path / "build" / "lib").exists()
