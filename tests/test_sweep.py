import pytest

from herds.errors import HerdsError
from herds.spec import load_vm_spec
from herds.vm import driver, sweep
from herds.vm.sweep import Point


def point(vcm=0.2, share=0.4, iip3=(15.0, 19.0), current=7e-3, quarter=8.0, duty=23.0, overlap=0.0):
    return Point(vcm, share, iip3[0], iip3[1], current, quarter, duty, overlap)


def chosen(points, reverse):
    return sweep.choose(list(reversed(points)) if reverse else points)


@pytest.mark.parametrize("reverse", [False, True])
def test_binding_rows_decide_first(reverse):
    meets = point(vcm=0.25, iip3=(11.5, 19.0), quarter=12.0)
    misses = point(vcm=0.15, iip3=(22.0, 23.0), current=9.2e-3, quarter=6.0)
    assert chosen([meets, misses], reverse) == meets


@pytest.mark.parametrize("reverse", [False, True])
def test_the_stretch_iip3_decides_when_the_binding_rows_tie(reverse):
    # the design is not made weaker so that the quarter-width fault is caught
    stronger = point(vcm=0.15, share=0.3, iip3=(20.2, 23.0), quarter=11.0)
    weaker = point(vcm=0.15, share=0.4, iip3=(17.5, 20.7), quarter=8.9)
    assert chosen([stronger, weaker], reverse) == stronger


@pytest.mark.parametrize("reverse", [False, True])
def test_a_caught_fault_decides_when_the_stretch_ties(reverse):
    caught = point(vcm=0.25, iip3=(20.5, 22.0), current=8.0e-3, quarter=9.9)
    uncaught = point(vcm=0.15, iip3=(21.0, 22.0), current=7.0e-3, quarter=10.1)
    assert chosen([caught, uncaught], reverse) == caught


@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_current_decides_when_both_meet_the_stretch(reverse):
    lean = point(vcm=0.2, share=0.4, iip3=(20.5, 22.0), current=7.0e-3)
    hungry = point(vcm=0.15, share=0.3, iip3=(23.0, 25.0), current=8.0e-3)
    assert chosen([lean, hungry], reverse) == lean


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_figures_fall_to_the_lower_vcm_in_either_order(reverse):
    first, second = point(vcm=0.15), point(vcm=0.25)
    assert chosen([first, second], reverse) == first


@pytest.mark.parametrize("iip3, binding", [(10.99, False), (11.01, True)])
def test_iip3_just_either_side_of_its_margin(iip3, binding):
    assert point(iip3=(iip3, 19.0)).binding is binding
    assert point(iip3=(19.0, iip3)).binding is binding


@pytest.mark.parametrize("current, binding", [(9.01e-3, False), (8.99e-3, True)])
def test_current_just_either_side_of_its_margin(current, binding):
    assert point(current=current).binding is binding


@pytest.mark.parametrize("duty, binding", [(19.99, False), (20.01, True)])
def test_duty_just_either_side_of_its_row(duty, binding):
    assert point(duty=duty).binding is binding


@pytest.mark.parametrize("overlap, binding", [(4.01, False), (3.99, True)])
def test_overlap_just_either_side_of_its_row(overlap, binding):
    assert point(overlap=overlap).binding is binding


@pytest.mark.parametrize("quarter, caught", [(9.99, True), (10.01, False)])
def test_quarter_width_iip3_just_either_side_of_the_row(quarter, caught):
    assert point(quarter=quarter).caught is caught


@pytest.mark.parametrize("worst, shortfall", [(19.99, 0.01), (20.01, 0.0)])
def test_stretch_shortfall_just_either_side_of_20_dbm(worst, shortfall):
    assert point(iip3=(worst, 25.0)).stretch_shortfall == pytest.approx(shortfall, abs=1e-9)


@pytest.mark.parametrize("count", [1, 3, 5])
def test_the_grid_option_bounds_the_runs(count):
    assert len(sweep.grid(count)) == count * count
    assert sweep.runs_per_point() == len(driver.points_from_limits()) + len(sweep.RUNS) == 13


@pytest.mark.parametrize("count", [0, 6, 2.5, True])
def test_a_grid_outside_its_bounds_is_refused(count):
    with pytest.raises(HerdsError, match="--grid"):
        sweep.grid(count)


def test_a_failing_point_fails_the_sweep_with_its_name(in_root):
    spec = load_vm_spec("specs/vm.toml")
    calls = []

    def evaluator(point_spec, tables, rppd, folder):
        calls.append(point_spec.vcm_v)
        if len(calls) == 2:
            raise HerdsError("ngspice printed no figure iip3_dbm")
        return point(vcm=point_spec.vcm_v, share=point_spec.switch_share), {}

    with pytest.raises(HerdsError, match=r"sweep point VCM 0.15 V, switch share 0.4: ngspice printed no figure"):
        sweep.sweep(spec, None, None, "unused", 3, evaluator)
    assert len(calls) == 2


@pytest.mark.parametrize("missing", ["run", "figure"])
def test_a_missing_run_or_figure_is_never_read_as_zero(in_root, missing):
    spec = load_vm_spec("specs/vm.toml")
    results = {name: {"iip3_dbm": 15.0, "lo_current_ma": 7.0, "gain_db": -7.0, "lo_duty_pct": 23.0,
                      "lo_overlap_ps": 0.0} for name in sweep.RUNS}
    if missing == "run":
        del results["quarter"]
    else:
        del results["tt"]["iip3_dbm"]
    with pytest.raises(HerdsError, match="missing|printed no iip3_dbm"):
        sweep.point_from(spec, results)


def test_the_chosen_point_is_written_into_the_spec(in_root, tmp_path):
    copy = tmp_path / "vm.toml"
    copy.write_text((in_root / "specs" / "vm.toml").read_text())
    values = {"vcm_v": 0.15, "switch_share": 0.35, "lo_driver": "nor2_2"}
    sweep.rewrite_spec(copy, values, {"vcm_v": "lower for overdrive", "switch_share": "wider switch",
                                      "lo_driver": "least current"})
    spec = load_vm_spec(copy)
    assert (spec.vcm_v, spec.switch_share, spec.lo_driver) == (0.15, 0.35, "nor2_2")
    assert "# lower for overdrive\nvcm_v = 0.15" in copy.read_text()
    assert '# least current\nlo_driver = "nor2_2"' in copy.read_text()
    copy.write_text("kit = \"ihp-sg13g2\"\n")
    with pytest.raises(HerdsError, match="vcm_v once"):
        sweep.rewrite_spec(copy, {"vcm_v": 0.15}, {"vcm_v": "x"})
