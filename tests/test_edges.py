import math

import pytest

from blocks.lvds_tx import edges

STEP = 1e-12
SWING = 3.3
RAMP = 40e-12


def ramp(time, centre, rising):
    """A linear edge of RAMP around centre, from 0 to SWING or back."""
    if time <= centre - RAMP / 2:
        level = 0.0
    elif time >= centre + RAMP / 2:
        level = SWING
    else:
        level = SWING * (time - centre + RAMP / 2) / RAMP
    return level if rising else SWING - level


def waveform(crossings, din_edges=(1e-9, 2e-9, 3e-9), stop=4e-9):
    """Columns with din edges and each gate crossing where crossings[gate] says for each edge."""
    count = int(stop / STEP) + 1
    time = [k * STEP for k in range(count)]
    columns = {"time": time, "v(vdd)": [SWING] * count}

    def signal(rise_first, times):
        values = []
        for t in time:
            level = 0.0 if rise_first else SWING
            for k, centre in enumerate(times):
                rising = (k % 2 == 0) == rise_first
                if t > centre - RAMP / 2:
                    level = ramp(t, centre, rising)
            values.append(level)
        return values

    columns["v(din)"] = signal(True, din_edges)
    for gate, times in crossings.items():
        columns[f"v({gate})"] = signal(edges.AFTER_RISE[gate] > 0, times)
    return columns


def aligned(delay=100e-12, p_shift=0.0, overlap_p=30e-12, overlap_n=30e-12, din_edges=(1e-9, 2e-9, 3e-9)):
    """Gate crossings of a pre-driver whose P pair is p_shift later than its N pair."""
    crossings = {g: [] for g in edges.GATES}
    for k, start in enumerate(din_edges):
        rising = k % 2 == 0
        p_centre = start + delay + p_shift
        n_centre = start + delay
        # the p gate turning on goes first by the overlap, the n gate turning on too
        p_on, p_off = ("gp_outp", "gp_outn") if rising else ("gp_outn", "gp_outp")
        n_on, n_off = ("gn_outn", "gn_outp") if rising else ("gn_outp", "gn_outn")
        crossings[p_on].append(p_centre - overlap_p / 2)
        crossings[p_off].append(p_centre + overlap_p / 2)
        crossings[n_on].append(n_centre - overlap_n / 2)
        crossings[n_off].append(n_centre + overlap_n / 2)
    return crossings


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_skew_in_both_orders(shift):
    found = edges.edges(waveform(aligned(p_shift=shift)))
    assert len(found) == 3
    for edge in found:
        assert edge.skew == pytest.approx(shift, abs=0.05e-12)
        assert edge.overlap("p") == pytest.approx(30e-12, abs=0.05e-12)
        assert edge.overlap("n") == pytest.approx(30e-12, abs=0.05e-12)
    figures = dict(line.split(" = ") for line in edges.report(found).splitlines() if " = " in line)
    assert float(figures["skew_ps"]) == pytest.approx(15, abs=0.05)
    assert math.copysign(1, float(figures["signed_skew_ps"])) == math.copysign(1, shift)


def test_just_past_the_limit():
    found = edges.edges(waveform(aligned(p_shift=20.5e-12, overlap_p=-1e-12)))
    text = edges.report(found)
    assert "skew_ps = 20.500" in text
    assert text.count("overlap_p_ps = -1.000") == 3


def test_worst_edge_is_reported():
    crossings = aligned()
    crossings["gp_outp"][1] += 24e-12
    crossings["gp_outn"][1] += 24e-12
    text = edges.report(edges.edges(waveform(crossings)))
    assert "skew_ps = 24.000" in text


def test_missing_column_fails():
    columns = waveform(aligned())
    del columns["v(gn_outn)"]
    with pytest.raises(edges.WaveformError, match="gn_outn"):
        edges.edges(columns)


def test_gate_that_does_not_switch_fails():
    crossings = aligned()
    crossings["gn_outp"] = crossings["gn_outp"][:1]
    with pytest.raises(edges.WaveformError, match="crosses 0 times"):
        edges.edges(waveform(crossings))


def test_wrong_sense_fails():
    columns = waveform(aligned())
    columns["v(gp_outp)"], columns["v(gp_outn)"] = columns["v(gp_outn)"], columns["v(gp_outp)"]
    with pytest.raises(edges.WaveformError, match="wrong way"):
        edges.edges(columns)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "gates.txt"
    path.write_text("time v(vdd) v(din)\n0 3.3 0\n1e-12 nan 0\n2e-12 3.3 0\n")
    assert edges.main([str(path)]) == 1
    path.write_text("time v(vdd)\n0 3.3 0\n")
    assert edges.main([str(path)]) == 1
    assert edges.main([str(tmp_path / "absent.txt")]) == 1
    assert "edges:" in capsys.readouterr().err


def test_file_round_trip(tmp_path):
    columns = waveform(aligned(p_shift=5e-12))
    names = ["time", "v(vdd)", "v(din)", *[f"v({g})" for g in edges.GATES]]
    rows = [" ".join(names)] + [" ".join(f"{columns[n][k]:.6e}" for n in names)
                                for k in range(len(columns["time"]))]
    path = tmp_path / "gates.txt"
    path.write_text("\n".join(rows) + "\n")
    assert edges.main([str(path)]) == 0
