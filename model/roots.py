"""Poles and zeros of the model against ngspice .pz"""

import math
import re

import numpy as np

from measure.table import MeasureError

PRINTED_ROOT = re.compile(r"^(pole|zero)\((\d+)\)\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", re.M)
PARTNER_SPAN = 2.0
UNPAIRED_PCT = 100.0


def read_pz(text):
    """Poles and zeros (rad/s) from the 'print all' of an ngspice .pz run."""
    found = {"pole": {}, "zero": {}}
    for kind, number, real, imaginary in PRINTED_ROOT.findall(text):
        try:
            value = complex(float(real), float(imaginary))
        except ValueError:
            raise MeasureError(f"{kind}({number}) is not a number pair ({real}, {imaginary})") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError(f"{kind}({number}) is not finite")
        if number in found[kind]:
            raise MeasureError(f"{kind}({number}) is printed twice")
        found[kind][number] = value
    if not found["pole"]:
        raise MeasureError(".pz printed no poles")
    for kind, values in found.items():
        numbers = sorted(int(number) for number in values)
        if numbers and numbers != list(range(1, len(numbers) + 1)):
            raise MeasureError(f".pz {kind}s are not numbered 1 to {len(numbers)}")
    return (np.array(list(found["pole"].values())), np.array(list(found["zero"].values())))


def hertz(root):
    return abs(root) / (2 * math.pi)


def pair_up(reference, model, limit_hz):
    """Pair the roots below limit_hz, nearest in log frequency first.

    A partner lies in the same half plane within a factor PARTNER_SPAN in
    frequency, and may itself lie above the limit. Returns the (reference,
    model) pairs, lowest first, and the roots below the limit left without one,
    as (side, root).
    """
    reference = [complex(root) for root in reference]
    model = [complex(root) for root in model]
    candidates = []
    for first, ours in enumerate(reference):
        for second, theirs in enumerate(model):
            if min(hertz(ours), hertz(theirs)) >= limit_hz:
                continue
            if hertz(ours) == 0 or hertz(theirs) == 0:
                distance = 0.0 if hertz(ours) == hertz(theirs) else math.inf
            else:
                distance = abs(math.log(hertz(theirs) / hertz(ours)))
            if distance <= math.log(PARTNER_SPAN) and np.sign(ours.real) == np.sign(theirs.real):
                candidates.append((distance, first, second))

    # Take the closest pairs first
    pairs = []
    used_reference, used_model = set(), set()
    for _, first, second in sorted(candidates):
        if first not in used_reference and second not in used_model:
            used_reference.add(first)
            used_model.add(second)
            pairs.append((reference[first], model[second]))

    lonely = [("ngspice", root) for index, root in enumerate(reference)
              if hertz(root) < limit_hz and index not in used_reference]
    lonely += [("model", root) for index, root in enumerate(model)
               if hertz(root) < limit_hz and index not in used_model]
    return sorted(pairs, key=lambda pair: hertz(pair[0])), lonely


def error_pct(pairs):
    """Largest relative frequency error of paired roots, in percent."""
    if not pairs:
        raise MeasureError("no roots to compare")
    return max(100 * abs(hertz(theirs) / hertz(ours) - 1) for ours, theirs in pairs)


def compare(reference_poles, reference_zeros, model_poles, model_zeros, limit_hz):
    """Worst error of poles and zeros below the limit, with the pairs and the unpaired roots.

    A root below the limit with no partner on the other side counts as an
    error of UNPAIRED_PCT, so a count mismatch still gives a figure, and fails.
    Unpaired roots are (kind, side, root).
    """
    pole_pairs, lonely_poles = pair_up(reference_poles, model_poles, limit_hz)
    zero_pairs, lonely_zeros = pair_up(reference_zeros, model_zeros, limit_hz)
    lonely = [("pole", side, root) for side, root in lonely_poles]
    lonely += [("zero", side, root) for side, root in lonely_zeros]
    errors = [100 * abs(hertz(theirs) / hertz(ours) - 1) for ours, theirs in pole_pairs + zero_pairs]
    errors += [UNPAIRED_PCT] * len(lonely)
    if not errors:
        raise MeasureError(f"no roots below {limit_hz / 1e6:.4g} MHz to compare")
    return max(errors), pole_pairs, zero_pairs, lonely
