import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tavac import deck, measure, model


def transistor_codes(folder, vdd):
    image = deck.ROOT / "build" / "rtl" / "tavac_control.vvp"
    if not image.is_file():
        raise deck.SimulationError(f"{image} is not built")
    link = folder / "tavac_control.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    # ngspice lowers the case of a path in sim_args, so the image is reached through a link here
    top = deck.top_level().replace(str(image), "./tavac_control.vvp")
    # inside the bench's own 60 minutes
    deck.run("convert_dc", top + "\n" + deck.body(deck.ROOT / "benches" / "convert_dc.sp"), folder, minutes=55)
    found = measure.conversions(measure.read_trace(folder / measure.TRACE), vdd)
    if len(found) != 8:
        raise measure.MeasureError(f"{len(found)} conversions, not 8")
    _, codes, volts = (np.array(column) for column in zip(*found))
    return volts, codes


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        farads_per_um2, shrink_um, _ = model.kit_capacitor(header, "agreement")
        array = model.read_array(netlist, farads_per_um2, shrink_um)
        # the two runs share nothing, so they go side by side
        with ThreadPoolExecutor(2) as pool:
            weighed = pool.submit(model.cdac_weights, folder)
            converted = pool.submit(transistor_codes, folder, vdd)
            _, weights, _ = weighed.result()
            volts, codes = converted.result()
    except (KeyError, ValueError, model.ModelError, measure.MeasureError, deck.SimulationError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    side = model.simulated_side(weights, model.weighed_gain(weights), array)
    predicted = model.convert(side, side, volts)
    for level, (transistor, behavioural) in enumerate(zip(codes, predicted)):
        print(f"level{level}: {volts[level]:+.4f} V transistors {transistor} model {behavioural}")
    print(f"code_difference_lsb = {np.max(np.abs(codes - predicted)) / measure.STEPS_PER_LSB:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
