from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cellbench, corners
from .output import note


class StudyError(ValueError):
    pass


@dataclass
class Summary:
    gm: dict                # corner -> Gm at the fixed code, S
    noise: dict             # corner -> differential noise current at 100 kHz, A/rtHz
    supply: dict            # corner -> cell supply at the fixed code, A
    gm_spread: float
    notch_spread: float
    gm_low: str
    gm_high: str
    noise_worst: str
    supply_worst: str
    supply_growth: float
    targets: dict

    def figures(self):
        return {
            "gm_spread": self.gm_spread,
            "notch_spread": self.notch_spread,
            "gm2_noise_pa": self.noise[self.noise_worst] * 1e12,
            "supply_growth": self.supply_growth,
        }

    def misses(self):
        """Targets that a figure exceeds, with the figure."""
        figures = self.figures()
        return {name: figures[name] for name, limit in self.targets.items() if not figures[name] <= limit}


def extreme(values, pick):
    """Key of the largest (pick=max) or smallest (pick=min) value; every value must be a positive number."""
    if not values:
        raise StudyError("no values to compare")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or value != value or not value > 0:
            raise StudyError(f"{key}: {value!r} is not a positive number")
    ordered = sorted(values, key=lambda key: values[key])
    return ordered[-1] if pick is max else ordered[0]


def summarize(gm, noise, supply, study, typical="tt"):
    """Spread of Gm at a fixed code, the notch spread it implies, the worst noise and the supply growth."""
    if set(gm) != set(noise) or set(gm) != set(supply):
        raise StudyError("Gm, noise and supply must cover the same corners")
    if typical not in supply:
        raise StudyError(f"no {typical} corner to take the supply growth from")
    low, high = extreme(gm, min), extreme(gm, max)
    worst_noise = extreme(noise, max)
    worst_supply = extreme(supply, max)
    gm_spread = gm[high] / gm[low]
    return Summary(gm, noise, supply, gm_spread, gm_spread * study.mim_spread, low, high, worst_noise,
                   worst_supply, supply[worst_supply] / supply[typical], study.targets)


def run(size, law, cells, folder, input_cm, output_cm, jobs=2, corner_list=None, replica_sources=None,
        tail="ideal", string_top=None):
    """The cell bench at every corner of the specification, jobs at a time.

    replica_sources maps a corner to a fixed source voltage for the
    replica, standing for a reference shared with another cell.
    """
    corner_list = corner_list or corners.read()
    folder = Path(folder)

    def one(corner):
        source = None if replica_sources is None else replica_sources[corner.name]
        result = cellbench.run_gm_unit(size, law, corner, folder / corner.name, cells, input_cm, output_cm,
                                       replica_source=source, tail=tail, string_top=string_top)
        note(f"    {corner.name}: Gm {result.gm_middle * 1e6:.2f} uS at the middle code")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corner_list))
    return {result.corner: result for result in results}


def summary_of(results, study):
    return summarize({name: r.gm_middle for name, r in results.items()},
                     {name: r.noise_at(study.noise_frequency) for name, r in results.items()},
                     {name: r.supply for name, r in results.items()}, study)
