import os
import sys

import numpy as np

from argot import controller_power, decks, linearity, model

POINTS = 16
CODE_DELAY_S = 20e-9
SAMPLE_LEAD_S = 850e-9
BITS = ["v(dout%d)" % bit for bit in range(9, -1, -1)]
COLUMNS = ["v(done)"] + BITS + ["v(vinp)", "v(vinn)", "v(vdd)"]
SOURCES = ["vdd", "vrefp", "vrefn", "vcm"]


def read_table(path):
    return decks.read_table(path, COLUMNS)


def conversions(record):
    """Input voltage and code of each conversion, one per rising edge of done."""
    time = record["time"]
    half = record["v(vdd)"] / 2
    high = record["v(done)"] > half
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    inputs, codes = [], []
    for edge in edges:
        at_code = np.searchsorted(time, time[edge] + CODE_DELAY_S)
        at_input = np.searchsorted(time, time[edge] - SAMPLE_LEAD_S)
        if at_code >= len(time) or at_input <= 0:
            raise ValueError("done at %.4g s lies too near the end of the record" % time[edge])
        code = 0
        for name in BITS:
            level = record[name][at_code] / record["v(vdd)"][at_code]
            if 0.2 < level < 0.8:
                raise ValueError("%s at %.4g s is %.2f of the supply, not a logic level" % (name, time[at_code], level))
            code = 2 * code + (level >= 0.8)
        inputs.append(record["v(vinp)"][at_input] - record["v(vinn)"][at_input])
        codes.append(code)
    return np.array(inputs), np.array(codes)


def read_power(path):
    power = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise ValueError("%s: unreadable line %r" % (path, line))
            power[fields[0]] = float(fields[1])
    missing = [name for name in SOURCES if name not in power]
    if missing:
        raise ValueError("%s: no power for %s" % (path, " ".join(missing)))
    return power


def main(folder):
    inputs, codes = conversions(read_table(os.path.join(folder, "adc_record.txt")))
    if len(codes) != POINTS:
        raise ValueError("%d conversions in the record, %d expected" % (len(codes), POINTS))
    for number, (vin, code) in enumerate(zip(inputs, codes)):
        print("point %d: vin %.6f V code %d" % (number, vin, code))
    print("code_error_lsb = %.4f" % abs(linearity.endpoint_error_lsb(inputs, codes)))
    print("offset_mv = %.4f" % abs(1e3 * linearity.offset_v(inputs, codes)))

    power = read_power(os.path.join(folder, "adc_power.txt"))
    analog_uw = 1e6 * sum(abs(power[name]) for name in SOURCES)
    print("analog_power_uw = %.3f" % analog_uw)

    # no estimate leaves power_uw unprinted, so its row fails rather than reads low
    try:
        controller = controller_power.controller_power(os.path.join(folder, "controller.vcd"))
    except controller_power.PowerError as error:
        print("adc_dc: no controller power estimate: %s" % error, file=sys.stderr)
        return 0
    print("controller_power_uw = %.3f" % controller["controller_power_uw"])
    print("power_uw = %.3f" % (analog_uw + controller["controller_power_uw"]))
    return 0


def agreement(folder):
    """Largest difference of the model's codes from the transistors' for the same inputs, noise left out."""
    inputs, codes = conversions(read_table(os.path.join(folder, "adc_record.txt")))
    converter, _ = model.blocks(folder)
    found = model.convert(converter, model.INPUT_COMMON_V + inputs / 2, model.INPUT_COMMON_V - inputs / 2)
    for number, code in enumerate(found):
        print("model point %d: code %d" % (number, code))
    return int(np.max(np.abs(found - codes)))


def simulate(folder):
    """The converter deck, its figures, then the model's blocks at the same corner and sample."""
    decks.run("benches/adc_dc.sp", folder, "adc_dc")
    status = main(folder)
    print("code_diff_lsb = %d" % agreement(folder))
    return status


if __name__ == "__main__":
    sys.exit(decks.command("adc_dc", simulate))
