"""Parameter files of the channel's real-number model"""

import math

from . import etf, loop

# Every parameter that model/channel_model.sv requires, in the order written
NAMES = ("gain_v_per_mv", "etf_mv", "etf_step0", "etf_step1", "etf_step0_chop", "etf_step1_chop",
         "etf_sel_change", "etf_reset_v_per_mv", "dac_mv_per_code", "dac_step0", "dac_step1",
         "dac_step0_chop", "dac_step1_chop", "dac_tail0", "dac_tail1", "leakage", "hold_loss",
         "hold_step_v", "output_offset_v", "output_offset_chop_v", "reset_release_v", "comparator_offset_v",
         "comparator_delay_ns", "clock_lag_ns")

# A power of two, so that scaling the steps by it rounds nothing and the model's
# decisions match the Python loop's exactly, ties included (the calibration's
# symmetric DAC returns the state to exactly zero every other period)
IDEAL_GAIN = 0.125

# The calibration's pulse height at code 14, as loop.calibrate takes it
IDEAL_DAC_MV = 1.4

# Controller clock after the comparator's (about 5 and 20 ns after both references fall)
IDEAL_CLOCK_LAG_NS = 15.0


def ideal_parameters(temperature, millivolts, delay=0.0, gain=IDEAL_GAIN, dac_mv=IDEAL_DAC_MV,
                     clock_lag_ns=IDEAL_CLOCK_LAG_NS, comparator_offset=0.0):
    """Parameters of the ideal loop: steps from the ETF and DAC models, no offset or leakage

    delay is a signal-path delay in degrees, applied to the ETF and the DAC alike. A
    comparator offset in V may be given for benches that need a decision at zero input.
    """
    temperature = etf.check_temperature(temperature)
    millivolts = etf.check_amplitude(millivolts)
    delay = etf.check_number(delay, "delay")
    gain = etf.check_number(gain, "gain")
    dac_mv = etf.check_number(dac_mv, "DAC pulse height")
    clock_lag_ns = etf.check_number(clock_lag_ns, "clock lag")
    comparator_offset = etf.check_number(comparator_offset, "comparator offset")
    if not gain > 0 or not dac_mv > 0 or not clock_lag_ns > 0:
        raise ValueError("the gain, the DAC pulse height and the clock lag must be positive")

    etf_step0, etf_step1 = loop.etf_steps(temperature, 1.0, delay)
    dac_step0, dac_step1 = loop.dac_steps(1.0, delay)
    return {
        "gain_v_per_mv": gain,
        "etf_mv": millivolts,
        "etf_step0": etf_step0,
        "etf_step1": etf_step1,
        "etf_step0_chop": etf_step0,
        "etf_step1_chop": etf_step1,
        "etf_sel_change": 0.0,
        "etf_reset_v_per_mv": 0.0,
        "dac_mv_per_code": dac_mv / loop.CAL_CODE,
        "dac_step0": dac_step0,
        "dac_step1": dac_step1,
        "dac_step0_chop": dac_step0,
        "dac_step1_chop": dac_step1,
        "dac_tail0": 0.0,
        "dac_tail1": 0.0,
        "leakage": 0.0,
        "hold_loss": 0.0,
        "hold_step_v": 0.0,
        "output_offset_v": 0.0,
        "output_offset_chop_v": 0.0,
        "reset_release_v": 0.0,
        "comparator_offset_v": comparator_offset,
        "comparator_delay_ns": 0.0,
        "clock_lag_ns": clock_lag_ns,
    }


def parameter_file(values, title):
    """Text of a parameter file, each value written so that it reads back exactly"""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
        lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


def measured_parameters(measured, temperature, millivolts, dac_mv=IDEAL_DAC_MV):
    """Model parameters from the block runs' figures (bench/model_params.py)

    The gain is the measured ETF step difference over the ideal demodulator's at the
    same ETF temperature, so that the model's steps read in mV demodulated like the
    ideal ones and the noise of the input can be added in the same unit.
    """
    temperature = etf.check_temperature(temperature)
    millivolts = etf.check_amplitude(millivolts)
    dac_mv = etf.check_number(dac_mv, "DAC pulse height")
    wanted = ("etf_step0_v_per_mv", "etf_step1_v_per_mv", "etf_step0_chop_v_per_mv", "etf_step1_chop_v_per_mv",
              "etf_sel_change_v_per_mv", "etf_reset_v_per_mv", "dac_step0_v", "dac_step1_v", "dac_step0_chop_v",
              "dac_step1_chop_v", "dac_tail0_v", "dac_tail1_v", "leak_per_period", "hold_gain",
              "hold_step_v", "offset_v", "offset_chop_v", "reset_release_v", "comparator_offset_v", "comparator_delay_ns",
              "clock_lag_ns")
    missing = [name for name in wanted if name not in measured]
    if missing:
        raise ValueError(f"block-run figures missing: {', '.join(missing)}")
    figures = {name: etf.check_number(measured[name], name) for name in wanted}

    ideal0, ideal1 = loop.etf_steps(temperature, 1.0)
    gain = (figures["etf_step0_v_per_mv"] - figures["etf_step1_v_per_mv"]) / (ideal0 - ideal1)
    if not gain > 0 or not dac_mv > 0:
        raise ValueError(f"the ETF's steps do not straddle zero as the references' do (gain {gain:.4g} V/mV)")
    dac_scale = gain * dac_mv
    return {
        "gain_v_per_mv": gain,
        "etf_mv": millivolts,
        "etf_step0": figures["etf_step0_v_per_mv"] / gain,
        "etf_step1": figures["etf_step1_v_per_mv"] / gain,
        "etf_step0_chop": figures["etf_step0_chop_v_per_mv"] / gain,
        "etf_step1_chop": figures["etf_step1_chop_v_per_mv"] / gain,
        "etf_sel_change": figures["etf_sel_change_v_per_mv"] / gain,
        "etf_reset_v_per_mv": figures["etf_reset_v_per_mv"],
        "dac_mv_per_code": dac_mv / loop.CAL_CODE,
        "dac_step0": figures["dac_step0_v"] / dac_scale,
        "dac_step1": figures["dac_step1_v"] / dac_scale,
        "dac_step0_chop": figures["dac_step0_chop_v"] / dac_scale,
        "dac_step1_chop": figures["dac_step1_chop_v"] / dac_scale,
        "dac_tail0": figures["dac_tail0_v"] / dac_scale,
        "dac_tail1": figures["dac_tail1_v"] / dac_scale,
        "leakage": figures["leak_per_period"],
        "hold_loss": 1.0 - figures["hold_gain"],
        "hold_step_v": figures["hold_step_v"],
        "output_offset_v": figures["offset_v"],
        "output_offset_chop_v": figures["offset_chop_v"],
        "reset_release_v": figures["reset_release_v"],
        # The block run gives the input at which the decision turns to 1
        "comparator_offset_v": -figures["comparator_offset_v"],
        "comparator_delay_ns": figures["comparator_delay_ns"],
        "clock_lag_ns": figures["clock_lag_ns"],
    }
