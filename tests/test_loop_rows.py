# ------------------------------------------------------------------------------
# test_loop_rows.py  the loop rows from the settling and transistor runs
# ------------------------------------------------------------------------------

import pytest

from benches.loop import rows


def runs(settle_te=10.0, tran_te=12.0, **tran_changes):
    settle = {"settle_locked": 1, "settle_te_ps": settle_te, "relock_cycles": 9,
              "model_fine_err_pct": 3.0, "model_phase_err_pct": 10.0}
    tran = {"tran_count_ok": 1, "tran_sign_ok": 1, "tran_track_window": 1,
            "tran_te_ps": tran_te, "tran_spur_dbc": -40.0, "tran_power_mw": 8.0}
    tran.update(tran_changes)
    return settle, tran


def test_locked_needs_both_runs():
    assert rows(*runs())["locked"] == 1
    for name in ("tran_count_ok", "tran_sign_ok", "tran_track_window"):
        assert rows(*runs(**{name: 0}))["locked"] == 0


def test_window_still_in_acquisition_is_not_locked():
    settle, tran = runs()
    del tran["tran_track_window"]
    assert rows(settle, tran)["locked"] == 0


@pytest.mark.parametrize("pair", [(10.0, 12.0), (12.0, 10.0)])
def test_te_is_the_worse_run(pair):
    figures = rows(*runs(*pair))
    assert figures["te_ps"] == 12.0
    assert figures["te_margin_ps"] == pytest.approx(13.0)
