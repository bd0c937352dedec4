"""Model bench: the read model of bocrin.model with its parameters from block decks of the corner,
against the transistor access of the same corner.

Runs as a sign-off command bench. The block decks are the farthest column (benches/model_column.sp,
extracted), the control, decoder and output register delays (benches/model_timing.sp), the hold
cell and clamp (benches/model_hold.sp), and the column with its drivers for the transistor access
(benches/model_access.sp).
"""

import argparse
import math
import sys

import numpy as np

from bocrin import brl, hold, mismatch, model, retention, spicepipe, timing, wrdata

# amplitude of the bounce rows, on each rail (V)
BOUNCE = 0.15

# supplies below the corner's at which the blocks are characterised (V); two rails bounced by
# BOUNCE take 0.3 V, and the rest leaves room for the strobe timer's integration
BELOW = (0.4, 0.3, 0.2, 0.1, 0.0)


class ModelBenchError(RuntimeError):
    pass


def supplies(vdd, below=BELOW):
    return np.array(sorted(vdd - step for step in below))


def read_path(vdd, column, delays):
    if not np.allclose(column.supplies, delays.supplies):
        raise ModelBenchError("column and timing decks ran at different supplies")
    return model.ReadPath(
        vdd=vdd, supplies=column.supplies, brl=column.brl, i_one=column.i_one,
        i_zero=column.i_zero, trip=column.trip, c_brl=column.c_brl,
        t_phase=delays.t_phase, t_wrl=delays.t_wrl, t_timer=delays.t_timer,
        t_q_rise=delays.t_q_rise, t_q_fall=delays.t_q_fall, wrl_time=delays.wrl_time,
        wrl_level=delays.wrl_level, wrl=column.wrl, wrl_gain=column.wrl_gain)


def shifts(path, column, delays):
    """One-sigma threshold shifts of every device on the read path, in the model's terms."""
    vdd = path.vdd
    trip = path.at("trip", vdd)
    stack = (path.current("i_one", trip, vdd) - path.current("i_zero", trip, vdd))
    timer = path.at("t_timer", vdd)
    found = []
    for item in column.stack:
        sigma = mismatch.sigma_delvto(item.model, item.w, item.l)
        found.append(model.Shift(item.device, sigma, stack=item.slope["i_one"] * sigma / stack))
    for item in column.keeper:
        sigma = mismatch.sigma_delvto(item.model, item.w, item.l)
        found.append(model.Shift(item.device, sigma, keeper_one=item.slope["i_one"] * sigma,
                                 keeper_zero=item.slope["i_zero"] * sigma))
    for item in column.sense:
        sigma = mismatch.sigma_delvto(item.model, item.w, item.l)
        found.append(model.Shift(item.device, sigma, trip=item.slope["trip"] * sigma))
    for item in delays.timer:
        sigma = mismatch.sigma_delvto(item.model, item.w, item.l)
        found.append(model.Shift(item.device, sigma, timer=item.slope["t_timer"] * sigma / timer))
    return found


def retention_model(found):
    """The hold margins of a stored 0 (Q sweep) and a stored 1 (QB sweep), each with its own
    slopes."""
    def weighted(items, figure):
        return {item.device: (item.slope[figure], mismatch.sigma_delvto(item.model, item.w, item.l))
                for item in items}
    return model.Retention(
        level=found.level, level_slopes=weighted(found.level_slopes, "level"),
        margins={"q": (found.svnm_q, weighted(found.svnm_slopes, "svnm_q")),
                 "qb": (found.svnm_qb, weighted(found.svnm_slopes, "svnm_qb"))},
        d_margin_d_level=found.d_svnm_d_level)


def read_figures(path, shift_list, amplitude=BOUNCE):
    """Margin, timer ratio and bit-error rate under a bounce of amplitude on each rail."""
    bounced = model.bounce_reads(path, amplitude)
    unbounced = model.read(path, 1)
    margin = model.worst(bounced, lambda r: r.margin)
    ratio = model.worst([unbounced] + [r for r in bounced if r.value == 1],
                        lambda r: r.timer_ratio)

    # the read with the most likely error, which need not be the one of least margin
    errors = []
    for result in bounced:
        sigma, _ = model.margin_sigma(path, shift_list, result.value, result.bounce)
        errors.append((model.error_log10(result.margin, sigma), sigma, result))
    error_log10, sigma, likeliest = max(errors, key=lambda item: item[0])
    return {
        "margin": margin.margin,
        "margin_read": f"{margin.value} {margin.bounce.shape}",
        "ratio": ratio.timer_ratio,
        "error_log10": error_log10,
        "error_sigma": sigma,
        "error_read": f"{likeliest.value} {likeliest.bounce.shape}",
    }


def figures(vdd, column, delays, held):
    """The model's figures at the corner, and the details of its worst reads."""
    path = read_path(vdd, column, delays)
    shift_list = shifts(path, column, delays)
    read = read_figures(path, shift_list)
    unbounced = model.read(path, 1)
    hold_model = retention_model(held)
    return path, {
        "access_ns": 1e9 * model.access_time(path),
        "sense_ns": 1e9 * unbounced.sense,
        "wrl_ns": 1e9 * unbounced.wrl,
        "trip_mv": 1e3 * path.at("trip", vdd),
        "c_brl_ff": 1e15 * path.c_brl,
        "margin_unbounced_mv": 1e3 * min(unbounced.margin, model.read(path, 0).margin),
        "brl_margin_mv": 1e3 * read["margin"],
        "timer_ratio": read["ratio"],
        "margin_sigma_mv": 1e3 * read["error_sigma"],
        "ber_log10": read["error_log10"],
        "level_mv": 1e3 * hold_model.level,
        "level_sigma_mv": 1e3 * hold_model.level_sigma(),
        "svnm_mv": 1e3 * hold_model.svnm,
        "svnm_sigma_mv": 1e3 * max(hold_model.margin_sigma(sweep) for sweep in ("q", "qb")),
        "retention_fail_log10": hold_model.failure_log10(),
        "retention_fail_macro_log10": hold_model.failure_log10(model.CELLS),
    }, read


def access_figures(path, reference):
    """The model's access time against the transistors', the slower of the read of 1 and the
    read of 0."""
    access = model.access_time(path)
    transistor = max(reference["access_read1_s"], reference["access_read0_s"])
    error_pct = 100 * (access - transistor) / transistor
    return {
        "access_transistor_ns": 1e9 * transistor,
        "access_error_pct": abs(error_pct),
        "access_error_signed_pct": error_pct,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.modelbench",
                                     description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"model: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    errors = (ModelBenchError, model.ModelError, hold.HoldError, spicepipe.SpiceError,
              wrdata.WrdataError, brl.BrlError, timing.TimingError, retention.RetentionError,
              mismatch.MismatchError)
    try:
        grid = supplies(vdd)
        column = brl.characterise(folder, header, netlist, vdd, grid)
        delays = timing.characterise(folder, header, netlist, vdd, grid)
        held = retention.characterise(folder, header, netlist, vdd)
        path, values, read = figures(vdd, column, delays, held)
    except errors as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # A transistor read that fails gives no access figure, so the model_access row stays
    # unmeasured, while the model's own rows still print.
    try:
        values.update(access_figures(path, timing.reference(folder, header, netlist, vdd)))
        values["transistor_reads_correct"] = 2
    except timing.TimingError as error:
        print(f"model: transistor access: {error}", file=sys.stderr)
        values["transistor_reads_correct"] = 0
    except errors as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: least margin in the read of {read['margin_read']}, likeliest error in the "
          f"read of {read['error_read']}", file=sys.stderr)
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
