import os
import sys

import numpy as np

from argot import decks, estimator

CYCLES = 12
START_EDGES = 3
# modes bench frame kinds
FRAMES = ["refresh", "short", "refresh", "short", "short"]
BEFORE = 1
AFTER = 3
CANCEL_FRAME = 2
FIRST_CANCEL_CYCLE = 5
# the step comes a few ns after the edge; record points are 1 ns apart
SETTLE_S = 2e-9
# loopgain deck at tt: 10 mV on inp gives dec = 1 and steps v(bp) - v(bn) by -60.2 mV in the first
# cancellation cycle; at 1 mV the step is 5.7 mV a mV, so small offsets read about 5% low
STEP_PER_MV = -6.02e-3
# the first step sees the offset with the second stage open, off the latch's by the static
# residual: 0.49 mV worst of 30 samples at ff_hot on the extracted core
RESIDUAL_BOUND_MV = 0.5
COLUMNS = ["v(clk)", "v(rst_n)", "v(raw)", "v(raw_valid)", "v(vdd)", "v(xargot.bp)",
           "v(xargot.bn)", "v(xargot.pre)", "v(xargot.cal)"]


def read_table(path):
    return decks.read_table(path, COLUMNS)


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    return time[found]


def level(record, name, at):
    """Logic level of a column at time at; a level between 20% and 80% of the supply is an error."""
    time = record["time"]
    value = np.interp(at, time, record[name]) / np.interp(at, time, record["v(vdd)"])
    if 0.2 < value < 0.8:
        raise ValueError("%s at %.4g s is %.2f of the supply, not a logic level" % (name, at, value))
    return int(value >= 0.8)


def cycles(record):
    """Start, sample and end times of each cycle from the third rising edge after reset; the last may end with the record."""
    time = record["time"]
    half = np.median(record["v(vdd)"]) / 2
    release = crossings(time, record["v(rst_n)"], half, True)
    if len(release) == 0:
        raise ValueError("rst_n never rises in the record")
    rises = crossings(time, record["v(clk)"], half, True)
    falls = crossings(time, record["v(clk)"], half, False)
    rises = rises[rises > release[0]][START_EDGES - 1:]
    table = []
    for index, start in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        later = falls[(falls > start) & (falls < end)]
        if len(later) == 0:
            if index + 1 == len(rises):
                break
            raise ValueError("no falling clock edge in the cycle from %.4g s" % start)
        table.append((start, later[0], end))
    needed = (len(FRAMES) - 1) * CYCLES + 1
    if len(table) < needed:
        raise ValueError("%d clock cycles after the reset, %d needed" % (len(table), needed))
    return table[:len(FRAMES) * CYCLES]


def figures(record):
    table = cycles(record)
    time = record["time"]
    half_vdd = record["v(vdd)"] / 2
    samples = [(level(record, "v(raw)", sample), level(record, "v(raw_valid)", sample))
               for _, sample, _ in table]
    kinds = [FRAMES[index // CYCLES] for index in range(len(table))]

    # raw_valid in refresh frames
    refresh_valid = 0
    for (start, _, end), kind in zip(table, kinds):
        if kind != "refresh":
            continue
        inside = (time > start + SETTLE_S) & (time < end)
        if np.any(record["v(raw_valid)"][inside] > half_vdd[inside]):
            refresh_valid += 1

    # a frame's decisions show from its cycle 1 to the next frame's cycle 0
    def decisions(frame):
        chosen = []
        for index in range(frame * CYCLES + 1, (frame + 1) * CYCLES + 1):
            if index < len(samples) and samples[index][1]:
                chosen.append(samples[index][0])
        return chosen

    before = decisions(BEFORE)
    after = decisions(AFTER)
    if not before or not after:
        raise ValueError("no valid decision before or after the release (%d, %d)" % (len(before), len(after)))

    # TM_RAW holds precharge on and pump off in frames 0 and 1
    raw_cycles = table[:2 * CYCLES]
    cal_raw = sum(level(record, "v(xargot.cal)", sample) for _, sample, _ in raw_cycles)
    pre_low_raw = sum(1 - level(record, "v(xargot.pre)", sample) for _, sample, _ in raw_cycles)

    # first cancellation step
    start, _, end = table[CANCEL_FRAME * CYCLES + FIRST_CANCEL_CYCLE]
    difference = record["v(xargot.bp)"] - record["v(xargot.bn)"]
    step = np.interp(end - SETTLE_S, time, difference) - np.interp(start, time, difference)

    result = {
        "raw_decisions_before": len(before),
        "raw_ones_before": float(np.mean(before)),
        "raw_decisions_after": len(after),
        "raw_ones_after": float(np.mean(after)),
        "refresh_valid_count": refresh_valid,
        "raw_frames_cal_cycles": cal_raw,
        "raw_frames_pre_low_cycles": pre_low_raw,
        "first_step_mv": 1e3 * step,
        "first_step_offset_mv": step / STEP_PER_MV,
    }
    sign = raw_offset_sign(result["first_step_offset_mv"], result["raw_ones_after"])
    if sign:
        result["raw_offset_sign"] = sign
        result["raw_sign_match"] = int((result["raw_ones_before"] - 0.5) * sign > 0)
    return result, samples


def raw_offset_sign(cancel_mv, ones_after):
    """Sign of the first step's offset plus the residual, or 0 where the residual's bound leaves it open."""
    step_sign = int(np.sign(cancel_mv))
    residual_sign = int(np.sign(ones_after - 0.5))
    if abs(cancel_mv) >= RESIDUAL_BOUND_MV or step_sign == residual_sign:
        return step_sign
    return 0


def main(folder):
    record = read_table(os.path.join(folder, "modes_record.txt"))
    result, samples = figures(record)
    estimator.write_record(os.path.join(folder, "raw_record.txt"), samples)
    for name, value in result.items():
        if isinstance(value, float):
            print("%s = %.4f" % (name, value))
        else:
            print("%s = %d" % (name, value))
    if "raw_offset_sign" not in result:
        print("modes: the first step's offset, %.3f mV, lies within the residual's bound and against"
              " the residual's sign, so the raw offset's sign is not known" % result["first_step_offset_mv"],
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(decks.command("modes", main))
