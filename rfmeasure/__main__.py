"""Command line: python3 -m rfmeasure KIND [options]."""

import argparse
import math
import os
import sys
from pathlib import Path

from rfmeasure import MeasureError, raw, report


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        self.print_usage(sys.stderr)
        sys.exit(2)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number: {text!r}")
    return value


def positive_count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a positive whole number: {text!r}")
    return int(text)


def port(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a port number: {text!r}")
    return int(text)


def run_folder(option):
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder does not exist")
    return folder


def measure_sp(folder, options):
    from rfmeasure import sparams

    if options.input_port == options.output_port:
        raise MeasureError(f"input and output are both port {options.input_port}")
    wide = raw.read(folder / "sp_wide.raw")
    band = raw.read(folder / "sp_band.raw")
    return sparams.measure(wide, band, options.input_port, options.output_port)


def measure_noise(folder, options):
    from rfmeasure import noise

    return noise.measure(raw.read(folder / "noise.raw"), options.source_ohms)


def measure_power(folder, options):
    from rfmeasure import transient

    return transient.measure_power(raw.read(folder / "power.raw"), options.window_ns * 1e-9, options.node_x)


def measure_tran(folder, options):
    from rfmeasure import transient

    if options.idle is None and options.tone is None:
        raise MeasureError("give --idle, --tone or both")
    return transient.measure_tran(
        raw.read(folder / "tran.raw"), options.idle, options.tone, options.frequency, options.max_step, options.output
    )


def node(text):
    name, equals, vector = text.partition("=")
    if not equals or not vector or not name.replace("_", "").isalnum() or name != name.lower():
        raise argparse.ArgumentTypeError(f"not NAME=VECTOR with a lower-case name: {text!r}")
    return name, vector


def device(text):
    from rfmeasure import stress

    try:
        return stress.parse_device(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def vector_pair(text):
    vectors = text.split(",")
    if len(vectors) != 2 or not all(vectors):
        raise argparse.ArgumentTypeError(f"not two vectors with a comma between them: {text!r}")
    return tuple(vectors)


def measure_wake(folder, options):
    from rfmeasure import wake

    start, stop = options.off
    figures = wake.measure_off(
        raw.read(folder / "off.raw"),
        start,
        stop,
        options.node,
        options.current_tolerance_ua * 1e-6,
        options.node_tolerance_mv * 1e-3,
    )
    figures.update(
        wake.measure_wake(
            raw.read(folder / "wake.raw"),
            stop,
            options.frequency,
            options.periods,
            options.final_ns * 1e-9,
            options.settled_db,
            (("wake_up_ns", 0.5), ("wake_up_01_ns", 0.1)),
            options.output,
        )
    )
    return figures


def measure_stress(folder, options):
    from rfmeasure import stress

    start, stop = options.window
    thin, thick = list(options.device), list(options.thick_device)
    if options.devices:
        listed_thin, listed_thick = stress.read_devices(options.devices)
        thin += listed_thin
        thick += listed_thick
    plot = raw.read(folder / options.raw)
    figures = stress.measure_stress(
        plot,
        start,
        stop,
        thin,
        options.max_step,
        options.settled_mv * 1e-3,
        thick,
        options.settle_window,
        options.settle_above,
    )
    if options.input_impedance:
        pad, source = options.input_impedance
        figures.update(stress.input_impedance(plot, start, stop, pad, source, options.source_ohms, options.frequency))
    return figures


def measure_entry(folder, options):
    from rfmeasure import entry

    return entry.measure_entry(
        raw.read(folder / "entry.raw"),
        options.amplifying,
        options.fall,
        options.off_stop,
        options.reference_ns * 1e-9,
        options.current_tolerance_ua * 1e-6,
    )


def measure_edges(folder, options):
    from rfmeasure import entry, stress

    thin, thick = stress.read_devices(options.devices)
    windows = [("entry", *options.entry_window, tuple(options.entry_settle))]
    if options.wake_window:
        windows.append(("wake", *options.wake_window, None))
    return entry.measure_edges(
        raw.read(folder / options.raw),
        windows,
        thin,
        thick,
        options.max_step,
        options.settled_mv * 1e-3,
        options.settle_above,
    )


def measure_two_tone(folder, options):
    from rfmeasure import fit
    from rfmeasure.transient import time_axis

    plot = raw.read(folder / "two_tone.raw")
    low, high = options.tones
    time = time_axis(plot)
    source = plot.real_vector("v(source)")
    output = plot.real_vector(options.output)

    def intercept(start, stop):
        # the tone level from the source itself, so the deck's level is not taken on trust
        levels = [fit.fit_two_tone_component(time, source, start, stop, tone, (low, high)) for tone in (low, high)]
        if min(levels) <= 0 or abs(levels[0] / levels[1] - 1) > 0.01:
            raise MeasureError(f"{plot.path}: v(source) does not hold two equal tones at {low:g} and {high:g} Hz")
        tone_dbm = float(fit.available_power_dbm(levels[0], options.source_ohms))
        return fit.two_tone_iip3(time, output, start, stop, low, high, tone_dbm), tone_dbm

    iip3, tone_dbm = intercept(*options.window)
    figures = {"iip3_dbm": iip3, "tone_dbm": tone_dbm}
    if options.earlier_window:
        earlier, _ = intercept(*options.earlier_window)
        if abs(iip3 - earlier) > options.settled_db:
            raise MeasureError(
                f"{plot.path}: not settled, IIP3 moved from {earlier:.3f} to {iip3:.3f} dBm between the windows"
            )
        figures["iip3_earlier_dbm"] = earlier
    return figures


def build_parser():
    parser = Parser(prog="python3 -m rfmeasure", description="Print figures from the rawfiles of a bench run.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)

    sp = kinds.add_parser("sp", parents=[common], help="gain, match and stability from sp_wide.raw and sp_band.raw")
    sp.add_argument("--input-port", type=port, default=1)
    sp.add_argument("--output-port", type=port, default=2)
    sp.set_defaults(measure=measure_sp)

    noise = kinds.add_parser("noise", parents=[common], help="band noise figure from noise.raw")
    noise.add_argument("--source-ohms", type=positive, default=50.0)
    noise.set_defaults(measure=measure_noise)

    power = kinds.add_parser("power", parents=[common], help="supply power and bias from power.raw")
    power.add_argument("--window-ns", type=positive, default=100.0)
    power.add_argument("--node-x", default="v(x)", help="vector of node X (default: v(x))")
    power.set_defaults(measure=measure_power)

    tran = kinds.add_parser("tran", parents=[common], help="idle ripple and tone gain from tran.raw")
    tran.add_argument("--idle", type=finite, nargs=2, metavar=("START", "STOP"))
    tran.add_argument("--tone", type=finite, nargs=2, metavar=("START", "STOP"))
    tran.add_argument("--frequency", type=positive, default=2.44e9)
    tran.add_argument("--max-step", type=positive, default=2e-12)
    tran.add_argument("--output", default="v(rfout)", help="vector of the output port (default: v(rfout))")
    tran.set_defaults(measure=measure_tran)

    wake = kinds.add_parser("wake", parents=[common], help="off current from off.raw and wake-up time from wake.raw")
    wake.add_argument(
        "--off", type=finite, nargs=2, metavar=("START", "STOP"), required=True, help="span of the two off windows"
    )
    wake.add_argument(
        "--node",
        type=node,
        action="append",
        default=[],
        metavar="NAME=VECTOR",
        help="node that must hold still over the off windows, printed as v_NAME_off_v",
    )
    wake.add_argument("--current-tolerance-ua", type=positive, default=0.01, help="largest change of the off current")
    wake.add_argument("--node-tolerance-mv", type=positive, default=3.0, help="largest change of a node")
    wake.add_argument("--frequency", type=positive, default=2.44e9)
    wake.add_argument("--periods", type=positive_count, default=4, help="carrier periods in each envelope fit")
    wake.add_argument("--final-ns", type=positive, default=40.0, help="length of each of the two final windows")
    wake.add_argument("--settled-db", type=positive, default=0.005, help="largest change between the final windows")
    wake.add_argument("--output", default="v(rfout)", help="vector of the output port (default: v(rfout))")
    wake.set_defaults(measure=measure_wake)

    stress = kinds.add_parser("stress", parents=[common], help="largest device voltages from stress.raw")
    stress.add_argument("--window", type=finite, nargs=2, metavar=("START", "STOP"), required=True)
    stress.add_argument(
        "--device",
        type=device,
        action="append",
        default=[],
        metavar="NAME:DRAIN,GATE,SOURCE,BODY",
        help="thin-oxide device and the vectors of its terminals, judged in stress_max_v",
    )
    stress.add_argument(
        "--thick-device",
        type=device,
        action="append",
        default=[],
        metavar="NAME:DRAIN,GATE,SOURCE,BODY",
        help="thick-oxide device, judged apart in thick_stress_max_v",
    )
    stress.add_argument("--devices", help="file of NAME thin|thick DRAIN GATE SOURCE BODY lines")
    stress.add_argument(
        "--settle-window",
        type=finite,
        nargs=2,
        metavar=("START", "STOP"),
        help="span inside the window whose halves must agree (default: the window)",
    )
    stress.add_argument(
        "--input-impedance",
        type=vector_pair,
        metavar="PAD,SOURCE",
        help="print the large-signal impedance at PAD, fed from SOURCE through --source-ohms",
    )
    stress.add_argument("--source-ohms", type=positive, default=50.0)
    stress.add_argument("--frequency", type=positive, default=2.44e9)
    stress.add_argument(
        "--settle-above", type=finite, default=0.0, help="peaks below this in both halves may still move (V)"
    )
    stress.add_argument("--raw", default="stress.raw", help="rawfile in the run folder (default: stress.raw)")
    stress.add_argument("--max-step", type=positive, default=5e-12)
    stress.add_argument("--settled-mv", type=positive, default=10.0, help="largest change of a peak between halves")
    stress.set_defaults(measure=measure_stress)

    entry = kinds.add_parser("entry", parents=[common], help="power-down entry charge and off current from entry.raw")
    entry.add_argument("--amplifying", type=finite, nargs=2, metavar=("START", "STOP"), required=True)
    entry.add_argument("--fall", type=finite, required=True, help="time at which EN falls")
    entry.add_argument("--off-stop", type=finite, required=True, help="end of the off-current reading")
    entry.add_argument("--reference-ns", type=positive, default=100.0, help="amplifying time whose charge is the budget")
    entry.add_argument("--current-tolerance-ua", type=positive, default=0.01, help="largest change of the off current")
    entry.set_defaults(measure=measure_entry)

    edges = kinds.add_parser("edges", parents=[common], help="device voltages after each edge of EN")
    edges.add_argument("--raw", default="edges.raw", help="rawfile in the run folder (default: edges.raw)")
    edges.add_argument("--devices", required=True, help="file of NAME thin|thick DRAIN GATE SOURCE BODY lines")
    edges.add_argument("--entry-window", type=finite, nargs=2, metavar=("START", "STOP"), required=True)
    edges.add_argument(
        "--entry-settle", type=finite, nargs=2, metavar=("START", "STOP"), required=True,
        help="span at the end of the entry window whose halves must agree",
    )
    edges.add_argument(
        "--wake-window", type=finite, nargs=2, metavar=("START", "STOP"),
        help="window after EN rises, read with no settling check because the gain is still returning",
    )
    edges.add_argument("--max-step", type=positive, default=5e-12)
    edges.add_argument("--settled-mv", type=positive, default=10.0, help="largest change of a peak between halves")
    edges.add_argument(
        "--settle-above", type=finite, default=0.0, help="peaks below this in both halves may still move (V)"
    )
    edges.set_defaults(measure=measure_edges)

    two_tone = kinds.add_parser("two-tone", parents=[common], help="IIP3 from two_tone.raw")
    two_tone.add_argument("--window", type=finite, nargs=2, metavar=("START", "STOP"), required=True)
    two_tone.add_argument("--tones", type=positive, nargs=2, metavar=("LOW", "HIGH"), required=True)
    two_tone.add_argument("--earlier-window", type=finite, nargs=2, metavar=("START", "STOP"))
    two_tone.add_argument("--settled-db", type=positive, default=0.25, help="largest change between the windows")
    two_tone.add_argument("--source-ohms", type=positive, default=50.0)
    two_tone.add_argument("--output", default="v(rfout)", help="vector of the output port (default: v(rfout))")
    two_tone.set_defaults(measure=measure_two_tone)
    return parser


def main(arguments=None):
    options = build_parser().parse_args(arguments)
    return report(lambda: options.measure(run_folder(options.dir), options))


if __name__ == "__main__":
    sys.exit(main())
