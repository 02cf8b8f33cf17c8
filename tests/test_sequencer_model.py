import pytest

from kutpulse.sequencer_model import Sequencer


def cycle(model, count=1, pd=None):
    """count CLK cycles: rising edge, then falling edge; returns the outputs after each falling edge."""
    seen = []
    for _ in range(count):
        model.set_inputs(clk=1)
        model.set_inputs(clk=0)
        seen.append(model.outputs())
    return seen


def woken(mask):
    model = Sequencer()
    model.set_inputs(mask=mask)
    cycle(model, 3)              # reset: PD high for three cycles
    model.set_inputs(pd=0)
    return model


def test_reset_leaves_everything_low():
    model = Sequencer()
    cycle(model, 3)
    assert model.outputs() == {"bias_en": 0, "tap_en": 0, "pol_q": 0}


def test_bias_rises_at_the_second_rising_edge_after_release():
    model = woken(0)
    model.set_inputs(clk=1)
    assert model.bias_en() == 0
    model.set_inputs(clk=0)
    model.set_inputs(clk=1)
    assert model.bias_en() == 1


@pytest.mark.parametrize("mask", range(8))
def test_mask_counts_the_masked_rising_edges(mask):
    model = woken(mask)
    cycle(model, 1)                         # first rising edge clears the first synchroniser stage
    model.set_inputs(clk=1)                 # bias_en rises here
    masked = 0
    model.set_inputs(clk=0)
    while not model.tap_en():
        model.set_inputs(clk=1)             # a rising edge with tap_en low sends nothing
        masked += 1
        model.set_inputs(clk=0)
        assert masked <= 8
    assert masked == mask


def test_pd_raised_while_clock_low_acts_at_the_next_falling_edge():
    model = woken(0)
    cycle(model, 3)
    assert model.tap_en() == 1
    model.set_inputs(pd=1)
    assert model.tap_en() == 1
    model.set_inputs(clk=1)                 # this edge still sends its pulse
    assert model.tap_en() == 1
    model.set_inputs(clk=0)
    assert model.tap_en() == 0


def test_pd_raised_while_clock_high_lets_the_pulse_finish():
    model = woken(0)
    cycle(model, 3)
    model.set_inputs(clk=1)
    model.set_inputs(pd=1)
    assert model.tap_en() == 1
    model.set_inputs(clk=0)
    assert model.tap_en() == 0
    assert model.bias_en() == 1


def test_bias_falls_one_period_after_tap_en():
    model = woken(0)
    cycle(model, 3)
    model.set_inputs(clk=1)
    model.set_inputs(pd=1)
    falls = [out["bias_en"] for out in cycle(model, 3)]
    # tap_en falls at the first falling edge, bias_en at the second
    assert falls == [1, 0, 0]


def test_pol_is_registered_on_the_falling_edge_while_awake():
    model = woken(0)
    cycle(model, 2)
    model.set_inputs(pol=1)
    assert model.pol_q == 0
    cycle(model, 1)
    assert model.pol_q == 1


def test_low_bias_en_clears_a_power_up_state():
    model = Sequencer()
    model.awake, model.tap, model.count, model.pol_q, model.hold = 1, 1, 3, 1, 0
    model.set_inputs(clk=1)
    assert model.bias_en() == 0
    assert (model.awake, model.tap, model.count, model.pol_q) == (0, 0, 0, 0)


def test_high_bias_en_keeps_the_registers():
    model = Sequencer()
    model.second, model.hold = 0, 1
    model.awake, model.tap, model.count = 1, 1, 0
    model.set_inputs(pol=1)
    assert (model.awake, model.tap) == (1, 1)
