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
