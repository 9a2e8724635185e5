import json
import shutil
import tomllib
from pathlib import Path

import pytest

from glaprim import kit, sim
from blocks.lvds_tx import vod_check

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "tests/cases/vod_check_sizing.json"
LIMITS = ROOT / "signoff/lvds_tx.limits.toml"


def row_limits():
    config = tomllib.loads((ROOT / "signoff/lvds_tx.toml").read_text())
    row = next(r for r in config["spec"] if r["name"] == "vod_check")
    assert row["figure"] == "dc.vod_check_ratio"
    return row["min"], row["max"]


def sizing():
    return json.loads(SIZING.read_text())


def expected(name="tt", values=None):
    return vod_check.model(values or sizing(), sim.corners(LIMITS)[name])["vod_mv"]


def write_log(folder, values):
    path = folder / "run.log"
    lines = ["Note: no compatibility mode selected!", "vp = 1.430e+00"]
    for value in values:
        lines += [f"vod_mv = {value}", "vos_v = 1.25"]
    path.write_text("\n".join(lines) + "\n")
    return path


def check(capsys, args):
    """Exit status and the printed ratios, each judged against the row's limits."""
    status = vod_check.main([*args, "--sizing", str(SIZING), "--limits", str(LIMITS)])
    out = capsys.readouterr()
    ratios = [float(line.split("=")[1]) for line in out.out.splitlines() if line.startswith("vod_check_ratio =")]
    low, high = row_limits()
    return status, ratios, all(low <= r <= high for r in ratios), out.err


def test_model_against_hand_figure_at_tt():
    # Rset: 9 segments of 260 ohm/sq x 17.44 um / (1 + 0.012) um + 2 x 35 ohm = 9 x 4550.63 = 40955.7 ohm
    # tail: 1.02382 V / 40955.7 ohm = 24.998 uA, x 2/2 x 3/1 x 48/1 = 3.5997 mA
    # load: sense 2 x 4 x (260 x 9.5 / 1.012 + 70) = 20085.7 ohm, parallel to 100 ohm = 99.505 ohm
    figures = vod_check.model(sizing(), sim.corners(LIMITS)["tt"])
    assert figures["rset_kohm"] == pytest.approx(40.9557, rel=1e-4)
    assert figures["tail_ma"] == pytest.approx(3.5997, rel=1e-4)
    assert figures["load_ohm"] == pytest.approx(99.505, rel=1e-4)
    assert figures["vod_mv"] == pytest.approx(358.19, rel=1e-3)


def test_rppd_terms_against_the_kit(tmp_path):
    """Segments of the Rset and sense shapes simulated at each corner against the model's segment."""
    sheets, terms = vod_check.kit_rppd()
    shapes = [(1.0, 17.44), (1.0, 9.5), (0.5, 15.0)]
    for corner in sim.corners(LIMITS).values():
        lines = [f"rppd at {corner.name}", sim.header(corner)]
        for k, (width, length) in enumerate(shapes):
            lines += [f"v{k} a{k} 0 1", f"xr{k} a{k} 0 0 rppd w={width}u l={length}u"]
        lines += [".control", "set num_threads=1", "op"]
        for k, _ in enumerate(shapes):
            lines += [f"let r{k} = -1 / i(v{k})", f'echo "resistance = $&r{k}"']
        lines += [".endc", ".end", ""]
        simulated = sim.run("\n".join(lines), tmp_path / corner.name, ["resistance"])["resistance"]
        numbers = {vod_check.sheet: sheets[corner.res], vod_check.delta: corner.temp - vod_check.NOMINAL_TEMP,
                   vod_check.tc1: terms["tc1"], vod_check.tc2: terms["tc2"], vod_check.tc_end: terms["tc_end"],
                   vod_check.end: terms["end_per_width"], vod_check.width_gain: terms["width_gain"]}
        for (width, length), value in zip(shapes, simulated):
            segment = vod_check.segment(length * 1e-6, width * 1e-6)
            assert float(segment.subs(numbers)) == pytest.approx(value, rel=1e-3), (corner.name, width, length)


def test_corners_follow_rppd_and_vbg():
    values = {name: expected(name) for name in ("tt", "ss_hot", "ff_cold")}
    assert values["ss_hot"] < values["tt"] < values["ff_cold"]
    assert expected("sf") == expected("fs") == values["tt"]


@pytest.mark.parametrize("ratio, passes", [(0.79, False), (1.21, False), (0.81, True), (1.19, True)])
@pytest.mark.parametrize("first", [True, False])
def test_ratio_just_past_each_limit(tmp_path, capsys, ratio, passes, first):
    model = expected()
    values = [ratio * model, model] if first else [model, ratio * model]
    status, ratios, within, _ = check(capsys, [str(write_log(tmp_path, values)), "--corner", "tt"])
    assert status == 0
    assert len(ratios) == 2
    assert ratios[0 if first else 1] == pytest.approx(ratio, abs=1e-4)
    assert within is passes


def test_halved_tail_in_the_model_fails(tmp_path, capsys):
    values = sizing()
    values["source"]["output_units"] //= 2
    halved = tmp_path / "halved.json"
    halved.write_text(json.dumps(values))
    model = expected()
    log = write_log(tmp_path, [model, model])
    status = vod_check.main([str(log), "--corner", "tt", "--sizing", str(halved), "--limits", str(LIMITS)])
    ratios = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("vod_check_ratio =")]
    low, high = row_limits()
    assert status == 0
    assert ratios == pytest.approx([2.0, 2.0], rel=1e-3)
    assert not all(low <= r <= high for r in ratios)


def test_halved_vod_fails(tmp_path, capsys):
    model = expected("ss_hot")
    status, ratios, within, _ = check(capsys, [str(write_log(tmp_path, [model / 2, model / 2])), "--corner", "ss_hot"])
    assert status == 0
    assert ratios == pytest.approx([0.5, 0.5], rel=1e-4)
    assert not within


def test_environment_of_a_post_script(tmp_path, capsys, monkeypatch):
    model = expected("ff_cold")
    write_log(tmp_path, [model, 1.1 * model])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    status, ratios, within, _ = check(capsys, [])
    assert status == 0
    assert ratios == pytest.approx([1.0, 1.1], rel=1e-4)
    assert within


def nokit_limits(tmp_path):
    text = LIMITS.read_text() + '\n[[corner]]\nname = "nokit_corner"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, message", [
    ("missing log", "no dc run log"),
    ("no figure", "0 values of vod_mv"),
    ("one state", "1 values of vod_mv"),
    ("not a number", "is no number"),
    ("nan", "is nan"),
    ("negative", "not above 0"),
    ("unknown corner", "no corner nokit_corner"),
    ("corner without vbg", "no vbg for corner nokit_corner"),
    ("missing sizing", "no sizing"),
    ("garbled sizing", "is no JSON"),
    ("sizing without ratios", "lacks 'nmos_mirror'"),
    ("no corner", "SIGNOFF_CORNER is not set"),
    ("no folder", "SIGNOFF_DIR is not set"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, monkeypatch, case, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    model = expected()
    log = tmp_path / "run.log"
    args = [str(log), "--corner", "tt", "--sizing", str(SIZING), "--limits", str(LIMITS)]
    if case != "missing log":
        write_log(tmp_path, [model, model])
    if case == "no figure":
        log.write_text("vos_v = 1.25\n")
    elif case == "one state":
        write_log(tmp_path, [model])
    elif case == "not a number":
        log.write_text(f"vod_mv = {model}\nvod_mv = 3.58e+02mV\n")
    elif case == "nan":
        log.write_text(f"vod_mv = nan\nvod_mv = {model}\n")
    elif case == "negative":
        log.write_text(f"vod_mv = {model}\nvod_mv = -{model}\n")
    elif case == "unknown corner":
        args[2] = "nokit_corner"
    elif case == "corner without vbg":
        args[2] = "nokit_corner"
        args[-1] = str(nokit_limits(tmp_path))
    elif case == "missing sizing":
        args[4] = str(tmp_path / "absent.json")
    elif case == "garbled sizing":
        (tmp_path / "sizing.json").write_text('{"reference": ')
        args[4] = str(tmp_path / "sizing.json")
    elif case == "sizing without ratios":
        values = sizing()
        del values["reference"]["nmos_mirror"]
        (tmp_path / "sizing.json").write_text(json.dumps(values))
        args[4] = str(tmp_path / "sizing.json")
    elif case == "no corner":
        args[1:3] = []
    elif case == "no folder":
        args[0:1] = []
    assert vod_check.main(args) == 1
    out = capsys.readouterr()
    assert "vod_check_ratio" not in out.out
    assert message in out.err
    assert out.err.startswith("vod_check:")


@pytest.mark.parametrize("damage, message", [
    ("cornerRES.lib", "res_wcs"),
    ("resistors_mod.lib", "tc1rc"),
    ("absent", "no kit model file"),
])
def test_garbled_kit_model_fails(tmp_path, damage, message):
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(models / name, tmp_path / name)
    if damage == "cornerRES.lib":
        text = (tmp_path / damage).read_text()
        (tmp_path / damage).write_text(text.replace(".LIB res_wcs", "* res_wcs removed"))
    elif damage == "resistors_mod.lib":
        text = (tmp_path / damage).read_text()
        (tmp_path / damage).write_text(text.replace("+tc1rc=-950e-6", "+tc1rc=none"))
    else:
        (tmp_path / "resistors_mod.lib").unlink()
    with pytest.raises(vod_check.CheckError, match=message):
        vod_check.kit_rppd(tmp_path)
