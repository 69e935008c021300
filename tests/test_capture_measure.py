from pathlib import Path

import pytest
from ngspice_batch import run_deck

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
VREF = 1.024


def steps(start, *changes):
    # each change is (ns, volts or amps), with a 0.1 ns edge centred on its time
    points = [(0.0, start)]
    level = start
    for t, value in changes:
        points += [(t - 0.05, level), (t + 0.05, value)]
        level = value
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def pulses(rises, width=1.0):
    changes = []
    for t in rises:
        changes += [(t, VDD), (t + width, 0.0)]
    return steps(0.0, *changes)


def rail(tmin, vmin=0.731):
    # 1.0 V from 20 ns down to vmin and back in 20 ns; dips before droop_start and
    # after ready lie outside the window
    return (
        f"pwl(0 1.0 8n 1.0 10n 0.6 12n 1.0 20n 1.0 {tmin}n {vmin} {tmin + 20}n 1.0"
        " 174n 1.0 176n 0.5 178n 1.0)"
    )


# clk crosses mid-swing rising at 10.05 ns plus 20 ns multiples; the run stops on the
# falling edge at 180 ns after ready rises at 172 ns
CLK = f"pulse(0 {VDD} 10n 0.1n 0.1n 9.9n 20n)"

# holder: 0.7350 V at the end of its slot (52.8 ns), 0.7362 V before droop_done, 0.7360 V
# at droop_done + 8.5 ns (95.5 ns), 0.7345 V at 112.8 ns, 0.7354 V as the DAC samples (120 ns)
HOLDER = steps(0.95, (50, 0.7350), (60, 0.7362), (90, 0.7360), (110, 0.7345), (119, 0.7354))
# fresh branch: 0.7800 V to 110 ns, 0.7370 V at 112.8 ns, the end of its slot, 0.7372 V at 120 ns
FRESH = steps(0.95, (50, 0.7800), (110, 0.7370), (119, 0.7372))
# holder's last sample at 46 ns, fresh samples every 10 ns to 106 ns; both sample again
# after the DAC's sampling
HOLDER_TRACK = pulses([41, 131], width=5)
FRESH_TRACK = pulses([51, 61, 71, 81, 91, 101, 125], width=5)
# capture strobes every 5 ns from 48 ns, eight SAR strobes from 140 ns, one after ready
CAPTURE = [48 + 5 * k for k in range(14)]
SAR = [140 + 4 * k for k in range(8)]
# a sample fall before droop_done (80 ns), the DAC's sampling at 120 ns
SAMPLE = steps(0.0, (75, VDD), (80, 0.0), (100, VDD), (120, 0.0))
AIN = steps(0.9, (115, 0.7351), (125, 0.9))
# 5 mA before the window, 250 uA in it and 1 mA more for 20 ns, drawn from vdd_h
LOAD = steps(5e-3, (4.95, 250e-6), (100, 1.25e-3), (120, 250e-6))
IDD = 250 + 1000 * 20 / (172 - 5)


def code_bits(code, bit0_at=172, flip_at=185):
    # bit 0 set on the ready edge, every bit inverted after the stop
    sources = {}
    for n in range(8):
        bit = (code >> n) & 1
        changes = [(bit0_at, VDD)] if n == 0 and bit else []
        changes.append((flip_at, (1 - bit) * VDD))
        sources[f"code{n}"] = steps(bit * VDD if n else 0.0, *changes)
    return sources


INNER = ("hold_a", "hold_b", "sel_a", "track_a", "track_b", "cmp_clk", "sample", "ain")
FIGURES = """droop_mv stored_error_mv done_delay_ns code_error_mv idd_avg_ua stored_signed_mv
code_signed_mv conversion_error_mv buffer_error_mv converter_error_mv sar_strobes
strobe_quiet_ns hold_loss_mv code min_after_rising vmin held tmin""".split()


def run(tmp_path, droop_start="20e-9", stop=250, code=183, vref=VREF, **change):
    # change: a node's source, or None to leave the node out
    wave = dict(
        hold_a=HOLDER,
        hold_b=FRESH,
        sel_a=f"dc {VDD}",
        track_a=HOLDER_TRACK,
        track_b=FRESH_TRACK,
        cmp_clk=pulses(CAPTURE + SAR + [174]),
        sample=SAMPLE,
        ain=AIN,
        rail=rail(47),
        clk=CLK,
        droop_done=steps(0.0, (87, VDD)),
        ready=steps(0.0, (172, VDD)),
        par_vdd=f"dc {VDD}",
        par_vref=f"dc {vref}",
        **code_bits(code),
    )
    wave.update(change)
    inner = "\n".join(f"v{name} {name} ref {wave[name]}" for name in INNER if wave[name])
    outer = "\n".join(f"v{name} {name} 0 {value}" for name, value in wave.items() if name not in INNER and value)
    start = f"let droop_start = {droop_start}" if droop_start else ""
    echo = "\n".join(f'echo "{name} = $&{name}"' for name in FIGURES)
    deck = f"""capture measure known answers
.subckt probe ref
{inner}
.ends probe
xdut 0 probe
vdd_h vdd 0 {VDD}
iload vdd 0 {LOAD}
{outer}
.tran 0.05n {stop}n
.control
set num_threads=1
{start}
.include {ROOT / "bench" / "capture_measure.spice"}
echo "failed = $&failed"
if failed eq 0
{echo}
end
.endc
.end
"""
    return run_deck(tmp_path, deck)


def test_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["failed"] == 0
    assert figures["droop_mv"] == pytest.approx(269.0, abs=1e-3)
    assert figures["vmin"] == pytest.approx(0.731, abs=1e-6)
    # the rail crosses vmin + 1 uV 0.1 ps before its minimum
    assert figures["tmin"] == pytest.approx(47e-9, abs=1e-12)
    assert figures["done_delay_ns"] == pytest.approx(40.0, abs=1e-3)
    assert figures["held"] == pytest.approx(0.7360, abs=1e-6)
    assert figures["stored_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["stored_signed_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["code"] == 183
    assert figures["code_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["code_signed_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["idd_avg_ua"] == pytest.approx(IDD, rel=1e-3)
    assert figures["conversion_error_mv"] == pytest.approx(-1.4, abs=1e-3)
    assert figures["buffer_error_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["converter_error_mv"] == pytest.approx(-1.1, abs=1e-3)
    assert figures["hold_loss_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["sar_strobes"] == 8
    assert figures["strobe_quiet_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["min_after_rising"] == 0


def test_holder_in_both_orders(tmp_path):
    forward, _ = run(tmp_path)
    swapped, _ = run(
        tmp_path, hold_a=FRESH, hold_b=HOLDER, track_a=FRESH_TRACK, track_b=HOLDER_TRACK, sel_a="dc 0"
    )
    assert swapped["failed"] == 0
    for name in FIGURES:
        assert swapped[name] == pytest.approx(forward[name], abs=1e-9), name


@pytest.mark.parametrize("order", ["a_then_b", "b_then_a"])
def test_holder_at_droop_done_and_at_sampling(tmp_path, order):
    # sel_a changes between droop_done + 8.5 ns and the DAC's sampling: the stored value
    # follows the first holder, the conversion figures the second and its track
    if order == "a_then_b":
        change = dict(sel_a=steps(VDD, (100, 0.0)))
    else:
        change = dict(
            hold_a=FRESH, hold_b=HOLDER, track_a=FRESH_TRACK, track_b=HOLDER_TRACK, sel_a=steps(0.0, (100, VDD))
        )
    figures, _ = run(tmp_path, **change)
    assert figures["failed"] == 0
    assert figures["stored_signed_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["conversion_error_mv"] == pytest.approx(-3.2, abs=1e-3)
    assert figures["buffer_error_mv"] == pytest.approx(-2.1, abs=1e-3)
    assert figures["hold_loss_mv"] == pytest.approx(0.2, abs=1e-3)


def test_code_weights_and_reference(tmp_path):
    # 0b01001010 against 1.0 V: (74 + 0.5) / 256 V, below the rail minimum
    figures, _ = run(tmp_path, code=74, vref=1.0)
    assert figures["failed"] == 0
    assert figures["code"] == 74
    vcode = 74.5 / 256
    assert figures["code_signed_mv"] == pytest.approx((vcode - 0.731) * 1000, abs=1e-3)
    assert figures["code_error_mv"] == pytest.approx((0.731 - vcode) * 1000, abs=1e-3)
    assert figures["converter_error_mv"] == pytest.approx((vcode - 0.7351) * 1000, abs=1e-3)


def test_code_read_on_falling_clk_after_ready(tmp_path):
    # bit 0 comes 4 ns after ready, before the falling clk at 180 ns
    figures, _ = run(tmp_path, **code_bits(183, bit0_at=176))
    assert figures["failed"] == 0
    assert figures["code"] == 183


@pytest.mark.parametrize("tmin, rising", [(57, 1), (47, 0), (50.5, 1), (60.5, 0)])
def test_minimum_after_rising_or_falling_edge(tmp_path, tmin, rising):
    figures, _ = run(tmp_path, rail=rail(tmin))
    assert figures["failed"] == 0
    assert figures["min_after_rising"] == rising
    assert figures["done_delay_ns"] == pytest.approx(87 - tmin, abs=1e-3)


def test_strobe_high_as_dac_samples(tmp_path):
    # a strobe from 119.5 to 120.5 ns is high at the sampling and not counted
    figures, _ = run(tmp_path, cmp_clk=pulses(CAPTURE + [119.5] + SAR + [174]))
    assert figures["failed"] == 0
    assert figures["strobe_quiet_ns"] == 0
    assert figures["sar_strobes"] == 8


def test_strobe_count(tmp_path):
    figures, _ = run(tmp_path, cmp_clk=pulses(CAPTURE + [130] + SAR[:6] + [174]))
    assert figures["failed"] == 0
    assert figures["sar_strobes"] == 7
    assert figures["strobe_quiet_ns"] == pytest.approx(10.0, abs=1e-3)


GARBLED = {
    "code3_not_settled": dict(code3=f"dc {VDD / 2}"),
    "no_ready": dict(ready="dc 0"),
    "no_droop_done": dict(droop_done="dc 0"),
    "no_sample_after_droop_done": dict(sample=steps(0.0, (75, VDD), (80, 0.0))),
    "no_strobe_after_sampling": dict(cmp_clk=pulses(CAPTURE)),
    "no_droop_start": dict(droop_start=None),
    "run_ends_before_falling_clk": dict(stop=178),
    "missing_code5": dict(code5=None),
    "missing_code0": dict(code0=None),
    "missing_clk": dict(clk=None),
    "missing_par_vref": dict(par_vref=None),
    "missing_par_vdd": dict(par_vdd=None),
    "missing_rail": dict(rail=None),
    "missing_ain": dict(ain=None),
    "missing_sel_a": dict(sel_a=None),
    "missing_track_b": dict(track_b=None),
    "missing_hold_a": dict(hold_a=None),
    "missing_cmp_clk": dict(cmp_clk=None),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(tmp_path, case):
    figures, output = run(tmp_path, **GARBLED[case])
    assert figures["failed"] == 1
    assert "figures withheld" in output
    assert not set(figures) & set(FIGURES)
