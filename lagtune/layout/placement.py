"""Placement: the order of the devices and the rows they stand in."""

from .geometry import snap

DEVICE_GAP = 2.0
GROUP_GAP = 6.0
RF_NETS = ("RFIN", "base", "mid", "out", "fb", "RFOUT")
POWER_NETS = ("VSS", "VCC")


def sequences(devices):
    """Devices for the lower rows and caps for the upper rows, the RF core first in each."""
    core = [d for d in devices if d.group == "core" or set(d.nets.values()) & set(RF_NETS)]
    rest = [d for d in devices if d not in core]
    chain = {net: index for index, net in enumerate(RF_NETS)}

    def score(device, seen=()):
        touched = [chain[net] for net in device.nets.values() if net in chain]
        if touched:
            return sum(touched) / len(touched)
        for other in core:
            shared = set(other.nets.values()) & set(device.nets.values()) - set(POWER_NETS)
            if other is not device and other not in seen and shared:
                return score(other, seen + (device,))
        return len(chain)

    position = {d.name: index for index, d in enumerate(devices)}
    groups = ["bias", "servo", "ptat", "startup"]
    core = sorted(core, key=lambda d: (score(d), position[d.name]))
    rest.sort(key=lambda d: (groups.index(d.group) if d.group in groups else len(groups), position[d.name]))
    split = lambda group, caps: [d for d in group if (d.cell == "cap_cmim") == caps]
    lower = split(core, False)

    # The cascode and the load sit in the middle of the input devices, so that mid,
    # out and fb stay short when Q1 has many instances
    inputs = [d for d in lower if {"base", "mid"} <= set(d.nets.values())]
    if inputs:
        key = score(inputs[0])
        group = [d for d in lower if score(d) == key]
        cut = next(index for index in range(len(group) // 2, len(group) + 1)
                   if index == len(group) or "base" in group[index].nets.values())
        lower = ([d for d in lower if score(d) < key] + group[:cut] +
                 [d for d in lower if score(d) > key] + group[cut:])
    return lower, split(core, True), split(rest, False), split(rest, True)


def gap(left, right):
    return GROUP_GAP if left.group != right.group else DEVICE_GAP


def run_width(feet):
    return sum(f.box.width for f in feet) + sum(gap(a, b) for a, b in zip(feet, feet[1:]))


def take(feet, width, least):
    count = max(least, 1 if feet else 0)
    while count < len(feet) and run_width(feet[:count + 1]) <= width:
        count += 1
    return count


def place_row(feet, y_edge, facing_up):
    x = 0.0
    for index, foot in enumerate(feet):
        box = foot.box
        if index:
            x += gap(feet[index - 1], foot)
        dx = snap(x - box.x0)
        dy = snap(y_edge - box.y1) if facing_up else snap(y_edge - box.y0)
        foot.offset = (dx, dy)
        x = box.x1 + dx


def rows(sequences, width):
    """Channels of a lower and an upper row each, the RF core's devices in the first."""
    channels = []
    core_lower, core_upper, rest_lower, rest_upper = sequences
    lower, upper = core_lower + rest_lower, core_upper + rest_upper
    least_lower, least_upper = len(core_lower), len(core_upper)
    while lower or upper:
        below = take(lower, width, least_lower)
        above = take(upper, width, least_upper)
        channels.append({"lower": lower[:below], "upper": upper[:above]})
        lower, upper = lower[below:], upper[above:]
        least_lower = least_upper = 0
    for channel in channels:
        place_row(channel["lower"], 0.0, facing_up=True)
        place_row(channel["upper"], 0.0, facing_up=False)
    return channels
