import json

import pytest

from power_keel import search, sizer, spice

FIGURES = {
    "tt": {"worst_error_pct": 0.5, "phase_margin_deg": 80.0, "supply_ua": 28.0, "least_va_v": 0.56,
           "drift_pct": 0.4},
    "ss_cold": {"worst_error_pct": -1.5, "phase_margin_deg": 60.0, "supply_ua": 25.0, "least_va_v": 0.55},
}


def test_corners_add_the_crossed_pairings():
    found = search.corners()
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"} <= set(found)
    crossed = {name: corner for name, corner in found.items() if name.endswith("_crossed")}
    assert len(crossed) == 2
    for name, corner in crossed.items():
        origin = found[name.removesuffix("_crossed")]
        assert corner["libraries"][1] == origin["libraries"][1]
        assert {corner["libraries"][2][1], origin["libraries"][2][1]} == {"hbt_wcs", "hbt_bcs"}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_both_orders(order):
    figures = {name: FIGURES[name] for name in order}
    assert search.worst(figures, "phase_margin_deg", pick=min) == ("ss_cold", 60.0)
    assert search.worst(figures, "supply_ua", pick=max) == ("tt", 28.0)
    assert search.worst(figures, "worst_error_pct", magnitude=True) == ("ss_cold", -1.5)
    assert search.worst(figures, "worst_error_pct") == ("tt", 0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(search.SearchError, match="no corner"):
        search.worst({}, "supply_ua")


def test_score_is_the_worst_error_when_every_limit_holds():
    assert search.score(FIGURES, 5.0) == pytest.approx(1.5)


@pytest.mark.parametrize("corner, key, value", [
    ("ss_cold", "phase_margin_deg", 44.9),
    ("tt", "supply_ua", 40.1),
    ("tt", "drift_pct", 2.01),
    ("ss_cold", "least_va_v", 0.44),
])
def test_score_just_past_each_limit(corner, key, value):
    figures = json.loads(json.dumps(FIGURES))
    figures[corner][key] = value
    assert search.score(figures, 5.0) > 1.5
    inside = json.loads(json.dumps(FIGURES))
    assert search.score(inside, 5.0) == pytest.approx(1.5)


def test_score_just_past_four_sigma():
    assert search.score(FIGURES, 3.99) > 1.5
    assert search.score(FIGURES, 4.0) == pytest.approx(1.5)


def test_points_cover_the_trimmed_spread_row():
    assert len(search.point_names()) == len(search.TEMPS_C) * len(search.SUPPLIES_V) == 9


def test_missing_kit_library_fails(tmp_path):
    corner = dict(search.corners()["tt"])
    corner["libraries"] = [("cornerMOShv.lib", "mos_nokit"), *corner["libraries"][1:]]
    with pytest.raises(spice.SpiceError):
        search.evaluate_corner("netlist/keel_iref.spice", "ss_cold", corner, tmp_path)


def test_same_seed_gives_the_same_sizing(tmp_path, sizer_models, gmid_tables):
    runs = []
    for attempt in ("first", "again"):
        data = search.run(seed=3, trials=1, workers=2, folder=tmp_path / attempt, tables=gmid_tables,
                          corner_names=["ss_cold"], progress=print, models=sizer_models, candidates=(0.0,),
                          cascode_widths=(4.0,), cascode_lengths=(0.5, 0.6))
        for key in ("wall_s", "ngspice_cpu_s"):
            data["search"].pop(key)
        runs.append(json.dumps(data, sort_keys=True))
    assert runs[0] == runs[1]
    assert json.loads(runs[0])["search"]["seed"] == 3


def test_unknown_corner_is_refused(tmp_path, sizer_models):
    with pytest.raises(search.SearchError, match="no corner named nowhere"):
        search.run(trials=1, folder=tmp_path, corner_names=["nowhere"], models=sizer_models)


def test_unknown_choice_is_refused(sizer_models, gmid_tables):
    with pytest.raises(sizer.SizerError, match="unknown sizing choices: width"):
        sizer.first_cut(models=sizer_models, tables=gmid_tables, choices={"width": 3})
