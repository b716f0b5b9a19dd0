import pytest

LEAD_NS = 0.05
TOLERANCE = 0.20
CHARGE_TOLERANCE = 0.05
DRIVE_OHMS = 20e3


def test_input_capacitance_from_the_charge_through_a_resistor(spice, corner, input_pin, tables):
    liberty_pf = float(input_pin["capacitance"])
    _, loads, _ = tables["cell_rise"]
    load_pf = loads[len(loads) // 2]
    vdd = corner.vdd

    # A step through a resistor instead of the characteriser's ramp; the charge of a whole settled swing
    # depends only on the two end states, so both must agree closely
    settle_ns = 40 * DRIVE_OHMS * liberty_pf * 1e-12 * 1e9 + 20
    lines = [
        f"vsupply VDD 0 {vdd:g}",
        f"vstep step 0 pwl(0 0 {LEAD_NS}n 0 {LEAD_NS + 0.001}n {vdd:g})",
        f"rdrive step A {DRIVE_OHMS:g}",
        "xcell A Y VDD 0 ug_inv_1",
        f"cload Y 0 {load_pf:g}p",
        f".tran 1p {settle_ns + 1:.4g}n",
        f".meas tran charge integ i(vstep) from=0 to={settle_ns:.4g}n",
        f".meas tran settled find v(A) at={settle_ns:.4g}n",
    ]
    found = spice("ug_inv_1 pin A by charge through a resistor", lines, ["charge", "settled"], "pin_charge")
    assert found["settled"] == pytest.approx(vdd, abs=0.001 * vdd)
    measured_pf = -found["charge"] / vdd * 1e12
    print(f"pin A: {measured_pf * 1e3:.3f} fF by charge through {DRIVE_OHMS:g} ohm, "
          f"{liberty_pf * 1e3:.3f} fF in the Liberty")
    assert abs(measured_pf - liberty_pf) <= CHARGE_TOLERANCE * liberty_pf


@pytest.mark.xfail(strict=True, reason="listed miss crosscheck:pin_capacitance_band in signoff/pending")
def test_input_capacitance_from_a_constant_current(spice, corner, input_pin, tables):
    liberty_pf = float(input_pin["capacitance"])
    slews, loads, _ = tables["cell_rise"]
    slew_ns, load_pf = slews[len(slews) // 2], loads[len(loads) // 2]
    vdd = corner.vdd

    # Current that crosses the 20-80% band in about the centre slew
    amps = liberty_pf * 1e-12 * 0.6 * vdd / (slew_ns * 1e-9)
    stop_ns = LEAD_NS + 3 * slew_ns / 0.6
    lines = [
        f"vsupply VDD 0 {vdd:g}",
        f"iin 0 A pulse(0 {amps:.6g} {LEAD_NS}n 1p 1p 1 2)",
        "xcell A Y VDD 0 ug_inv_1",
        f"cload Y 0 {load_pf:g}p",
        ".ic v(A)=0",
        f".tran 0.5p {stop_ns:.4g}n",
        f".meas tran band trig v(A) val={0.2 * vdd:g} rise=1 targ v(A) val={0.8 * vdd:g} rise=1",
    ]
    band_s = spice("ug_inv_1 pin A by constant current", lines, ["band"], "pin_capacitance")["band"]
    measured_pf = amps * band_s / (0.6 * vdd) * 1e12

    # The band holds only the charge between 20% and 80% of A, while the Liberty figure is the charge of
    # the whole swing and its settling. Most of the Miller charge of Y's edge can fall outside the band.
    print(f"pin A: {measured_pf * 1e3:.3f} fF by current over a {band_s * 1e9:.3f} ns band, "
          f"{liberty_pf * 1e3:.3f} fF in the Liberty")
    assert abs(measured_pf - liberty_pf) <= TOLERANCE * liberty_pf
