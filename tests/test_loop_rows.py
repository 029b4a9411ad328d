# ------------------------------------------------------------------------------
# test_loop_rows.py  the loop rows from the transistor run
# ------------------------------------------------------------------------------

import pytest

from benches import spice
from benches.loop import rows


def run(**changes):
    tran = {"tran_count_ok": 1, "tran_sign_ok": 1, "tran_track_window": 1,
            "tran_te_ps": 12.0, "tran_spur_dbc": -40.0, "tran_power_mw": 8.0}
    tran.update(changes)
    return tran


def test_locked_needs_count_sign_and_tracking():
    assert rows(run())["locked"] == 1
    for name in ("tran_count_ok", "tran_sign_ok", "tran_track_window"):
        assert rows(run(**{name: 0}))["locked"] == 0


def test_rows_are_the_transistor_figures():
    figures = rows(run(tran_te_ps=17.5, tran_spur_dbc=-35.0))
    assert figures["te_ps"] == 17.5
    assert figures["te_margin_ps"] == pytest.approx(7.5)
    assert figures["spur_margin_db"] == pytest.approx(3.0)
    assert figures["power_mw"] == 8.0


@pytest.mark.parametrize("name", ["tran_te_ps", "tran_spur_dbc", "tran_power_mw",
                                  "tran_track_window"])
def test_missing_transistor_figure_fails(name):
    tran = run()
    del tran[name]
    with pytest.raises(spice.BenchError):
        rows(tran)
