"""pamphase command line"""

import argparse
import math
import sys

from . import deck, etf, loop, model, rtl


def number(text):
    try:
        return etf.check_number(text, "value")
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def integer(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"length must be an integer, got {text!r}") from None


def replacement(text):
    row, equals, rest = text.partition("=")
    folder, at, commit = rest.rpartition("@")
    if not (row and equals and folder and at and commit):
        raise argparse.ArgumentTypeError(f"expected ROW=FOLDER@COMMIT, got {text!r}")
    return row, folder, commit


def parser():
    main = argparse.ArgumentParser(prog="python3 -m pamphase",
                                   description="ETF model and decoder of the phase readout")
    commands = main.add_subparsers(dest="command", required=True)

    item = commands.add_parser("phase", help="ETF phase in degrees (square-demodulator balance) at a temperature in C")
    item.add_argument("temperature", type=number)

    item = commands.add_parser("harmonics", help="DC term and harmonics relative to the fundamental")
    item.add_argument("temperature", type=number)

    item = commands.add_parser("code", help="ideal code N mu at a temperature in C")
    item.add_argument("temperature", type=number)
    item.add_argument("--mean", action="store_true",
                      help="mean count of the loop, (N - 1) mu + 1/2, instead")
    item.add_argument("--mv", type=number, default=0.8, help="fundamental in mV (0.8)")
    item.add_argument("--length", type=integer, default=loop.DEFAULT_LENGTH)

    item = commands.add_parser("decode", help="phase in degrees of a code")
    item.add_argument("code", type=number)
    item.add_argument("--length", type=integer, default=loop.DEFAULT_LENGTH)

    commands.add_parser("gain", help="delay gain g of the calibration")
    commands.add_parser("etf-deck", help="write the bench ETF subcircuit")

    item = commands.add_parser("datasheet", help="write doc/datasheet.md from a sign-off run's folder")
    item.add_argument("run", help="the run's folder, such as build/signoff/channel")
    item.add_argument("--commit", required=True, help="the commit that the run signed off")
    item.add_argument("--replace", action="append", default=[], type=replacement, metavar="ROW=FOLDER@COMMIT",
                      help="take a row from another run's folder, made on that commit")
    item = commands.add_parser("sweeps", help="write doc/model_sweeps.md from a sign-off run's folder")
    item.add_argument("run", help="the run's folder, such as build/signoff/channel")
    item.add_argument("--commit", required=True, help="the commit that the run signed off")
    commands.add_parser("rtl-constants", help="write the controller's calibration constants")

    item = commands.add_parser("model-params", help="write an ideal parameter file of the channel model")
    item.add_argument("temperature", type=number, help="ETF temperature in C")
    item.add_argument("--mv", type=number, default=0.8, help="ETF fundamental in mV (0.8)")
    item.add_argument("--delay", type=number, default=0.0,
                      help="signal-path delay of the ETF and the DAC in degrees (0)")
    item.add_argument("--gain", type=number, default=model.IDEAL_GAIN,
                      help=f"integrator step in V per mV demodulated ({model.IDEAL_GAIN:g})")
    item.add_argument("--comparator-offset", type=number, default=0.0,
                      help="comparator offset in V (0)")
    return main


def run(arguments):
    if arguments.command == "phase":
        return f"{etf.phase(etf.check_temperature(arguments.temperature)):.4f}"
    if arguments.command == "harmonics":
        wave = etf.waveform(etf.check_temperature(arguments.temperature))
        lines = [f"dc = {wave.dc:.4f}"]
        for harmonic, ratio, angle in zip(wave.harmonics, wave.ratio, wave.angle):
            lines.append(f"r{harmonic} = {ratio:.4f}  phi{harmonic} = {math.degrees(angle):.3f} deg")
        return "\n".join(lines)
    if arguments.command == "code":
        if arguments.mean:
            etf.check_amplitude(arguments.mv)
            return f"{loop.mean_count(arguments.temperature, arguments.length):.4f}"
        return f"{loop.ideal_code(arguments.temperature, arguments.mv, arguments.length):.4f}"
    if arguments.command == "decode":
        return f"{loop.decode(arguments.code, arguments.length):.4f}"
    if arguments.command == "gain":
        return f"{loop.delay_gain():.6f}"
    if arguments.command == "model-params":
        values = model.ideal_parameters(arguments.temperature, arguments.mv, arguments.delay,
                                        arguments.gain, comparator_offset=arguments.comparator_offset)
        title = (f"Ideal channel model: ETF at {arguments.temperature:g} C and {arguments.mv:g} mV, "
                 f"delay {arguments.delay:g} deg, comparator offset {arguments.comparator_offset:g} V "
                 f"(written by python3 -m pamphase model-params)")
        return model.parameter_file(values, title).rstrip("\n")
    if arguments.command == "datasheet":
        from . import datasheet
        try:
            datasheet.write(arguments.run, arguments.commit, replaced=arguments.replace)
        except datasheet.DatasheetError as error:
            raise ValueError(str(error)) from None
        return "datasheet written"
    if arguments.command == "sweeps":
        from . import datasheet
        try:
            datasheet.write_sweeps(arguments.run, arguments.commit)
        except datasheet.DatasheetError as error:
            raise ValueError(str(error)) from None
        return "sweeps written"
    if arguments.command == "etf-deck":
        return deck.etf_deck().rstrip("\n")
    return rtl.calibration_header().rstrip("\n")


def main(argv=None):
    command_line = parser()
    arguments = command_line.parse_args(argv)
    try:
        text = run(arguments)
    except (ValueError, ArithmeticError) as error:
        command_line.exit(2, f"{command_line.prog}: error: {error}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
