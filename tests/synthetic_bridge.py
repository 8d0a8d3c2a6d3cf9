"""Synthetic bridge waveforms with known figures, for the measurement tests."""

import numpy as np

VDD = 3.3
MID = VDD / 2
THRESHOLD = 0.030
SLOPE = 0.2e-3 / 1e-9
RELEASE = 1e-6
DRIVE_START = 6e-6
STEP = 0.1e-9
# channel current of a switch whose gate is fully on
CHANNEL_A = 0.05


def ramp(time, centre, low, high, width=1e-9):
    """A linear edge from low to high centred at centre."""
    share = np.clip((time - centre) / width + 0.5, 0, 1)
    return low + (high - low) * share


def bridge(peak_delay=20e-9, valley_delay=10e-9, dead_fall=4e-9, dead_rise=6e-9,
           cycles=16, entry_gap=0.2e-6, supply_ma=(2.0, 0.5), mode="idle", centre=0.0, hard=None,
           step=None):
    """Build the vectors of an idle run; the sense turns exactly a delay after each threshold crossing.

    The band is centred on centre (V of sense, A of coil current), and the coil current follows the
    sense at 1 mV/mA. Edges of the kind hard ("rise" or "fall") move the switch node only after the
    incoming gate has turned on; the others move it 2 ns after the outgoing gate. A step of
    (cycles before it, centre, hard) moves the band halfway up the rising ramp after those cycles.
    """
    top, bottom = centre + THRESHOLD, centre - THRESHOLD
    thresholds = [(0.0, top, bottom)]

    # events of the loop, low side on first
    edges = [("fall", DRIVE_START, False)]
    sense = [(DRIVE_START, 0.0)]
    level, direction, now = 0.0, -1, DRIVE_START
    for index in range(2 * cycles + 1):
        if direction < 0:
            cross = now + max(level - bottom, 0.0) / SLOPE
            turn = cross + valley_delay
            level -= SLOPE * (turn - now)
            edges.append(("rise", turn, hard == "rise"))
        else:
            if step and index == 2 * step[0] + 1:
                at = now + 0.5 * max(top - level, 0.0) / SLOPE
                _, centre, hard = step
                top, bottom = centre + THRESHOLD, centre - THRESHOLD
                thresholds.append((at, top, bottom))
            cross = now + max(top - level, 0.0) / SLOPE
            turn = cross + peak_delay
            level += SLOPE * (turn - now)
            edges.append(("fall", turn, hard == "fall"))
        sense.append((turn, level))
        direction, now = -direction, turn
    entry = now + entry_gap if mode == "idle" else None
    stop = (entry if entry else now) + 0.5e-6
    time = np.arange(0, stop, STEP)

    # sense, switch node and gates
    sense_t, sense_v = zip(*sense)
    sns_rel = np.interp(time, sense_t, sense_v)
    if entry:
        sns_rel = np.where(time > entry, sns_rel[np.searchsorted(time, entry)], sns_rel)
    sw = np.full_like(time, MID)
    gp = np.full_like(time, VDD)
    gn = np.zeros_like(time)
    for kind, at, hard_edge in edges:
        after = time >= at - 12e-9
        dead = dead_fall if kind == "fall" else dead_rise
        turn_off = at - 0.5e-9 - dead if hard_edge else at - 2e-9
        if kind == "fall":
            sw = np.where(after, ramp(time, at, VDD if at > DRIVE_START else MID, 0), sw)
            gp = np.where(after, ramp(time, turn_off, 0 if at > DRIVE_START else VDD, VDD), gp)
            gn = np.where(after, ramp(time, turn_off + dead, 0, VDD), gn)
        else:
            sw = np.where(after, ramp(time, at, 0, VDD), sw)
            gn = np.where(after, ramp(time, turn_off, VDD, 0), gn)
            gp = np.where(after, ramp(time, turn_off + dead, VDD, 0), gp)
    if entry:
        off = time >= entry + 5e-9
        gp = np.where(off, np.maximum(gp, ramp(time, entry + 8e-9, 0, VDD)), gp)
        gn = np.where(off, np.minimum(gn, ramp(time, entry + 8e-9, VDD, 0)), gn)

    # thresholds, stepped where the band moves
    top = np.full_like(time, thresholds[0][1])
    bottom = np.full_like(time, thresholds[0][2])
    for at, new_top, new_bottom in thresholds[1:]:
        top = np.where(time >= at, new_top, top)
        bottom = np.where(time >= at, new_bottom, bottom)

    # supplies, pins and sources
    out = np.full_like(time, MID)
    pd = ramp(time, RELEASE, 1.2, 0, 5e-9)
    if entry:
        pd = np.where(time > entry - 5e-9, ramp(time, entry, 0, 1.2, 5e-9), pd)
    drv_en = ramp(time, DRIVE_START - 1e-9, 0, VDD)
    return {
        "time": time,
        "v(sw)": sw,
        "v(vddh)": np.full_like(time, VDD),
        "v(pgnd)": np.zeros_like(time),
        "v(xdut.xcore.sns)": out + sns_rel,
        "v(fb)": out,
        "v(vthp)": out + top,
        "v(vthv)": out + bottom,
        "v(thp_s)": out + top,
        "v(thv_s)": out + bottom,
        "v(out)": out,
        "v(xdut.xcore.gp)": gp,
        "v(xdut.xcore.gn)": gn,
        "v(pd)": pd,
        "v(xdut.xcore.drv_en_h)": drv_en,
        "i(vsuph)": np.full_like(time, -supply_ma[0] * 1e-3),
        "i(vsupl)": np.full_like(time, -supply_ma[1] * 1e-3),
        "i(lcoil)": sns_rel,
        "i(@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids])": -CHANNEL_A * np.clip((VDD - gp) / VDD, 0, 1),
        "i(@n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids])": CHANNEL_A * np.clip(gn / VDD, 0, 1),
    }
