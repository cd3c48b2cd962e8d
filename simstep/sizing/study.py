import os
from concurrent.futures import ProcessPoolExecutor

from simstep.sizing import optimise

CORRECTION_FROM = 4.0       # dB, least step that carries the correction pair
STEP_TIE = 0.01             # dB of worst-corner step error within which two forms tie
LOSS_TIE = 0.01             # dB of reference loss within which two forms tie
TITLES = {"pi": "pi", "pi_no_series": "pi without a series array", "t": "T", "bridged_t": "bridged T",
          "switched_path": "switched path"}


def cell_name(step_db):
    return "step" + f"{step_db:g}".replace(".", "p") + "db"


def choose(results):
    """(variant, reason) of the form with the least worst-corner step error, then reference loss, then phase step.

    Forms within STEP_TIE of the least step error tie on it, and those within LOSS_TIE of the least loss
    among them tie on loss."""
    if not results:
        raise optimise.SizingError("no form was sized")
    names = list(results)
    error = {name: results[name].worst["step_error_db"] for name in names}
    loss = {name: results[name].worst["ref_il_db"] for name in names}
    phase = {name: results[name].worst["phase_step_deg"] for name in names}

    least = min(error.values())
    tied = [name for name in names if error[name] <= least + STEP_TIE]
    if len(tied) == 1:
        chosen = tied[0]
        runner = min((name for name in names if name != chosen), key=lambda name: error[name], default=None)
        reason = f"least worst-corner step error, {error[chosen]:.3f} dB"
        if runner:
            reason += f" against {error[runner]:.3f} dB for the {TITLES[runner]}, the next best"
        return chosen, f"{TITLES[chosen]}: {reason}."

    lowest = min(loss[name] for name in tied)
    close = [name for name in tied if loss[name] <= lowest + LOSS_TIE]
    chosen = min(close, key=lambda name: (phase[name], names.index(name)))
    others = ", ".join(f"the {TITLES[name]}" for name in tied if name != chosen)
    if len(close) == 1:
        reason = (f"worst-corner step error {error[chosen]:.3f} dB, within {STEP_TIE:g} dB of {others}, "
                  f"and the least reference loss of them, {loss[chosen]:.2f} dB")
    else:
        reason = (f"worst-corner step error {error[chosen]:.3f} dB and reference loss {loss[chosen]:.2f} dB, "
                  f"level with {others}, and the least phase step of them, {phase[chosen]:.2f} deg")
    return chosen, f"{TITLES[chosen]}: {reason}."


def cores():
    """Cores this process may run on, which taskset or a container can hold below the machine's count."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def _size(job):
    """A sized form, or the reason it cannot be sized for the step (no array shape within the segment bounds)."""
    kit, table, variant, step_db, band, bias, correction_from = job
    try:
        return optimise.optimise(kit, table, variant, step_db, band, correction=step_db >= correction_from, bias=bias)
    except optimise.NoShape as error:
        return str(error)


def study(kit, table, steps, band, bias=None, workers=None, correction_from=CORRECTION_FROM):
    """{step: {"results": {variant: Sized}, "skipped": {variant: reason}, "chosen": variant, "reason": sentence}} for
    every step and form; steps from correction_from dB up are sized with the correction pair where the form has one.
    A form with no array shape within the segment bounds for a step is skipped with its reason."""
    jobs = [(kit, table, variant, step_db, tuple(band), bias, correction_from)
            for step_db in steps for variant in optimise.VARIANTS]
    workers = workers or min(len(jobs), cores(), 5)
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            sized = list(pool.map(_size, jobs))
    else:
        sized = [_size(job) for job in jobs]

    found = {}
    for job, result in zip(jobs, sized):
        entry = found.setdefault(job[3], {"results": {}, "skipped": {}})
        if isinstance(result, str):
            entry["skipped"][job[2]] = result
        else:
            entry["results"][job[2]] = result
    for step_db, entry in found.items():
        if not entry["results"]:
            raise optimise.SizingError(f"no form can be sized for {step_db:g} dB: "
                                       + "; ".join(entry["skipped"].values()))
        entry["chosen"], entry["reason"] = choose(entry["results"])
    return found
