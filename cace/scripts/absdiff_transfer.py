# CACE post-processing of the absdiff transfer bench (all collated chunks of
# one corner): the figures come from scripts/cace_post.tcl, i.e. from the
# fallback runner's tb::transfer_figs. Returned in base units (CACE scales
# the limits by their unit): nl as a fraction of full scale, asym and offset in V.
import os
import subprocess


def postprocess(results, conditions):
    root = os.environ.get("CACE_ROOT", os.getcwd())
    rows = zip(results["va"], results["vb"], results["o0"], results["o1"], results["ok"])
    text = "".join(f"{a!r} {b!r} {o0!r} {o1!r} {int(ok)}\n" for a, b, o0, o1, ok in rows)
    out = subprocess.run(
        ["tclsh", os.path.join(root, "scripts", "cace_post.tcl"), "transfer"],
        input=text, capture_output=True, text=True, check=True,
    ).stdout
    figs = dict(l.split() for l in out.splitlines() if l.strip())
    grid = int(float(conditions.get("grid", 7)))
    if int(figs["points"]) != grid * grid + 6:
        raise RuntimeError(f"{figs['points']} of {grid * grid + 6} points came back")
    return {
        "nl": [float(figs["nl_pct"]) / 100.0],
        "asym": [float(figs["asym_mV"]) * 1e-3],
        "gain": [float(figs["gain"])],
        "offset": [float(figs["offset_mV"]) * 1e-3],
    }
