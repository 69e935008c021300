from pathlib import Path

import pytest
from ngspice_batch import run_deck

ROOT = Path(__file__).resolve().parent.parent

# track_a falls mid-swing at 6.15, 16.15 and 26.15 ns, track_b at 11.15, 21.15 and 31.15 ns
TRACK_A = "pulse(0 1 1n 0.1n 0.1n 5n 10n)"
TRACK_B = "pulse(0 1 6n 0.1n 0.1n 5n 10n)"
FLAT = "dc 1"

# rail from 1.0 V at 0 to 0.7 V at 20 ns (15 mV/ns), back at 30 mV/ns
RAIL = "pwl(0 1.0 20n 0.7 30n 1.0)"


def run(tmp_path, track_a=TRACK_A, track_b=TRACK_B, droop_start=2e-9, tdone=35e-9, tmin=20e-9):
    deck = f"""best sample known answers
.subckt tracks ref
va track_a ref {track_a}
vb track_b ref {track_b}
.ends tracks
xdut 0 tracks
vrail rail 0 {RAIL}
.control
save v(rail) v(xdut.track_a) v(xdut.track_b)
tran 0.05n 40n
let half = 0.5
let droop_start = {droop_start}
let tdone = {tdone}
let tmin = {tmin}
let failed = 0
.include {ROOT / "bench" / "best_sample.spice"}
echo "best = $&best"
echo "tprev = $&tprev"
echo "samples = $&samples"
echo "failed = $&failed"
.endc
.end
"""
    return run_deck(tmp_path, deck)


def test_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["failed"] == 0
    assert figures["best"] == pytest.approx(0.7 + 0.03 * 1.15, abs=1e-5)
    assert figures["tprev"] == pytest.approx(16.15e-9, abs=1e-12)
    assert figures["samples"] == 6


def test_branches_in_both_orders(tmp_path):
    forward, _ = run(tmp_path)
    swapped, _ = run(tmp_path, track_a=TRACK_B, track_b=TRACK_A)
    for name in ("best", "tprev", "samples"):
        assert swapped[name] == pytest.approx(forward[name], abs=1e-12)


def test_window(tmp_path):
    # only 11.15, 16.15, 21.15 and 26.15 ns lie after 8 ns and before 30 ns
    figures, _ = run(tmp_path, droop_start=8e-9, tdone=30e-9, tmin=12e-9)
    assert figures["samples"] == 4
    assert figures["tprev"] == pytest.approx(11.15e-9, abs=1e-12)
    assert figures["best"] == pytest.approx(0.7 + 0.03 * 1.15, abs=1e-5)


def test_no_sample_fails(tmp_path):
    figures, output = run(tmp_path, tdone=5e-9)
    assert figures["failed"] == 1
    assert "figures withheld" in output


def test_flat_track_fails(tmp_path):
    figures, output = run(tmp_path, track_a=FLAT, track_b=FLAT)
    assert figures["failed"] == 1
    assert "figures withheld" in output
