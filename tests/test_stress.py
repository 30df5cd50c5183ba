# Gate oxide stress tests

from pathlib import Path

import numpy as np
import pytest

from amux import ListingError, MeasureError, parse_listing, read_raw, scan, well_forward_bias

CASES = Path(__file__).parent / "cases"

TIME = np.linspace(0, 100e-9, 1001)
SAMPLE_NODES = (
    "in0",
    "xdut.xch0.gn",
    "hold",
    "xdut.xch0.boot",
    "xdut.xch0.boot_top",
    "in1",
    "xdut.xch1.gn",
    "xdut.xch1.pw",
    "in",
)
NFET = "nshort_model l=    1.500000000000000e-01     w=    1.000000000000000e+00"


def sample_listing():
    return parse_listing((CASES / "stress_listing.txt").read_text())


def quiet_vectors(nodes):
    vectors = {"time": TIME.copy()}
    for node in nodes:
        vectors[f"v({node})"] = np.full_like(TIME, 0.9)
    return vectors


def pulse(peak, at):
    return np.interp(TIME, [0, at - 5e-9, at, at + 5e-9, 100e-9], [0.9, 0.9, peak, 0.9, 0.9])


def listing_text(cards):
    lines = ["\tstress order check", "", "     1 : stress order check"]
    lines += [f"  {100 + index} : {card}" for index, card in enumerate(cards)]
    lines.append("  900 : .end")
    return "\n".join(lines) + "\n"


def switch_card(name, gate):
    return f"m.{name}.msky130_fd_pr__nfet_01v8 a {gate} b 0 {name}:{NFET}"


def two_switches(first, second):
    cards = [switch_card(name, f"{name}.g") for name in (first, second)]
    return parse_listing(listing_text(cards))


def test_parse_sample_listing():
    devices = sample_listing()
    for device in devices:
        print(f"{device.polarity} {device.name} d={device.drain} g={device.gate} s={device.source} b={device.bulk}")
    assert [device.name for device in devices] == [
        "m.xdut.xch0.xsw.mn.msky130_fd_pr__nfet_01v8",
        "m.xdut.xch0.xsw.xboot.mt.msky130_fd_pr__pfet_01v8",
        "m.xdut.xch1.xsw.mn.msky130_fd_pr__nfet_01v8_lvt",
        "m.xesd.xn.msky130_fd_pr__nfet_01v8",
    ]
    assert [device.polarity for device in devices] == ["n", "p", "n", "n"]
    switch = devices[0]
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("in0", "xdut.xch0.gn", "hold", "0")
    assert devices[2].bulk == "xdut.xch1.pw"


def test_scan_finds_known_excess():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)

    # Lift the boosted gate 0.2 V over the supply against grounded bulk
    vectors["v(xdut.xch0.gn)"] = pulse(2.0, 40e-9)
    result = scan(devices, vectors, 1.8)
    print(f"worst {result.worst_v:.4f} V on {result.device} ({result.pair}) at {result.time * 1e9:.2f} ns")
    assert result.excess_mv == pytest.approx(200.0, abs=1.0)
    assert result.device == "m.xdut.xch0.xsw.mn.msky130_fd_pr__nfet_01v8"
    assert result.pair == "gate-bulk"
    assert result.time == pytest.approx(40e-9, abs=1e-12)


def test_scan_reads_bare_node_names():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["xdut.xch1.gn"] = pulse(2.9, 70e-9)
    del vectors["v(xdut.xch1.gn)"]
    result = scan(devices, vectors, 1.8)
    assert result.device == "m.xdut.xch1.xsw.mn.msky130_fd_pr__nfet_01v8_lvt"
    assert result.excess_mv == pytest.approx(200.0, abs=1.0)
    assert result.time == pytest.approx(70e-9, abs=1e-12)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
@pytest.mark.parametrize("larger", ["xa", "xb"])
def test_scan_picks_larger_of_two(order, larger):
    devices = two_switches(*order)
    vectors = quiet_vectors(["a", "b", "xa.g", "xb.g"])
    vectors["v(a)"] = np.zeros_like(TIME)
    vectors["v(b)"] = np.zeros_like(TIME)
    smaller = "xb" if larger == "xa" else "xa"
    vectors[f"v({larger}.g)"] = pulse(2.15, 30e-9)
    vectors[f"v({smaller}.g)"] = pulse(1.95, 60e-9)
    result = scan(devices, vectors, 1.8)
    print(f"order {order}, larger {larger}: worst on {result.device}, {result.excess_mv:.1f} mV")
    assert result.device == f"m.{larger}.msky130_fd_pr__nfet_01v8"
    assert result.excess_mv == pytest.approx(350.0, abs=1.0)
    assert result.time == pytest.approx(30e-9, abs=1e-12)


def test_scan_sees_gate_below_channel():
    devices = two_switches("xa", "xb")
    vectors = quiet_vectors(["a", "b", "xa.g", "xb.g"])
    vectors["v(a)"] = pulse(2.05, 20e-9)
    vectors["v(xa.g)"] = np.zeros_like(TIME)
    result = scan(devices, vectors, 1.8)
    assert result.pair == "gate-drain"
    assert result.device == "m.xa.msky130_fd_pr__nfet_01v8"
    assert result.excess_mv == pytest.approx(250.0, abs=1.0)


def test_supply_shifts_excess_exactly():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["v(xdut.xch0.gn)"] = pulse(2.0, 40e-9)
    low = scan(devices, vectors, 1.62)
    high = scan(devices, vectors, 1.98)
    print(f"excess {low.excess_mv:.1f} mV at 1.62 V, {high.excess_mv:.1f} mV at 1.98 V")
    assert low.excess_mv - high.excess_mv == pytest.approx(360.0, abs=1e-6)
    assert low.device == high.device


def test_missing_vectors_raise_with_names():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    del vectors["v(hold)"]
    del vectors["v(xdut.xch1.pw)"]
    with pytest.raises(MeasureError, match=r"hold.*xdut\.xch1\.pw"):
        scan(devices, vectors, 1.8)
    with pytest.raises(MeasureError, match=r"xdut\.xch1\.pw"):
        well_forward_bias(devices, vectors)
    with pytest.raises(MeasureError, match="time"):
        scan(devices, {"v(a)": TIME}, 1.8)


def test_garbled_vectors_raise():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["v(hold)"] = vectors["v(hold)"][:-3]
    with pytest.raises(MeasureError, match="points against"):
        scan(devices, vectors, 1.8)
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["v(in)"][500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        scan(devices, vectors, 1.8)
    with pytest.raises(MeasureError, match="no devices"):
        scan([], vectors, 1.8)


def test_title_starting_with_m_is_not_a_device():
    text = listing_text([switch_card("xa", "g")]).replace("stress order check", "mux scan check")
    devices = parse_listing(text)
    assert [device.name for device in devices] == ["m.xa.msky130_fd_pr__nfet_01v8"]


def test_garbled_listing_raises():
    with pytest.raises(ListingError, match="unparsed MOS"):
        parse_listing(listing_text(["m.xa.msky130_fd_pr__nfet_01v8 a g"]))
    with pytest.raises(ListingError, match="unparsed MOS"):
        parse_listing(listing_text(["m.xa.msky130_fd_pr__nfet_01v8 a g b l=1 xa:nshort_model"]))
    with pytest.raises(ListingError, match="polarity"):
        parse_listing(listing_text(["m.xa.mq a g b 0 xa:nokit_model l=1"]))
    unnumbered = "m.xb.msky130_fd_pr__nfet_01v8 a g b 0 xb:nshort_model\n"
    with pytest.raises(ListingError, match="without a line number"):
        parse_listing(listing_text([switch_card("xa", "g")]) + unnumbered)
    with pytest.raises(ListingError, match="no MOS"):
        parse_listing(listing_text(["r1 a b 1k"]))
    with pytest.raises(ListingError, match="twice"):
        parse_listing(listing_text([switch_card("xa", "g"), switch_card("xa", "g")]))


def test_well_forward_bias_known_answer():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["v(xdut.xch1.pw)"] = pulse(1.25, 55e-9)
    result = well_forward_bias(devices, vectors)
    print(f"well bias {result.worst_v:.3f} V on {result.device} ({result.terminal}) at {result.time * 1e9:.1f} ns")
    assert not result.none
    assert result.checked == 1
    assert result.device == "m.xdut.xch1.xsw.mn.msky130_fd_pr__nfet_01v8_lvt"
    assert result.worst_v == pytest.approx(0.35, abs=1e-9)
    assert result.time == pytest.approx(55e-9, abs=1e-12)


def test_well_forward_bias_picks_drain_or_source():
    devices = sample_listing()
    vectors = quiet_vectors(SAMPLE_NODES)
    vectors["v(in1)"] = pulse(0.5, 20e-9)
    result = well_forward_bias(devices, vectors)
    assert result.terminal == "drain"
    assert result.worst_v == pytest.approx(0.4, abs=1e-9)
    vectors["v(hold)"] = pulse(0.4, 80e-9)
    result = well_forward_bias(devices, vectors)
    assert result.terminal == "source"
    assert result.worst_v == pytest.approx(0.5, abs=1e-9)
    assert result.time == pytest.approx(80e-9, abs=1e-12)


def test_well_forward_bias_without_wells_says_none():
    devices = two_switches("xa", "xb")
    result = well_forward_bias(devices, quiet_vectors(["a", "b", "xa.g", "xb.g"]))
    print(f"isolated wells checked: {result.checked}")
    assert result.none
    assert result.worst_v is None and result.device is None


def test_kit_run_scan(stress_run):
    devices = parse_listing((stress_run / "stress_kit.lst").read_text())
    vectors = read_raw(stress_run / "stress_kit.raw")
    print(f"{len(devices)} kit devices, {len(vectors['time'])} time points")
    assert len(devices) == 4

    result = scan(devices, vectors, 1.8)
    print(f"worst {result.worst_v:.4f} V on {result.device} ({result.pair}) at {result.time * 1e9:.3f} ns")
    assert result.device == "m.xhigh.xn.msky130_fd_pr__nfet_01v8"
    assert result.excess_mv == pytest.approx(200.0, abs=1.0)
    assert result.time == pytest.approx(5e-9, abs=1e-12)

    well = well_forward_bias(devices, vectors)
    print(f"well bias {well.worst_v:.4f} V on {well.device} at {well.time * 1e9:.3f} ns")
    assert well.device == "m.xlow.xn.msky130_fd_pr__nfet_01v8"
    assert well.worst_v == pytest.approx(0.3, abs=1e-6)
    assert well.time == pytest.approx(8e-9, abs=1e-12)
