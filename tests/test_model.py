import math

import pytest

from babt import model
from babt.model import Core, ModelError, NoiseGroup, Offset


def buffer(gm=1e-3, mirror_conductance=2e-4, mirror_gain=1.0, output_conductance=1e-6, gm2=1e-3, load_conductance=1e-5):
    """The nodal equations of an ideal two-stage buffer: pair gm, a diode and mirror at ia and ib, an
    inverting second stage from ib to out, and fb tied to out."""
    return Core(
        ((-mirror_conductance, 0.0, -gm / 2),
         (-mirror_gain * mirror_conductance, -output_conductance, gm / 2),
         (0.0, -gm2, -load_conductance)),
        (gm / 2, -gm / 2, 0.0))


UNIT = 0.3e-6
CURRENTS = tuple(UNIT * 2 ** k for k in range(5))


# SMALL-SIGNAL CORE

def test_closed_loop_gain_is_one_over_one_plus_inverse_loop_gain():
    # A = gm * (gm2 / load) / output conductance = 1e5
    assert buffer().closed_loop_gain() == pytest.approx(1 / (1 + 1e-5), rel=1e-12)
    # a hundred times the output conductance gives A = 1000
    assert buffer(output_conductance=1e-4).closed_loop_gain() == pytest.approx(1 / (1 + 1e-3), rel=1e-12)


def test_current_into_ia_raises_the_output_by_twice_the_current_over_gm():
    step = buffer().pad_per_ampere(UNIT, -UNIT)
    assert step == pytest.approx(2 * UNIT / 1e-3 / (1 + 1e-5), rel=1e-9)
    assert buffer().pad_per_ampere(-UNIT, UNIT) == pytest.approx(-step, rel=1e-12)


def test_mirror_gain_weights_the_current_at_ia():
    # with mirror gain M the pair's two halves weigh (1 + M) / 2, and the current at ia M
    step = buffer(mirror_gain=0.5).pad_per_ampere(UNIT, 0.0)
    assert step == pytest.approx(2 * 0.5 / 1.5 * UNIT / 1e-3, rel=1e-3)


def test_singular_or_garbled_core_fails():
    with pytest.raises(ModelError, match="singular"):
        Core(((0.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0)), (0.0, 0.0, 0.0))
    with pytest.raises(ModelError, match="not a number"):
        Core(((1.0, 0.0, "x"), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0)), (0.0, 0.0, 0.0))
    with pytest.raises(ModelError, match="not a finite"):
        Core(((1.0, 0.0, 0.0), (0.0, math.nan, 0.0), (0.0, 0.0, 1.0)), (0.0, 0.0, 0.0))
    with pytest.raises(ModelError, match="3 x 3"):
        Core(((1.0, 0.0), (0.0, 1.0)), (0.0, 0.0, 0.0))
    with pytest.raises(ModelError, match="not 3"):
        Core(((1.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0)), (0.0, 0.0))


# OFFSET AGAINST CODE

def test_offset_is_binary_weighted_about_the_reference_code():
    offset = Offset(buffer(), 0.4e-3, CURRENTS)
    step = 2 * UNIT / 1e-3 / (1 + 1e-5)
    curve = offset.curve_v()
    assert curve[16] == pytest.approx(0.4e-3, abs=1e-15)
    for code in range(32):
        assert curve[code] == pytest.approx(0.4e-3 + (code - 16) * step, rel=1e-9, abs=1e-12)


def test_mismatch_and_unit_errors_move_the_curve():
    offset = Offset(buffer(), 0.0, CURRENTS)
    assert offset.offset_v(16, mismatch_v=1e-3) == pytest.approx(1e-3)
    # bit 0 at twice its current doubles its step only
    errors = (1.0, 0.0, 0.0, 0.0, 0.0)
    step = 2 * UNIT / 1e-3 / (1 + 1e-5)
    assert offset.offset_v(17, unit_errors=errors) == pytest.approx(2 * step, rel=1e-9)
    assert offset.offset_v(18, unit_errors=errors) == pytest.approx(2 * step, rel=1e-9)


@pytest.mark.parametrize("currents, message", [
    (CURRENTS[:4], "4 bit currents"),
    ((*CURRENTS[:4], math.nan), "bit 4"),
    ((*CURRENTS[:4], -1e-6), "bit 4"),
    ((*CURRENTS[:4], None), "bit 4"),
])
def test_bad_bit_currents_fail(currents, message):
    with pytest.raises(ModelError, match=message):
        Offset(buffer(), 0.0, currents)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "5"])
def test_code_outside_the_range_fails(code):
    with pytest.raises(ModelError, match="code"):
        Offset(buffer(), 0.0, CURRENTS).offset_v(code)


def test_worst_difference_in_both_orders():
    predicted = [0.0] * 32
    measured = [0.0] * 32
    measured[3], measured[20] = 0.2e-3, -0.5e-3
    assert model.worst_difference(predicted, measured) == (20, pytest.approx(0.5e-3))
    assert model.worst_difference(measured, predicted) == (20, pytest.approx(0.5e-3))
    measured[3], measured[20] = -0.5e-3, 0.2e-3
    assert model.worst_difference(predicted, measured) == (3, pytest.approx(0.5e-3))


def test_worst_difference_tie_goes_to_the_lowest_code():
    measured = [0.0] * 32
    measured[9] = measured[4] = 1e-3
    assert model.worst_difference([0.0] * 32, measured)[0] == 4


@pytest.mark.parametrize("measured", [[0.0] * 31, [0.0] * 31 + [math.nan], [0.0] * 31 + ["0.1"]])
def test_worst_difference_of_a_short_or_garbled_reading_fails(measured):
    with pytest.raises(ModelError):
        model.worst_difference([0.0] * 32, measured)


# GAIN ERROR

def test_gain_error_is_the_rms_over_the_range():
    low = buffer(output_conductance=1e-4)   # A = 1000
    high = buffer(output_conductance=3e-4)  # A = 333.3
    flat = 1 / 1.001 - 1
    assert model.gain_error({0.3: low, 0.75: low}) == pytest.approx(abs(flat), rel=1e-9)
    # the trapezoid weighs the two ends of one interval alike, and the inner level of two intervals twice
    steep = 1 / (1 + 3e-3) - 1
    expected = math.sqrt((flat ** 2 + steep ** 2) / 2)
    assert model.gain_error({0.3: low, 0.75: high}) == pytest.approx(expected, rel=1e-9)
    assert model.gain_error({0.75: high, 0.3: low}) == pytest.approx(expected, rel=1e-9)
    inner = math.sqrt((flat ** 2 / 2 + steep ** 2 + flat ** 2 / 2) / 2)
    assert model.gain_error({0.3: low, 0.5: high, 0.7: low}) == pytest.approx(inner, rel=1e-9)


def test_gain_error_needs_two_levels():
    with pytest.raises(ModelError, match="at least 2"):
        model.gain_error({0.3: buffer()})
    with pytest.raises(ModelError, match="input level"):
        model.gain_error({0.3: buffer(), "high": buffer()})


# NOISE

def test_white_and_flicker_noise_over_the_band():
    white = NoiseGroup(1e-16, 0.0)
    flicker = NoiseGroup(0.0, 1e-12)
    assert model.noise_rms({"white": white}) == pytest.approx(math.sqrt(1e-16 * (10e6 - 100)))
    assert model.noise_rms({"flicker": flicker}) == pytest.approx(math.sqrt(1e-12 * math.log(1e5)))
    both = model.noise_rms({"white": white, "flicker": flicker})
    assert both == pytest.approx(math.sqrt(1e-16 * (10e6 - 100) + 1e-12 * math.log(1e5)))


def test_resistor_noise_is_four_k_t_r():
    assert model.resistor_noise(10e3, 300).white_v2_hz == pytest.approx(4 * 1.380649e-23 * 300 * 10e3, rel=1e-12)
    # 10 kohm at 27 C, 12.87 nV/rtHz
    assert math.sqrt(model.resistor_noise(10e3, 300.15).white_v2_hz) == pytest.approx(12.874e-9, rel=1e-3)


@pytest.mark.parametrize("build", [
    lambda: NoiseGroup(-1e-18, 0.0),
    lambda: NoiseGroup(math.nan, 0.0),
    lambda: NoiseGroup(1e-18, "big"),
    lambda: model.noise_rms({}),
    lambda: model.noise_rms({"a": NoiseGroup(1e-18, 0)}, band=(1e6, 100)),
    lambda: model.resistor_noise(10e3, -5),
])
def test_bad_noise_inputs_fail(build):
    with pytest.raises(ModelError):
        build()
