# ------------------------------------------------------------------------------
# rounds.py  work units and lead decisions shared by every job
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

from katrace.characterise import power

# An output event is measured after one unmeasured event of the same kind where that moves its
# energy by more than this, found at one point of each arc and state (pJ, share).
LEAD_FLOOR = 0.0001
LEAD_SHARE = 0.005


@dataclass
class Unit:
    """One transient (or one deck) of a round and what its results feed. seconds is its share of
    its deck's time, by transients."""
    kind:  str
    key:   tuple
    lines: list
    names: list
    run:   object = None
    deck:  str | None = None
    count: int = 1
    place: str = ""
    optional: list = field(default_factory=list)
    seconds: float = 0.0


class Rounds:
    """What the rounds of a cell's job and a flop's job share."""

    def note(self, kind, figure, where):
        """Count the runs of each kind and keep the largest settle figure among their windows, with
        where it was found."""
        seen = self.settle.setdefault(kind, {"runs": 0, "largest": 0.0, "where": ""})
        seen["runs"] += 1
        if figure > seen["largest"]:
            seen["largest"], seen["where"] = figure, where.strip()


def moved(plain, led, names=power.POWER):
    """How far a leading event moves either energy of an arc, in pJ."""
    return max(abs(plain[name] - led[name]) for name in names)


def needs_lead(plain, led, names=power.POWER):
    """Whether a leading event moves either energy of an arc by more than the bound."""
    size = max(abs(led[name]) for name in names)
    return moved(plain, led, names) > max(LEAD_SHARE * size, LEAD_FLOOR)
