# Supply split tests

import re

import numpy as np
import pytest

from amux import MeasureError
from amux.post import post_power
from amux.power import parse_elements, rise_charge, supply_shares
from amux.stress import ListingError
from test_post import figures, write_raw

TIME = np.arange(0.0, 100.0001e-9, 0.05e-9)
VDD = 1.8
SWITCH = 55e-9
MICRO = 1e-6
CLOCK_PERIOD = 5e-9
PIN_CAPACITANCE = 20e-15
PIN_RINGING = 16e-6

CARDS = [
    "m.xdut.xseq.x1.x0.msky130_fd_pr__pfet_01v8_hvt vdd a n1 vdd x1.x0:pshort_model l=0.15 w=1",
    "m.xdut.xcore.xhold.xmpa.msky130_fd_pr__pfet_01v8 x pre_b vdd vdd xmpa:pshort_model l=0.15 w=200",
    "m.xdut.xcore.xclkgen.xpre_stack_cap.msky130_fd_pr__pfet_01v8 vdd p vdd vdd xcap:pshort_model l=1 w=5",
    "m.xdut.xcore.xch0.xsw.xboot.xmd1.msky130_fd_pr__nfet_01v8 g vdd xd 0 xmd1:nshort_model l=0.15 w=2",
    "c.xdut.xcore.xclkgen.xcap.c1 vdd n2 c=1e-14",
    "c.xdut.xcore.xch1.xsw.cpw pw vdd 4.8e-14",
    "vdd vdd 0 1.8",
    "vbench bench 0 1.8",
    "m.xload.xn.msky130_fd_pr__nfet_01v8 bench hold bench 0 xload.xn:nshort_model l=0.15 w=2",
]


def listing_text(cards):
    lines = ["\tmux power check", "", "     1 : mux power check"]
    lines += [f"  {100 + index} : {card}" for index, card in enumerate(cards)]
    lines.append("  900 : .end")
    return "\n".join(lines) + "\n"


def record(hold_first=3.0, hold_second=1.0, x_above_first=False):
    late = TIME >= SWITCH
    below = np.full_like(TIME, VDD - 0.3)
    above = np.full_like(TIME, VDD + 0.01)
    x = np.where(late != x_above_first, above, below)
    vectors = {
        "time": TIME.copy(),
        "v(vdd)": np.full_like(TIME, VDD),
        "v(n1)": np.full_like(TIME, 0.9),
        "v(x)": x,
        "i(@m.xdut.xseq.x1.x0.msky130_fd_pr__pfet_01v8_hvt[id])": np.full_like(TIME, 2.0 * MICRO),
        "i(@m.xdut.xcore.xhold.xmpa.msky130_fd_pr__pfet_01v8[id])": np.where(late, hold_second, hold_first) * MICRO,
        "i(@m.xdut.xcore.xclkgen.xpre_stack_cap.msky130_fd_pr__pfet_01v8[id])": np.full_like(TIME, 9.0 * MICRO),
        "i(@m.xdut.xcore.xch0.xsw.xboot.xmd1.msky130_fd_pr__nfet_01v8[id])": np.full_like(TIME, 7.0 * MICRO),
        "i(@c.xdut.xcore.xclkgen.xcap.c1[i])": np.full_like(TIME, 0.5 * MICRO),
        "i(@c.xdut.xcore.xch1.xsw.cpw[i])": np.full_like(TIME, -0.2 * MICRO),
    }
    vectors["i(vdd)"] = -np.full_like(TIME, 3.7 * MICRO)
    return vectors


def test_parse_elements():
    elements = parse_elements(listing_text(CARDS))
    for element in elements:
        print(f"{element.kind} {element.name} {element.nodes}")
    assert [element.kind for element in elements] == ["m", "m", "m", "m", "c", "c", "v", "v", "m"]
    assert elements[1].nodes == ("x", "pre_b", "vdd", "vdd")
    assert elements[5].nodes == ("pw", "vdd")


def test_parse_elements_refuses_garbled_cards():
    with pytest.raises(ListingError, match="unparsed"):
        parse_elements(listing_text(["m.xdut.xseq.x1.x0.msky130_fd_pr__pfet_01v8 vdd a"]))
    with pytest.raises(ListingError, match="not handled"):
        parse_elements(listing_text(["e.xdut.xcore.xamp out 0 in 0 10"]))
    with pytest.raises(ListingError, match="twice"):
        parse_elements(listing_text([CARDS[4], CARDS[4]]))
    with pytest.raises(ListingError, match="no elements"):
        parse_elements(listing_text([]))


def test_shares_known_answer():
    elements = parse_elements(listing_text(CARDS))
    result = supply_shares(elements, record(), 15e-9, 95e-9)
    shares = {block: value / MICRO for block, value in result.shares.items()}
    print(f"total {result.total / MICRO:.4f} uA, shares {shares}")
    assert result.total == pytest.approx(3.7 * MICRO, rel=1e-9)

    # MPA carries 3 uA out of vdd for 40 ns, then 1 uA back for 40 ns
    assert shares["hold"] == pytest.approx(1.0, abs=0.01)
    assert shares["sequencer"] == pytest.approx(2.0, abs=1e-9)
    assert shares["clock generator"] == pytest.approx(0.5, abs=1e-9)
    assert shares["channels"] == pytest.approx(0.2, abs=1e-9)
    assert sum(shares.values()) == pytest.approx(3.7, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [(3.0, 1.0, -1.0), (1.0, 3.0, 1.0)])
def test_shares_follow_the_current_direction(first, second, expected):
    elements = parse_elements(listing_text(CARDS))
    vectors = record(first, second, x_above_first=True)
    result = supply_shares(elements, vectors, 15e-9, 95e-9)
    print(f"hold share {result.shares['hold'] / MICRO:+.4f} uA")
    assert result.shares["hold"] / MICRO == pytest.approx(expected, abs=0.01)


def test_shares_refuse_what_they_cannot_split():
    elements = parse_elements(listing_text(CARDS))
    vectors = record()
    del vectors["v(x)"]
    with pytest.raises(MeasureError, match=r"v\(x\)"):
        supply_shares(elements, vectors, 15e-9, 95e-9)

    # A bench element on the multiplexer's supply
    outside = parse_elements(listing_text(CARDS + ["c.xload.cw vdd 0 2e-14"]))
    with pytest.raises(MeasureError, match="outside the multiplexer"):
        supply_shares(outside, record(), 15e-9, 95e-9)

    # A device of no known block
    stranger = parse_elements(listing_text(CARDS + ["c.xdut.xcore.xnew.c1 vdd 0 2e-14"]))
    with pytest.raises(MeasureError, match="no known block"):
        supply_shares(stranger, record(), 15e-9, 95e-9)

    with pytest.raises(MeasureError, match="fewer than two"):
        supply_shares(elements, record(), 200e-9, 300e-9)


def power_folder(folder, supply_scale=1.0):
    vectors = record()
    vectors["i(vdd)"] = vectors["i(vdd)"] * supply_scale

    # Ten track requests, 10 ns apart, so the post averages from 15 to 95 ns
    request = np.zeros_like(TIME)
    for rise in np.arange(5e-9, 100e-9, 10e-9):
        request = np.maximum(request, np.interp(TIME, [0, rise - 0.1e-9, rise + 0.1e-9, rise + 4e-9, rise + 4.2e-9, 1], [0, 0, VDD, VDD, 0, 0]))
    vectors["v(xdut.trk_req)"] = request

    # Clock pin of 20 fF, driven every 5 ns
    vectors.update(clock_pin())
    write_raw(folder / "power.raw", vectors)
    (folder / "listing.txt").write_text(listing_text(CARDS))


def clock_pin(capacitance=PIN_CAPACITANCE, ringing=PIN_RINGING, sign=1.0):
    # Square clock, 5 ns period, 0.2 ns edges, rising at 1 ns into each period
    phase = np.mod(TIME, CLOCK_PERIOD)
    voltage = np.interp(phase, [0, 1e-9, 1.2e-9, 3.5e-9, 3.7e-9, CLOCK_PERIOD], [0, 0, VDD, VDD, 0, 0])

    # Charging current, with the point-to-point sign flips of a trapezoidal step
    current = capacitance * np.gradient(voltage, TIME)
    current += ringing * np.where(np.arange(TIME.size) % 2 == 0, 1.0, -1.0)
    return {"v(clk)": voltage, "i(vclkpin)": sign * current}


def test_post_power_known_answer(tmp_path, capsys):
    power_folder(tmp_path)
    post_power(tmp_path, VDD)
    found = figures(capsys)
    print(found)
    pin = PIN_CAPACITANCE * VDD**2 / CLOCK_PERIOD / MICRO
    assert found["clock_pin_uw"] == pytest.approx(pin, rel=0.01)
    assert found["clock_pin_ff"] == pytest.approx(PIN_CAPACITANCE * 1e15, rel=0.01)
    assert found["vdd_uw"] == pytest.approx(3.7 * VDD, rel=1e-6)
    assert found["supply_uw"] == pytest.approx(3.7 * VDD + pin, rel=1e-3)
    assert found["sequencer_uw"] == pytest.approx(2.0 * VDD + pin, rel=1e-3)
    assert found["clock_uw"] == pytest.approx(0.5 * VDD, rel=1e-6)
    assert found["channels_uw"] == pytest.approx(0.2 * VDD, rel=1e-6)
    assert found["hold_uw"] == pytest.approx(1.0 * VDD, abs=0.02)
    assert abs(found["share_error_pct"]) < 0.5


@pytest.mark.parametrize("capacitance", [10e-15, 20e-15, 40e-15])
def test_pin_charge_known_answer(capacitance):
    vectors = {"time": TIME.copy(), **clock_pin(capacitance)}
    charge, period = rise_charge(vectors, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)
    print(f"{capacitance * 1e15:.0f} fF: {charge * 1e15:.4f} fC every {period * 1e9:.4f} ns")
    assert charge == pytest.approx(capacitance * VDD, rel=0.01)
    assert period == pytest.approx(CLOCK_PERIOD, rel=1e-6)


def test_pin_charge_ignores_ringing():
    # 16 uA of sign flips on 20 fF, clipped to their positive part, would read twice the charge
    quiet = {"time": TIME.copy(), **clock_pin(ringing=0.0)}
    ringing = {"time": TIME.copy(), **clock_pin(ringing=16 * MICRO)}
    first, _ = rise_charge(quiet, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)
    second, _ = rise_charge(ringing, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)
    print(f"quiet {first * 1e15:.4f} fC, ringing {second * 1e15:.4f} fC")
    assert second == pytest.approx(first, rel=0.01)


def test_pin_charge_refuses_what_it_cannot_read():
    vectors = {"time": TIME.copy(), **clock_pin()}

    # Missing current or voltage
    for key in ("i(vclkpin)", "v(clk)"):
        partial = dict(vectors)
        del partial[key]
        with pytest.raises(MeasureError, match=re.escape(key)):
            rise_charge(partial, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)

    # Swapped current sign, or a pin that never rises inside the window
    swapped = {"time": TIME.copy(), **clock_pin(sign=-1.0)}
    with pytest.raises(MeasureError, match="sign"):
        rise_charge(swapped, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)
    with pytest.raises(MeasureError, match="whole rises"):
        rise_charge(vectors, "i(vclkpin)", "v(clk)", VDD, 15e-9, 19e-9)
    flat = dict(vectors, **{"v(clk)": np.zeros(TIME.size)})
    with pytest.raises(MeasureError, match="whole rises"):
        rise_charge(flat, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)

    # A garbled vector
    short = dict(vectors, **{"i(vclkpin)": vectors["i(vclkpin)"][:-3]})
    with pytest.raises(MeasureError, match="points"):
        rise_charge(short, "i(vclkpin)", "v(clk)", VDD, 15e-9, 95e-9)


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_post_power_refuses_shares_that_miss_the_total(tmp_path, scale):
    power_folder(tmp_path, scale)
    with pytest.raises(MeasureError, match="shares add up"):
        post_power(tmp_path, VDD)


def test_post_power_needs_ten_requests(tmp_path):
    power_folder(tmp_path)
    with pytest.raises(MeasureError, match="track requests"):
        post_power(tmp_path, 5.0)
