# CDS network at each gain setting

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Setting:
    """One gain setting of the channel."""
    gain: float
    feedback_cap: float    # Cf in use
    idle_cap: float        # idle units' plates, routes and junctions on the summing node
    noise_uv: float        # noise after CDS, pixel-referred
    flicker_weight: float  # CDS integral of 1/f for this setting's loop

    @property
    def name(self):
        return f"gain{self.gain:g}"


def settings(entries, sample_cap):
    """Settings from the targets' [[setting]] tables, checked against Cs/Cf."""
    found = []
    for entry in entries:
        setting = Setting(**entry)
        if setting.feedback_cap <= 0 or abs(sample_cap / setting.feedback_cap - setting.gain) > 1e-6 * setting.gain:
            raise ValueError(f"setting {setting.name}: Cs/Cf is {sample_cap / setting.feedback_cap:.4g}, "
                             f"not its gain of {setting.gain:g}")
        if setting.idle_cap < 0 or setting.noise_uv <= 0 or setting.flicker_weight <= 0:
            raise ValueError(f"setting {setting.name}: idle_cap, noise_uv and flicker_weight must be positive")
        found.append(setting)
    if not found or len({setting.gain for setting in found}) != len(found):
        raise ValueError("the targets need one [[setting]] table for each gain, each gain once")
    return tuple(found)


def fastest(found):
    """The lowest gain has the largest Cf, so the largest feedback factor."""
    return min(found, key=lambda setting: setting.gain)


def slowest(found):
    return max(found, key=lambda setting: setting.gain)


def summing_cap(targets, setting, input_cap):
    """Everything on the summing node: Cs, Cf, the fixed parasitics, the idle units and the
    pair's gate."""
    return targets["sample_cap"] + setting.feedback_cap + targets["sum_wiring"] + setting.idle_cap + input_cap


def feedback_factor(targets, setting, input_cap):
    return setting.feedback_cap / summing_cap(targets, setting, input_cap)


def amplify_load(targets, setting, input_cap):
    """The hold and out's parasitics, plus Cf in series with the rest of the summing node."""
    total = summing_cap(targets, setting, input_cap)
    return targets["hold_cap"] + targets["out_wiring"] + setting.feedback_cap * (total - setting.feedback_cap) / total


def settling_bound(step, error, slew_rate, tau):
    """Time to slew the whole step and then settle linearly from the whole step to the error."""
    return step / slew_rate + tau * math.log(step / error)
