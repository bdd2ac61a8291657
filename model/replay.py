"""The tester's trim search replayed on many parts, from a signoff sim run of the model bench.

    python3 model/replay.py RUN [PARTS]

RUN is the run folder (signoff sim --out); the fits are RUN/spec/model/CORNER/model_fit.json,
one a corner, all three needed. Each corner draws PARTS parts (100,000 unless given, seed 1)
from the raw offset spread that the bench measured on its mismatch seeds (the whole receiver,
pins to DEC), replays the search as logic/trim_search.sv does it with the measured noise, DAC
weights and search shift, and prints the shares trimmed within +-3 mV and left beyond half a
mean step. Then the production trim: parts drawn from the seeds' raw offsets at 27 C and their
drifts to -40 C and 105 C, trimmed at 27 C, read at both ends with each end's DAC.
"""

import json
import os
import sys

# one thread: numpy's BLAS would take every core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import akara_slicer as model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SEED = 1
LIMIT = 3e-3


def load(run, corner):
    """The fit of one corner; a missing or garbled file stops the replay."""
    path = os.path.join(run, "spec", "model", corner, "model_fit.json")
    if not os.path.isfile(path):
        raise SystemExit("replay: no %s (run the model bench at %s into %s)" % (path, corner, run))
    with open(path) as handle:
        record = json.load(handle)
    needed = ("raw", "sigma_raw", "bit_weights", "search_shift", "noise", "conditions", "noise_room")
    if record.get("corner") != corner or not all(name in record.get("model", {}) for name in needed):
        raise SystemExit("replay: %s is not the model bench's fit at %s (needs %s)" % (path, corner, ", ".join(needed)))
    return path, record["model"]


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write(__doc__)
        return 2
    run = argv[1]
    parts = int(argv[2]) if len(argv) == 3 else 100000
    fits = {corner: load(run, corner)[1] for corner in CORNERS}
    print("Trim search replayed on %d parts a corner (seed %d), fits from %s" % (parts, SEED, run))
    print()
    print("| corner | raw sigma mV | mean step mV | noise uV | range sigmas | within +-3 mV % "
          "| beyond half a step % | largest residual mV |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for corner in CORNERS:
        fit = fits[corner]
        rng = np.random.default_rng(SEED)
        result = model.replay(fit, parts, rng, LIMIT)
        print("| %s | %.3f | %.3f | %.1f | %.2f | %.3f | %.3f | %.3f |" % (
            corner, 1e3 * fit["sigma_raw"], 1e3 * model.lsb_step(fit["bit_weights"]), 1e6 * fit["noise"],
            model.trim_range(fit["bit_weights"]) / fit["sigma_raw"], 100 * result["within"], 100 * result["over_half_step"],
            1e3 * float(np.max(np.abs(result["residual"])))))
    print()
    print("Production trim replayed on %d parts a corner (seed %d): trimmed at 27 C, read at -40 C and 105 C"
          % (parts, SEED))
    print()
    print("| corner | raw sigma mV, 27 / -40 / 105 C | drift sigma mV, to -40 / 105 C | mean step mV, 27 / -40 / 105 C "
          "| within +-3 mV at 27 C % | at -40 C % | at 105 C % | at both ends % | largest residual at the ends mV |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for corner in CORNERS:
        fit = fits[corner]
        conditions = [fit["conditions"][name] for name in ("room",) + model.HELD_ENDS]
        room_seeds = np.asarray(conditions[0]["seed_raw"])
        drifts = [np.std(np.asarray(end["seed_raw"]) - room_seeds, ddof=1) for end in conditions[1:]]
        held = model.held_replay(fit, parts, np.random.default_rng(SEED), LIMIT)
        print("| %s | %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f |" % (
            corner, " / ".join("%.3f" % (1e3 * c["sigma_raw"]) for c in conditions),
            " / ".join("%.3f" % (1e3 * d) for d in drifts),
            " / ".join("%.3f" % (1e3 * model.lsb_step(c["bit_weights"])) for c in conditions),
            100 * held["within_room"], 100 * held["within_each"][0], 100 * held["within_each"][1],
            100 * held["within"], 1e3 * held["worst"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
