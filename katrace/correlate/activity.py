# ------------------------------------------------------------------------------
# activity.py  activity vector of the adder's energy run
# ------------------------------------------------------------------------------
import argparse
import random
import re
import sys
from pathlib import Path

from katrace import KatraceError

BITS = 4

# The carry ripples up through all four bits when cin rises under a = 0000, b = 1111, and
# back down when it falls. The vector opens and closes on that rest value: the first two
# cycles load the flops before the window, and three equal cycles at each end leave every net
# of the design at the same level when the window closes as when it opens, so the energy stored
# on the wires is the same at both ends. The last cycle then holds clock edges and nothing else.
REST   = (0b0000, 0b1111, 0)
RIPPLE = (0b0000, 0b1111, 1)
LEAD   = 3
IDLE   = 3

LINE = re.compile(r"^(?P<a>[01]{4}) (?P<b>[01]{4}) (?P<cin>[01])$")
SEED = re.compile(r"^# seed (?P<seed>\d+), (?P<count>\d+) cycles$")


def draw(seed, count):
    """A cycle list of (a, b, cin): the rest value three times, the carry ripple up and back,
    random cycles and the rest value three times."""
    least = LEAD + 2 + IDLE
    if count < least:
        raise KatraceError(f"a vector of {count} cycles cannot hold the lead, the ripple and the idle end "
                           f"({least} cycles)")
    generator = random.Random(seed)
    middle = [(generator.randrange(1 << BITS), generator.randrange(1 << BITS), generator.randrange(2))
              for _ in range(count - least)]
    return [REST] * LEAD + [RIPPLE, REST] + middle + [REST] * IDLE


def ports(cycle):
    """{port: level} of one (a, b, cin) cycle, for the adder's scalar ports."""
    a, b, cin = cycle
    levels = {f"a{bit}": a >> bit & 1 for bit in range(BITS)}
    levels |= {f"b{bit}": b >> bit & 1 for bit in range(BITS)}
    return levels | {"cin": cin}


def text(name, seed, cycles):
    lines = ["# ------------------------------------------------------------------------------",
             f"# {name}  activity vector of adder4, written by python -m katrace.correlate.activity",
             "# ------------------------------------------------------------------------------",
             f"# seed {seed}, {len(cycles)} cycles",
             "# a (a3..a0) b (b3..b0) cin, one cycle a line"]
    lines += [f"{a:04b} {b:04b} {cin}" for a, b, cin in cycles]
    return "\n".join(lines) + "\n"


def read(path):
    """The seed and the cycles of a vector file. Its cycle count must match its seed line, and it
    must hold the ripple both ways and the idle end."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no activity vector {path}")
    seed, count, cycles = None, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if (found := SEED.match(line)):
            seed, count = int(found["seed"]), int(found["count"])
        elif line.startswith("#") or not line.strip():
            continue
        elif (found := LINE.match(line)):
            cycles.append((int(found["a"], 2), int(found["b"], 2), int(found["cin"])))
        else:
            raise KatraceError(f"{path}:{number}: unread line {line[:80]!r}")
    if seed is None:
        raise KatraceError(f"{path} names no seed")
    if count != len(cycles):
        raise KatraceError(f"{path} holds {len(cycles)} cycles, its seed line {count}")
    if cycles != draw(seed, count):
        raise KatraceError(f"{path} is not the vector that seed {seed} draws")
    return seed, cycles


def idle_from(cycles):
    """The last cycle, whose clock edges move no flop, once the vector is seen to end in IDLE
    equal cycles."""
    if len(cycles) < IDLE or len(set(cycles[-IDLE:])) != 1:
        raise KatraceError(f"the vector does not end in {IDLE} equal cycles")
    return len(cycles) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.correlate.activity",
                                     description="Write the adder's activity vector for a seed.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--out", required=True, help="the vector file to write")
    options = parser.parse_args(argv)
    try:
        out = Path(options.out)
        out.write_text(text(out.name, options.seed, draw(options.seed, options.cycles)))
    except KatraceError as error:
        print(f"katrace.correlate.activity: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
