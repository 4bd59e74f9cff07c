"""Open-loop phase sweep of model lanes"""

import re

from farpel import model, prbs, wakeup

PHASES = 64
RESET_WORDS = 2
SETTLE_WORDS = 12
EVAL_WORDS = 16


def lane_seeds(path=None):
    """Each lane's PRBS7 seed from lane_seed in the package, lane 0 first and the default case last."""
    path = path or wakeup.package_path()
    text = path.read_text()
    body = re.search(r"function\s+automatic\s+logic\s*\[14:0\]\s*lane_seed\b(.*?)endfunction", text, re.S)
    if body is None:
        raise ValueError(f"{path} holds no lane_seed function")
    cases = re.findall(r"^\s*(\d+|default)\s*:\s*begin\s+seed7\s*=\s*7'h([0-9A-Fa-f]+)\s*;", body.group(1), re.M)
    labels = [label for label, _ in cases]
    if labels != [*map(str, range(len(cases) - 1)), "default"] or len(cases) < 2:
        raise ValueError(f"lane_seed in {path} does not read as cases 0, 1 ... default: {labels}")
    seeds = [int(value, 16) for _, value in cases]
    if 0 in seeds:
        raise ValueError(f"lane_seed in {path} gives a zero PRBS7 seed")
    return seeds


def prbs7_clean(bits):
    """True when every bit follows x^7 + x^6 + 1 from the seven before it, at any offset."""
    return len(bits) > 7 and all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def open_points(link, pw_codes, trims_even, trims_odd, phases=range(PHASES)):
    """For each phase code, which lanes of a fresh copy of link receive clean PRBS7 at the given codes.

    Every point gets a link of its own with the same lane parameters, so no point inherits the
    divider or line state of another. The lane runs open loop with no logic: its divider is held
    for RESET_WORDS, SETTLE_WORDS pass, and the next EVAL_WORDS words of decisions (256 bits) must
    be clean PRBS7, as a training point demands.

    Each lane sends PRBS7 from its own lane seed, as the logic does while it trains. The same
    stream on every lane would give each victim a crosstalk pattern in step with its own bits,
    which moves the eye's edges by a phase code against the trained link.
    """
    params = [lane.as_dict() for lane in link.lanes]
    lanes = len(params)
    seeds = lane_seeds()
    if lanes > len(seeds):
        raise ValueError(f"{lanes} lanes but the package seeds only {len(seeds)}")
    count = RESET_WORDS + SETTLE_WORDS + EVAL_WORDS + 8
    streams = [prbs.prbs(7, 16 * count, seed) for seed in seeds[:lanes]]
    words = [[int(sum(int(bit) << index for index, bit in enumerate(bits[16 * word:16 * word + 16])))
              for bits in streams] for word in range(count)]
    table = {}
    for phase in phases:
        fresh = model.Link(link.tables, lanes=lanes, lane_params=params, blocks=link.blocks)
        fresh.phases = link.phases
        delivered = [[] for _ in range(lanes)]
        for word, values in enumerate(words):
            events = fresh.clock(values, pw_codes, True, [phase] * lanes, trims_even, trims_odd,
                                 False, True, word < RESET_WORDS)
            if word >= RESET_WORDS + SETTLE_WORDS:
                for lane in range(lanes):
                    delivered[lane] += [(even, odd) for _, even, odd in events[lane]]
        table[phase] = [prbs7_clean(wakeup.pair_bits(pairs[:EVAL_WORDS])) and len(pairs) >= EVAL_WORDS
                        for pairs in delivered]
    return table


def runs(open_phases):
    """(first, last) of every run of open phase codes, in order."""
    found, start = [], None
    for phase in range(PHASES + 1):
        here = phase < PHASES and open_phases[phase]
        if here and start is None:
            start = phase
        elif not here and start is not None:
            found.append((start, phase - 1))
            start = None
    return found


def widest_interior(open_phases):
    """The widest runs that touch neither phase 0 nor phase 63, all of them on a tie."""
    interior = [run for run in runs(open_phases) if run[0] > 0 and run[1] < PHASES - 1]
    if not interior:
        return []
    width = max(last - first for first, last in interior)
    return [run for run in interior if run[1] - run[0] == width]
