import json
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import datasheet

CONFIGURATION = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_hot"

[[spec]]
name = "sfdr"
figure = "fft.sfdr_dbc"
min = 60
unit = "dBc"
about = "SFDR"

[[spec]]
name = "stress_fft"
figure = "fft.stress_margin_mv"
min = 0
unit = "mV"
about = "least stress margin"

[[spec]]
name = "junction_fft"
figure = "fft.junction_forward_mv"
max = 300
unit = "mV"
about = "largest junction forward bias"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -10
max = 10
unit = "mV"
about = "offset"
samples = 30
statistic = "3sigma"
corners = ["tt"]
"""


def make_run(folder, values, logs=None, report=None):
    """A run folder with its report, values.csv, table.md and the logs given as {bench/corner: text}."""
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report or {"verdict": "OPEN", "checks": {}}))
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},mV,schematic' for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    for where, text in (logs or {}).items():
        where, _, log = where.partition(":")
        (folder / "spec" / where).mkdir(parents=True)
        (folder / "spec" / where / (log or "post.log")).write_text(text)
    configuration = folder / "configuration.toml"
    configuration.write_text(CONFIGURATION)
    return datasheet.load(folder, "abc1234", "2026-12-25", [configuration])


SFDR = [("tt", 70.0), ("ss_cold", 65.0), ("ss_hot", 80.0), ("ff_hot", 75.0)]


@pytest.mark.parametrize("order", [SFDR, SFDR[::-1]])
def test_min_typ_max_over_corners(tmp_path, order):
    run = make_run(tmp_path, [("sfdr", corner, value) for corner, value in order])
    assert datasheet.summary(run, "sfdr") == ("65 (ss_cold)", "70", "80 (ss_hot)", "")


def test_typ_is_the_tt_figure_not_the_middle(tmp_path):
    run = make_run(tmp_path, [("sfdr", "tt", 90.0), ("sfdr", "ss_cold", 61.0), ("sfdr", "ss_hot", 62.0), ("sfdr", "ff_hot", 63.0)])
    assert datasheet.summary(run, "sfdr")[1] == "90"


def test_three_sigma_row_gives_mean_and_bounds(tmp_path):
    run = make_run(tmp_path, [("offset", "tt, 3sigma of 30 samples", -8.0), ("offset", "tt, 3sigma of 30 samples", 6.0)])
    low, typ, high, remark = datasheet.summary(run, "offset")
    assert (low, typ, high) == ("-8", "-1", "6")
    assert "3sigma of 30 samples" in remark


def test_missing_corner_is_named_and_not_zero(tmp_path):
    # signoff gives a row no value when one corner printed none, so the logs are read
    logs = {"fft/tt": "sfdr_dbc = 70\n", "fft/ss_cold": "sfdr_dbc = 66\n", "fft/ss_hot": "post fft: no figure\n"}
    run = make_run(tmp_path, [], logs)
    low, typ, high, remark = datasheet.summary(run, "sfdr")
    assert (low, typ, high) == ("66 (ss_cold)", "70", "70 (tt)")
    assert remark == "not measured at ss_hot; not run at ff_hot"


def test_row_without_any_figure_says_so(tmp_path):
    run = make_run(tmp_path, [])
    assert datasheet.summary(run, "sfdr") == ("not run", "not run", "not run", "")
    (tmp_path / "spec" / "fft" / "tt").mkdir(parents=True)
    assert datasheet.summary(run, "sfdr")[:3] == ("not measured",) * 3
    table = "\n".join(datasheet.characteristics(run))
    assert "not measured" in table and " 0\n" not in table


def test_model_figures_absent_are_not_run(tmp_path):
    run = make_run(tmp_path, [], {"fft/tt": "sfdr_dbc = 70\nsndr_db = 68\ngain_db = -0.01\n"})
    rows = "\n".join(datasheet.comparison(run))
    assert "     - not run\n     - 70\n     - n/a" in rows


def test_model_against_transistors_difference_sign(tmp_path):
    logs = {"fft/tt": "sfdr_dbc = 70\n", "model/tt:command.log": "model_sfdr_dbc = 71.5\n",
            "fft/ss_cold": "sfdr_dbc = 66\n", "model/ss_cold:command.log": "model_sfdr_dbc = 65.25\n"}
    run = make_run(tmp_path, [], logs)
    table = "\n".join(datasheet.comparison(run))
    assert "     - 71.5\n     - 70\n     - 1.5\n" in table
    assert "     - 65.25\n     - 66\n     - -0.75\n" in table


def test_supply_ramp_is_read_from_the_deck_that_ran(tmp_path):
    logs = {"rampup/ss_cold:run.sp": "* deck\n.param period=25n edge=125p ramp=1u constant_from=1.2u\n",
            "fft/tt:run.sp": ".param period=25n edge=125p\n"}
    run = make_run(tmp_path, [], logs)
    assert datasheet.supply_ramp_s(run, "rampup") == pytest.approx(1e-6)
    assert datasheet.supply_ramp_s(run, "fft") is None
    assert datasheet.supply_ramp_s(run, "step") is None
    assert datasheet.ramp_remark(run, "sfdr") == ""


def test_model_parameters_by_corner(tmp_path):
    logs = {"model/tt:command.log": "parameter settle_tau_s from the settling block: 7.5e-10\n",
            "model/ss_cold:command.log": "model bench: ngspice failed\n"}
    table = "\n".join(datasheet.model_parameters(make_run(tmp_path, [], logs)))
    assert "   * - settle\\_tau\\_s\n     - settling\n     - 7.5e-10\n     - not measured\n     - not run\n     - not run" in table


def test_model_parameters_give_the_unweighted_hold_noise(tmp_path):
    logs = {"model/tt:command.log": "parameter noise_hold_v from the noise_hold block: 0.0001969\n"
            "noise_hold: 341.5 uV rms at the outputs, 196.9 uV through the next stage's switches\n"}
    table = "\n".join(datasheet.model_parameters(make_run(tmp_path, [], logs)))
    assert "   * - noise\\_hold\\_v\n     - noise_hold\n     - 0.0001969\n" in table
    assert ("   * - output noise in hold, unweighted (V rms, not a parameter)\n     - noise_hold\n"
            "     - 0.0003415\n     - not run\n") in table


def test_model_parameters_split_a_list_and_refuse_a_garbled_value(tmp_path):
    logs = {"model/tt:command.log": "parameter transfer from the transfer block: [-1.6e-04, 0.9988, 2e-06]\n"}
    table = "\n".join(datasheet.model_parameters(make_run(tmp_path, [], logs)))
    assert "   * - transfer0\n     - transfer\n     - -0.00016\n" in table
    assert "   * - transfer2\n     - transfer\n     - 2e-06\n" in table
    logs = {"model/tt:command.log": "parameter settle_tau_s from the settling block: fast\n"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_parameters(make_run(tmp_path / "garbled", [], logs))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_names_the_least_margin_and_largest_bias(tmp_path, reverse):
    runs = [("tt", 8.0, 120.0, "xa gd +1.2 V at 3.000 ns", "xa sb +0.12 V at 4.000 ns"),
            ("ss_cold", 2.0, 90.0, "xb gs +1.1 V at 5.000 ns", "xb sb +0.09 V at 6.000 ns"),
            ("ss_hot", 5.0, 250.0, "xc ds +1.1 V at 7.000 ns", "xc bd +0.25 V at 8.000 ns")]
    logs = {f"fft/{corner}": f"stress_margin_mv = {margin}\nstress worst: {stress}\njunction_forward_mv = {bias}\njunction worst: {junction}\n"
            for corner, margin, bias, stress, junction in (runs[::-1] if reverse else runs)}
    run = make_run(tmp_path, [], logs)
    assert datasheet.worst_case(run, "stress_fft") == "xb gs +1.1 V at 5.000 ns, at ss_cold"
    assert datasheet.worst_case(run, "junction_fft") == "xc bd +0.25 V at 8.000 ns, at ss_hot"


def test_missing_report_fails_plainly(tmp_path, capsys):
    make_run(tmp_path, [("sfdr", "tt", 70.0)])
    (tmp_path / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json: cannot read"):
        datasheet.load(tmp_path, "abc1234", configuration=[tmp_path / "configuration.toml"])
    assert datasheet.main([str(tmp_path), "--commit", "abc1234"]) == 1
    assert "datasheet:" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path):
    make_run(tmp_path, [("sfdr", "tt", 70.0)])
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks":')
    with pytest.raises(datasheet.DatasheetError, match="not valid JSON"):
        datasheet.load(tmp_path, "abc1234", configuration=[tmp_path / "configuration.toml"])
    (tmp_path / "report.json").write_text("[]")
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.load(tmp_path, "abc1234", configuration=[tmp_path / "configuration.toml"])


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nsfdr,tt,abc,dBc,schematic\n",
                                  "row,where,value,unit,netlist\nsfdr,,70,dBc,schematic\n",
                                  "row;where;value\nsfdr;tt;70\n",
                                  "row,where,value,unit,netlist\nsfdr,tt,nan,dBc,schematic\n",
                                  "row,where,value,unit,netlist\nsfdr,tt,70,dBc,schematic,extra\n"])
def test_garbled_values_fail(tmp_path, text):
    make_run(tmp_path, [("sfdr", "tt", 70.0)])
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.load(tmp_path, "abc1234", configuration=[tmp_path / "configuration.toml"])


def test_missing_values_fail(tmp_path):
    make_run(tmp_path, [("sfdr", "tt", 70.0)])
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: cannot read"):
        datasheet.load(tmp_path, "abc1234", configuration=[tmp_path / "configuration.toml"])


def test_blocks_are_rewritten_in_place_and_must_exist():
    text = "Title\n\n.. begin generated run\n\nold\n\n.. end generated run\n\nkept\n"
    once = datasheet.replace_blocks(text, {"run": "new"}, "tools/datasheet.py", "sign-off run of commit abc1234")
    assert "old" not in once and "new" in once and once.endswith("kept\n")
    assert datasheet.replace_blocks(once, {"run": "new"}, "tools/datasheet.py", "sign-off run of commit abc1234") == once
    with pytest.raises(datasheet.DatasheetError, match="stress"):
        datasheet.replace_blocks(text, {"stress": "new"}, "tools/datasheet.py", "sign-off run of commit abc1234")


def test_settling_error_against_the_fitted_line():
    # 2 mV exponential tail with 1.5 ns time constant on a drooping final value
    import numpy
    import plots

    class Waves:
        time = numpy.arange(0, 200e-9, 0.05e-9)

        def node(self, name):
            output = 0.3 - 20.0 * self.time + 2e-3 * numpy.exp(-self.time / 1.5e-9)
            return output / 2 if name == "outp" else -output / 2

    since, error = plots.settling_error(Waves(), 0.0)
    assert since[-1] == pytest.approx(plots.SETTLING_SPAN_S, abs=0.1e-9)
    assert numpy.interp(10e-9, since, error) == pytest.approx(2e-3 * numpy.exp(-10 / 1.5), rel=0.02)


@pytest.mark.parametrize("margins", [(9.0, 3.0), (3.0, 9.0)])
def test_stress_plot_takes_the_least_margin(tmp_path, margins):
    import plots

    for bench, margin in zip(("fft", "step"), margins):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"stress_margin_mv = {margin}\nstress worst: x{bench} gd +1.2 V at 3.500 ns\n")
        (folder / "waves.raw").write_text("")
    run = datasheet.Run(tmp_path, "abc1234", "2026-12-25", "OPEN", ["tt"], {}, {}, {}, {}, True)
    margin, bench, _, device, pair, moment = plots.least_stress(run)
    assert (margin, device, pair, moment) == (3.0, "xstep" if margins[1] < margins[0] else "xfft", "gd", pytest.approx(3.5e-9))
    assert bench == device[1:]


def square(time, period, delay, rising_first, vdd=1.2, edge=20e-12):
    """A clock of the given period, high in the first half, delayed; the inverse when not rising_first."""
    phase = numpy.mod(time - delay, period)
    high = numpy.clip((period / 2 - phase) / edge + 0.5, 0, 1) * numpy.clip(phase / edge + 0.5, 0, 1)
    return vdd * (high if rising_first else 1 - high)


def test_phase_delays_recover_each_edge():
    period = 25e-9
    time = numpy.arange(0, 10 * period, 2e-12)
    # p1e falls 0.15 ns and rises 0.25 ns after clk, p1 falls 0.3 ns and rises 0.4 ns after clk
    nodes = {
        "clk": square(time, period, 0.0, True),
        "xdut.p1e": numpy.minimum(square(time, period, 0.15e-9, True), square(time, period, 0.25e-9, True)),
        "xdut.p1": numpy.minimum(square(time, period, 0.3e-9, True), square(time, period, 0.4e-9, True)),
        "xdut.p2": square(time, period, 0.6e-9, False),
    }
    delays = datasheet.phase_delays(time, nodes, 1.2)
    assert delays["p1e falls"] == pytest.approx(0.15e-9, abs=2e-12)
    assert delays["p1 falls"] == pytest.approx(0.3e-9, abs=2e-12)
    assert delays["p1e rises"] == pytest.approx(0.25e-9, abs=2e-12)
    assert delays["p1 rises"] == pytest.approx(0.4e-9, abs=2e-12)
    assert delays["p2 rises"] == pytest.approx(0.6e-9, abs=2e-12)
    assert delays["p2 falls"] == pytest.approx(0.6e-9, abs=2e-12)


def test_phase_delays_fail_on_a_phase_that_never_moves():
    period = 25e-9
    time = numpy.arange(0, 10 * period, 2e-12)
    clock = square(time, period, 0.0, True)
    nodes = {"clk": clock, "xdut.p1e": clock, "xdut.p1": clock, "xdut.p2": numpy.zeros_like(time)}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.phase_delays(time, nodes, 1.2)


CROSSED = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "pm_crossings"
figure = "loop.pm_dm_deg"
min = 55
unit = "deg"
about = "phase margin at each crossing"
corners = ["tt", "ss_cold"]
at = {vdd = [1.08, 1.32], temp = [-40, 125]}
"""


def crossed_run(folder, values, logs=None):
    make_run(folder, values, logs)
    (folder / "configuration.toml").write_text(CROSSED)
    return datasheet.load(folder, "abc1234", "2026-12-25", [folder / "configuration.toml"])


def test_crossing_row_names_the_crossing_of_each_extreme(tmp_path):
    values = [("pm_crossings", f"{corner} temp={temp} vdd={vdd}", 60.0 + index)
              for index, (corner, temp, vdd) in enumerate((corner, temp, vdd) for corner in ("tt", "ss_cold")
                                                          for temp in (-40, 125) for vdd in (1.08, 1.32))]
    low, typ, high, remark = datasheet.summary(crossed_run(tmp_path, values), "pm_crossings")
    assert low == "60 (tt devices, 1.08 V, -40 C)"
    assert high == "67 (ss_cold devices, 1.32 V, 125 C)"
    assert typ == "n/a" and remark == "over 8 crossings"


def test_crossing_without_a_value_is_read_from_its_own_run(tmp_path):
    # only one crossing printed a figure, and another printed none: neither is taken as the nominal run's
    logs = {"loop/ss_cold_temp_-40_vdd_1.08:run.log": "pm_dm_deg = 58.5\n", "loop/ss_cold:run.log": "pm_dm_deg = 70\n",
            "loop/tt_temp_125_vdd_1.32:run.log": "loop: no phase margin is printed\n"}
    found = datasheet.figures(crossed_run(tmp_path, [], logs), "pm_crossings")
    assert found["ss_cold devices, 1.08 V, -40 C"].values == [58.5]
    assert found["tt devices, 1.32 V, 125 C"].missing == "not measured"
    assert found["tt devices, 1.08 V, -40 C"].missing == "not run"


def test_crossings_are_named_as_signoff_writes_them():
    import results_table

    row = {"corners": ["ff_hot"], "at": {"vdd": [1.08, 1.32], "temp": -40}}
    assert [case[:3] for case in results_table.crossings(row)] == [
        ("ff_hot devices, 1.08 V, -40 C", "ff_hot temp=-40 vdd=1.08", "ff_hot_temp_-40_vdd_1.08"),
        ("ff_hot devices, 1.32 V, -40 C", "ff_hot temp=-40 vdd=1.32", "ff_hot_temp_-40_vdd_1.32"),
    ]
    assert results_table.where_key("tt, 3sigma of 30 samples") == "tt"
