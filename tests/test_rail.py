import pytest

from conftest import CASES, ROOT
from ugvale.canvas.study import load_study
from ugvale.canvas.rail import (EIGHT, RailError, corner_values, eight_figures, fill, read_bench, segment_resistance,
                                single_figures)
from ugvale.params import Corner

FF = Corner("ff", "ff", 0.715, 125)
LOG = (CASES / "rail_current_dff_ff.txt").read_text()


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def eight_log(drops=(2e-3, 1e-3, 2e-3, 1e-3)):
    values = dict.fromkeys(EIGHT, 1e-5)
    values.update({name: FF.vdd for name in EIGHT if name.startswith("q_final_qrise")})
    values.update({name: 0.0 for name in EIGHT if name.startswith("q_final_qfall")})
    values.update(zip(("drop_vdd_qrise", "drop_vss_qrise", "drop_vdd_qfall", "drop_vss_qfall"), drops))
    return "\n".join(f"rail {name} {value:g} {EIGHT[name]}" for name, value in values.items())


# LOG READING
def test_good_log_gives_every_figure_in_si_units():
    figures = single_figures(LOG, FF.vdd)
    assert figures["ipeak_vdd_qrise"] == pytest.approx(40.5649e-6)
    assert figures["ipeak_vss_qfall"] == pytest.approx(42.4392e-6)
    assert figures["qedge_vdd_qrise"] == pytest.approx(16.2171e-15)
    assert figures["window"] == pytest.approx(3e-9)
    assert figures["ipeak_worst"] == pytest.approx(43.9074e-6)
    assert len(figures) == 20


@pytest.mark.parametrize("old, new, message", [
    ("rail qint_clk_qfall 3.08181E-15 C\n", "", "no rail figure qint_clk_qfall"),
    ("rail ipeak_vss_qrise 4.39074E-05 A", "rail ipeak_vss_qrise 4.39O74E-05 A", "no readable number"),
    ("rail window 3E-09 s", "rail window 3E-09 s\nrail window 3E-09 s", "window appears more than once"),
    ("rail qint_vdd_qfall 1.13493E-14 C", "rail qint_vdd_qfall nan C", "qint_vdd_qfall is nan"),
    ("rail qint_vdd_qfall 1.13493E-14 C", "rail qint_vdd_qfall -inf C", "not a finite number"),
    ("rail q_final_qrise 0.714974 V", "rail q_final_qrise 0.61 V", "q_final_qrise .* did not settle"),
    ("rail q_final_qfall 2.89406E-05 V", "rail q_final_qfall 0.08 V", "q_final_qfall .* did not settle"),
    ("rail ileak_after_qfall 6.27252E-08 A", "rail ileak_after_qfall 6.27252E-08 C", "in C, not A"),
    ("rail ileak_after_qfall 6.27252E-08 A", "rail ileak_after_qfall 6.27252E-08", "unparsed rail line"),
    ("rail window 3E-09 s", "rail window 3E-09 s\nrail drop 1E-3 V", "unexpected rail figure drop"),
    ("rail ipeak_vdd_qrise 4.05649E-05 A", "rail ipeak_vdd_qrise 0 A", "window missed the clock edge"),
])
def test_bad_log_fails(old, new, message):
    with pytest.raises(RailError, match=message):
        single_figures(changed(LOG, old, new), FF.vdd)


@pytest.mark.parametrize("vdd_peak, vss_peak", [(5e-5, 4e-5), (4e-5, 5e-5)])
def test_worst_peak_is_the_larger_rail(vdd_peak, vss_peak):
    log = changed(LOG, "rail ipeak_vdd_qfall 4.00601E-05 A", f"rail ipeak_vdd_qfall {vdd_peak:g} A")
    log = changed(log, "rail ipeak_vss_qfall 4.24392E-05 A", f"rail ipeak_vss_qfall {vss_peak:g} A")
    assert single_figures(log, FF.vdd)["ipeak_worst"] == 5e-5


@pytest.mark.parametrize("drops", [(3e-3, 1e-3, 2e-3, 1e-3), (1e-3, 1e-3, 2e-3, 3e-3)])
def test_worst_drop_of_eight_is_the_larger_rail(drops):
    assert eight_figures(eight_log(drops), FF.vdd)["drop_worst"] == 3e-3


def test_eight_fails_when_one_flip_flop_did_not_settle():
    log = changed(eight_log(), f"rail q_final_qrise_5 {FF.vdd:g} V", "rail q_final_qrise_5 0.3 V")
    with pytest.raises(RailError, match="q_final_qrise_5 .* did not settle"):
        eight_figures(log, FF.vdd)


# BENCH FILLING
def test_bench_takes_the_corner():
    deck = fill(read_bench("rail_current_dff.sp"), corner_values(FF))
    assert ".lib cornerMOSlv.lib mos_ff\n" in deck
    assert ".temp 125\n" in deck
    assert ".param vdd=0.715\n" in deck
    assert "@" not in deck


@pytest.mark.parametrize("old, new, message", [
    (".temp @TEMP@\n", "", "no '.temp @TEMP@' line"),
    (".temp @TEMP@\n", ".temp 125\n", "has '.temp 125' where"),
    (".param vdd=@VDD@\n", ".param vdd=@VDD@\n.param vdd=0.715\n", "2 lines of the kind '.param vdd=@VDD@'"),
    ("vrst reset_b 0 {vdd}", "vrst reset_b 0 @VDD@", "placeholder @VDD@ that the runner does not fill"),
])
def test_bench_without_its_placeholder_line_fails(old, new, message):
    bench = changed(read_bench("rail_current_dff.sp"), old, new)
    with pytest.raises(RailError, match=message):
        fill(bench, corner_values(FF))


def test_eight_bench_needs_the_segment_resistance():
    with pytest.raises(RailError, match="@RSEGMENT@ that the runner does not fill"):
        fill(read_bench("rail_eight_dff.sp"), corner_values(FF))


# RAIL RESISTANCE
def test_segment_resistance_at_ff():
    metal1 = load_study(ROOT / "params" / "canvas_study.toml")
    # 0.135 * (1 + 3400e-6 * 98) ohm/sq * 9.60 um / (1.12 - 0.064) um
    assert segment_resistance(125, 1.12, 9.60, metal1) == pytest.approx(1.63620, rel=1e-5)
    with pytest.raises(RailError, match="no width left"):
        segment_resistance(125, 0.06, 9.60, metal1)
