import math

import numpy as np
import pytest
import sympy as sp

from nameplate_sizer import subtractor, subtractor_doc

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
LN2 = math.log(2)
LN3 = math.log(3)
IP = 0.4e-6


def at(x, **kwargs):
    return {name: float(value) for name, value in subtractor.currents(x, IP, **kwargs).items()}


# hand values at x = ln 2, where tanh(x/2) = 1/3

@pytest.mark.parametrize("b", [1.0, 0.7])
def test_gain_two_at_ln2(b):
    c = at(LN2, a=2.0, b=b)
    assert c["i2"] == pytest.approx(IP, rel=1e-12)
    assert c["i1"] == pytest.approx(2 * IP, rel=1e-12)
    assert c["itail"] == pytest.approx(3 * IP, rel=1e-12)
    assert c["iout"] == pytest.approx(b * IP, rel=1e-12)
    assert not c["runaway"]


@pytest.mark.parametrize("b", [1.0, 0.7])
def test_gain_one_at_ln2(b):
    c = at(LN2, a=1.0, k=0.5, b=b)
    assert c["i2"] == pytest.approx(IP / 2, rel=1e-12)
    assert c["i1"] == pytest.approx(IP, rel=1e-12)
    assert c["iout"] == pytest.approx(b * IP / 2, rel=1e-12)


def test_half_scale_copies_into_ratio_two_give_gain_one():
    d = subtractor.derive()
    sym = d.symbols
    circuit = {sym["k"]: sp.Rational(1, 2), sym["m"]: 2, sym["s"]: 1, sym["idz"]: 0, sym["ip"]: 1,
               sym["b"]: 1, sym["x"]: sp.log(2)}
    assert sp.nsimplify(d.active["I2"].subs(circuit)) == sp.Rational(1, 2)
    assert sp.nsimplify(d.active["I1"].subs(circuit)) == 1
    assert sp.nsimplify(d.active["Itail"].subs(circuit)) == sp.Rational(3, 2)

    k, m = 0.5, 2.0
    c = at(LN2, a=k * m, k=k)
    assert c["i2"] == pytest.approx(IP / 2, rel=1e-12)
    assert c["i2"] != pytest.approx(IP, rel=0.1)
    assert c["itail"] == pytest.approx(1.5 * IP, rel=1e-12)


def test_copy_scale_enters_only_through_the_tail_gain():
    x = np.linspace(-1.0, 1.0, 9)
    half = subtractor.currents(x, IP, a=2.0, k=0.5, idz=0.05 * IP, ib=0.3 * IP, s=0.8)
    whole = subtractor.currents(x, IP, a=2.0, k=1.0, idz=0.05 * IP, ib=0.3 * IP, s=0.8)
    np.testing.assert_allclose(half["itail"], whole["itail"], rtol=1e-12)


# pole

def test_pole():
    assert subtractor.pole_x(2.0) == pytest.approx(LN3, rel=1e-12)
    assert subtractor.pole_x(2.0, s=0.69) == pytest.approx(math.log(2.38 / 0.38), rel=1e-12)
    assert subtractor.pole_x(1.0) == math.inf
    assert subtractor.pole_x(2.0, s=0.5) == math.inf
    assert subtractor.pole_volts(1.4, -40) == pytest.approx(31e-3, abs=0.5e-3)
    assert subtractor.pole_volts(1.4, 27) == pytest.approx(40e-3, abs=0.5e-3)
    assert subtractor.judged_window(1.4, -40) == pytest.approx(subtractor.pole_volts(1.4, -40) / 2)
    assert subtractor.judged_window(1.4, -40) == pytest.approx(15.5e-3, abs=0.1e-3)


def test_just_below_the_pole_is_finite_and_just_above_runs_away():
    below = at(LN3 * (1 - 1e-6))
    above = at(LN3 * (1 + 1e-6))
    assert not below["runaway"]
    assert math.isfinite(below["itail"]) and below["itail"] > 1e5 * IP
    assert above["runaway"]
    assert above["itail"] == math.inf and above["i1"] == math.inf and above["i2"] == math.inf
    assert above["iout"] == math.inf
    assert at(-LN3 * (1 + 1e-6))["iout"] == -math.inf


def test_pole_moves_with_the_share():
    pole = subtractor.pole_x(2.0, s=0.69)
    assert not at(pole * (1 - 1e-6), s=0.69)["runaway"]
    assert at(pole * (1 + 1e-6), s=0.69)["runaway"]
    assert not at(LN3 * 1.01, s=0.69)["runaway"]


# slope at zero input

def numeric_slope(n, temp_c, **kwargs):
    ut = subtractor.thermal_voltage(temp_c)
    dv = 1e-7
    c = subtractor.currents(np.array([-dv, dv]) / (n * ut), IP, **kwargs)
    return (c["iout"][1] - c["iout"][0]) / (2 * dv)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_slope_matches_the_curve(temp_c):
    expected = subtractor.slope(IP, 1.4, temp_c, b=0.7)
    assert numeric_slope(1.4, temp_c, b=0.7) == pytest.approx(expected, rel=1e-4)


def test_slope_by_hand():
    # UT = 8.617333e-5 V/K * 300.15 K = 25.865 mV, so 0.4 uA / (2 * 1.4 * 25.865 mV) = 5.5232 uA/V
    assert subtractor.slope(IP, 1.4, 27.0) == pytest.approx(5.5232e-6, rel=1e-4)
    assert subtractor.slope(IP, 1.4, 27.0, b=0.7) == pytest.approx(0.7 * 5.5232e-6, rel=1e-4)


def test_slope_follows_the_share():
    assert subtractor.slope(IP, 1.4, 27.0, s=0.69) == pytest.approx(0.69 * subtractor.slope(IP, 1.4, 27.0),
                                                                   rel=1e-12)
    assert numeric_slope(1.4, 27.0, s=0.69) == pytest.approx(0.69 * numeric_slope(1.4, 27.0), rel=1e-4)


def test_slope_is_unchanged_in_the_dead_zone():
    assert numeric_slope(1.4, 27.0, idz=0.1 * IP) == pytest.approx(subtractor.slope(IP, 1.4, 27.0), rel=1e-4)


def test_share():
    assert subtractor.share(10e-6, 0.0) == 1.0
    assert subtractor.share(6.9e-6, 1.5e-6, 1.0e-6, 0.6e-6) == pytest.approx(0.69, rel=1e-12)
    assert subtractor.share(10e-6, 1e-6) == pytest.approx(10 / 11, rel=1e-12)


# bleed and the weak side's load

def test_bleed_cancels_while_both_sides_conduct():
    x = np.array([0.1, 0.3, 0.5, -0.5])
    c = subtractor.currents(x, IP, ib=0.4 * IP, s=0.69)
    assert np.all(c["il2"] > 0) and np.all(c["il1"] > 0)
    np.testing.assert_allclose(c["il1"] - c["il2"], 0.69 * (c["i1"] - c["i2"]), rtol=1e-12)
    plain = subtractor.currents(x, IP, s=0.69)
    np.testing.assert_allclose(c["itail"], plain["itail"], rtol=1e-12)
    np.testing.assert_allclose(c["iout"], plain["iout"], rtol=1e-12)


def test_weak_side_turns_off_at_large_input():
    # A = 0.5, s = 1, Ib = 0.4 Ip: I2 = Ip / (1.5 + 0.5 exp(x)) reaches Ib at x = ln 2
    kwargs = dict(a=0.5, ib=0.4 * IP)
    before = at(LN2 * 0.99, **kwargs)
    after = at(LN2 * 1.01, **kwargs)
    assert before["il2"] > 0
    assert after["il2"] == 0.0
    # at x = ln 4 the tail is 0.8 Ip / (1 - 0.5 * 0.8) and IL1 = I1 - Ib
    far = at(math.log(4), **kwargs)
    assert far["il2"] == 0.0
    assert far["itail"] == pytest.approx(4 / 3 * IP, rel=1e-12)
    assert far["il1"] == pytest.approx(2 / 3 * IP, rel=1e-12)
    assert far["iout"] == pytest.approx(2 / 3 * IP, rel=1e-12)
    assert at(-math.log(4), **kwargs)["il1"] == 0.0
    assert at(6.0, **kwargs)["il2"] == 0.0


def test_runaway_reports_the_weak_load_off():
    c = at(3.0, ib=0.4 * IP)
    assert c["runaway"] and c["il2"] == 0.0 and c["il1"] == math.inf


# dead zone

def test_dead_zone_holds_the_tail_then_releases_it():
    idz = 0.1 * IP
    edge = 2 * math.atanh(0.1)
    inside = at(edge * 0.99, idz=idz)
    outside = at(edge * 1.01, idz=idz)
    assert inside["itail"] == IP
    assert outside["itail"] > IP
    assert outside["itail"] == pytest.approx(IP, rel=0.01)
    assert at(0.05, idz=idz)["itail"] == IP
    assert at(0.05)["itail"] > IP


def test_wide_dead_zone_with_weak_side_off():
    # s = 1, Ib = 0.4 Ip: with the tail at Ip the weak load turns off at exp(x) = 1.5
    c = at(0.5, idz=0.4 * IP, ib=0.4 * IP)
    assert c["itail"] == IP
    assert c["il2"] == 0.0
    assert c["il1"] == pytest.approx(IP / (1 + math.exp(-0.5)) - 0.4 * IP, rel=1e-12)


# symmetry

@pytest.mark.parametrize("order", [(0.3, -0.8), (-0.8, 0.3)])
def test_symmetry(order):
    x = np.array(order)
    kwargs = dict(idz=0.02 * IP, ib=0.3 * IP, s=0.8, b=0.7)
    c = subtractor.currents(x, IP, **kwargs)
    m = subtractor.currents(-x, IP, **kwargs)
    np.testing.assert_allclose(c["itail"], m["itail"], rtol=1e-12)
    np.testing.assert_allclose(c["iout"], -m["iout"], rtol=1e-12)
    np.testing.assert_allclose(c["i1"], m["i2"], rtol=1e-12)
    np.testing.assert_allclose(c["il1"], m["il2"], rtol=1e-12)
    assert c["itail"][0] != pytest.approx(c["itail"][1], rel=0.01)
    assert np.sign(c["iout"]).tolist() == np.sign(x).tolist()


# second calculation: the original equations iterated from the quiescent tail

def test_region_logic_matches_fixed_point_iteration():
    rng = np.random.default_rng(7)
    count = 2000
    a = rng.uniform(0.2, 3.0, count)
    s = rng.uniform(0.3, 1.0, count)
    ib = rng.uniform(0.0, 0.49, count) * IP
    idz = rng.choice([0.0, 0.05, 0.3], count) * IP
    pole = subtractor.pole_x(a, s)
    x = rng.uniform(-3.0, 3.0, count)
    keep = np.abs(np.abs(x) - pole) > 0.05 * np.minimum(pole, 3.0)
    x, a, s, ib, idz = x[keep], a[keep], s[keep], ib[keep], idz[keep]

    tail = np.full(x.shape, IP)
    for _ in range(100000):
        i1 = tail / (1 + np.exp(-x))
        i2 = tail - i1
        il1 = np.maximum(0, IP / 2 - ib + s * (i1 - IP / 2))
        il2 = np.maximum(0, IP / 2 - ib + s * (i2 - IP / 2))
        following = np.minimum(IP + a * np.maximum(0, np.abs(il1 - il2) - idz), 1e6 * IP)
        if np.all(np.abs(following - tail) <= 1e-14 * following):
            break
        tail = following
    runaway = tail >= 1e6 * IP

    c = subtractor.currents(x, IP, a=a, idz=idz, ib=ib, s=s)
    assert runaway.any() and (~runaway).any()
    np.testing.assert_array_equal(c["runaway"], runaway)
    np.testing.assert_allclose(c["itail"][~runaway], tail[~runaway], rtol=1e-6)


# derivation

def test_derivation_matches_the_thesis():
    d = subtractor.derive()
    sym = d.symbols
    x, ip, a, b = sym["x"], sym["ip"], sym["a"], sym["b"]
    for value in (0.2, 0.7, 1.0):
        for gain in (1, 2, 3):
            point = {x: value, a: gain, ip: 1, b: 1}
            thesis = sp.exp(value) / ((gain + 1) - (gain - 1) * sp.exp(value))
            assert float(d.thesis["I1"].subs(point)) == pytest.approx(float(thesis), rel=1e-12)
    assert str(d.pole) == "log((M*k*s + 1)/(M*k*s - 1))"


def test_derivation_is_cached():
    assert subtractor.derive() is subtractor.derive()


# garbled input

@pytest.mark.parametrize("kwargs", [
    dict(x=math.nan), dict(x=[0.1, math.nan]), dict(x=math.inf), dict(x="wide"), dict(ip=-IP), dict(ip=0.0),
    dict(a=0.0), dict(a=-2.0), dict(k=0.0), dict(k=-0.5), dict(idz=-1e-9), dict(ib=-1e-9), dict(ib=IP / 2),
    dict(s=0.0), dict(s=1.01), dict(b=0.0), dict(ip=math.nan),
])
def test_garbled_currents_input_fails(kwargs):
    args = dict(x=0.1, ip=IP) | kwargs
    with pytest.raises(ValueError):
        subtractor.currents(**args)


@pytest.mark.parametrize("call", [
    lambda: subtractor.pole_x(0.0), lambda: subtractor.pole_x(2.0, s=-1.0), lambda: subtractor.pole_x(math.nan),
    lambda: subtractor.pole_volts(0.0, 27.0), lambda: subtractor.pole_volts(1.4, -300.0),
    lambda: subtractor.pole_volts(1.4, math.nan), lambda: subtractor.judged_window(-1.4, 27.0),
    lambda: subtractor.slope(-IP, 1.4, 27.0), lambda: subtractor.slope(IP, 0.0, 27.0),
    lambda: subtractor.slope(IP, 1.4, 27.0, s=0.0), lambda: subtractor.share(0.0, 1e-6),
    lambda: subtractor.share(1e-6, -1e-7), lambda: subtractor.share(1e-6, math.nan),
])
def test_garbled_scalar_input_fails(call):
    with pytest.raises(ValueError):
        call()


# document

def test_write_doc(tmp_path):
    path = subtractor_doc.write_doc(tmp_path / "doc" / "subtractor.md")
    text = path.read_text()
    first = text.splitlines()[0]
    assert "nameplate-sizer subtractor --doc" in first
    assert "src/nameplate_sizer/subtractor.py" in first
    assert "log((M*k*s + 1)/(M*k*s - 1))" in text
    assert "dIout/dVin = B*Ip*s/(2*UT*n)" in text
    assert "| -40 | 20.09 | 30.9 | 15.5 |" in text
    assert "| 0.6931 | 25.10 | 1.0000 | 3.0000 |" in text


def test_committed_doc_is_current():
    assert (ROOT / "doc" / "subtractor.md").read_text() == subtractor_doc.document()


def test_the_written_laws_equal_the_derivation_at_random_points():
    derived = subtractor.derived_laws()
    rng = np.random.default_rng(7)
    for name, law in subtractor.LAWS.items():
        for _ in range(20):
            # positive arguments in ranges the circuit uses; M k s above 1 so that the pole exists
            args = {arg: rng.uniform(0.1, 0.9) for arg in subtractor.LAW_ARGUMENTS[name]}
            if "m" in args:
                args["m"] = rng.uniform(3.0, 8.0)
            for arg in ("k", "s"):
                if arg in args:
                    args[arg] = rng.uniform(0.6, 1.0)
            values = [args[arg] for arg in subtractor.LAW_ARGUMENTS[name]]
            assert law(*values) == pytest.approx(float(derived[name](*values)), rel=1e-12, abs=1e-15), (name, args)


@pytest.mark.parametrize("name", ["tail_active", "tail_weak_off", "pole"])
def test_a_wrong_written_law_is_told_apart(name):
    derived = subtractor.derived_laws()
    values = [0.5] * len(subtractor.LAW_ARGUMENTS[name])
    if name == "pole":
        values = [0.5, 4.0, 1.0]
    # the law with its result doubled must not pass the comparison above
    assert 2 * subtractor.LAWS[name](*values) != pytest.approx(float(derived[name](*values)), rel=1e-6)
