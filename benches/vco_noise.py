"""VCO phase noise and core power"""

import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import corner  # noqa: E402
import vco_noise_lib  # noqa: E402
from corner import MeasureError  # noqa: E402


def report(name, value, digits=3):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise MeasureError(f"{name} has no value")
    corner.print_figure(name, value, decimals=digits)


def main():
    site = corner.Corner.from_env(bench="vco_noise")
    vco_noise_lib.echo_default(f"corner {site.name}, estimate from the ISF and device noise")

    # Measure the ISF and the sources, then combine them
    code = vco_noise_lib.ladder_code(site.name)
    result = vco_noise_lib.measure(str(site.workdir), str(site.header), str(site.netlist), code=code)
    parts = result["white_parts"]
    total = sum(parts.values())
    vco_noise_lib.echo_default("white noise shares: " + ", ".join(
        f"{name} {100 * value / total:.0f}%" for name, value in parts.items()))
    vco_noise_lib.echo_default("bias noise at 1 MHz: " + ", ".join(
        f"{name} {value:.1f} dBc/Hz" for name, value in result["pn_bias_parts_1mhz"].items()))
    vco_noise_lib.echo_default(f"outn against outp half a cycle later differs by {result['asymmetry'] * 1e3:.1f} mV")

    # Print the figures and the pieces behind them
    report("pn_1mhz_dbc", float(result["pn_1mhz"]), 2)
    report("core_mw", float(result["core_power"] * 1e3), 3)
    report("ladder_code", float(result["code"]), 0)
    report("vgate_v", float(result["vgate"]), 3)
    report("isf_rms", float(result["isf_rms"]), 4)
    report("isf_dc", float(result["isf_dc"]), 4)
    report("amplitude_diff_v", float(result["amplitude"]), 3)
    report("freq_ghz", float(result["freq"] / 1e9), 4)
    report("flicker_corner_khz", float(result["flicker_corner"] / 1e3), 1)
    report("band", float(result["band"]), 0)
    report("tank_rp_diff_ohm", float(2 / result["tank_conductance"]), 1)
    report("pn_isf_1mhz_dbc", float(result["pn_isf_1mhz"]), 2)
    report("pn_bias_1mhz_dbc", float(result["pn_bias_1mhz"]), 2)
    for name, value in result["pn_bias_parts_1mhz"].items():
        report(f"pn_{name}_1mhz_dbc", value, 2)
    for name, gain in result["fm_gains"].items():
        report(f"kfm_{name}_mhz_v", float(gain / 1e6), 1)


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_noise: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        corner.report_time("vco_noise", started)
