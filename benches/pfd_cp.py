"""PFD, charge pump and loop filter in lock and in the band search"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import corner  # noqa: E402
import pump_lib  # noqa: E402


def report(name, value, digits=3):
    corner.print_figure(name, value, decimals=digits)


def hold_lock(vco, currents, elements, workdir, header, netlist, vdd):
    """Pump figures, lock run and spur of one band at its lock point."""
    # Place fb at the static error of the lock point
    pump = pump_lib.pump_figures(currents, at=vco["vtune"])
    iup = pump["icp_up_ua"] * 1e-6
    idn = pump["icp_dn_ua"] * 1e-6
    ioff = pump["offset_pct"] / 100 * iup
    lag = pump_lib.static_error(iup, idn, ioff, reset=0.4e-9)
    run = pump_lib.spur_run(workdir, header, netlist, vco["vtune"], lag, vco["band"], cycles=8, vdd=vdd)
    first = pump_lib.lock_figures(run, vdd, elements, analysed=4)

    # Hold again at the lag that leaves no charge over a cycle
    static = pump_lib.balanced_lag(first["lag_ns"] * 1e-9, first["charge_fc_per_cycle"] * 1e-15, iup)
    lag += static - first["lag_ns"] * 1e-9
    print(f"pfd_cp: band {vco['band']}, fb moved from {first['lag_ns']:.3f} to {static * 1e9:.3f} ns after ref",
          flush=True)
    run = pump_lib.spur_run(workdir, header, netlist, vco["vtune"], lag, vco["band"], cycles=12, vdd=vdd)
    lock = pump_lib.lock_figures(run, vdd, elements, analysed=6)
    static = pump_lib.balanced_lag(lock["lag_ns"] * 1e-9, lock["charge_fc_per_cycle"] * 1e-15, iup)
    spur = pump_lib.spur_dbc(vco["kvco"], lock["ripple"][0])
    return {"vco": vco, "pump": pump, "lock": lock, "static": static, "spur": spur}


def main():
    site = corner.Corner.from_env(bench="pfd_cp")
    workdir = str(site.workdir)
    header = str(site.header)
    netlist = str(site.netlist)
    vdd = site.vdd
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    print(f"pfd_cp: corner {site.name} at {vdd} V" + (f", mismatch sample {sample}" if sample else ""),
          flush=True)

    # Sweep the pump over its compliance range
    currents = pump_lib.pump_currents(workdir, header, netlist, vdd=vdd)
    print("pfd_cp: pump currents swept", flush=True)

    # Fit the filter elements
    impedance = pump_lib.filter_impedance(workdir, header, netlist)
    elements = pump_lib.fit_filter(impedance["freq"], impedance["z_in"], impedance["z_tune"])
    print("pfd_cp: filter fitted", flush=True)

    # Find each band the logic's search returns for 3.30 GHz, with its Kvco and lock point
    vcos = pump_lib.measure_kvco(workdir, header, netlist, vdd=vdd)

    # Hold each band in lock, and report the one with the larger spur
    held = []
    for vco in vcos:
        folder = workdir if len(vcos) == 1 else os.path.join(workdir, f"band{vco['band']}")
        held.append(hold_lock(vco, currents, elements, folder, header, netlist, vdd))
    for item in held:
        print(f"pfd_cp: band {item['vco']['band']}, spur {item['spur']:.2f} dBc", flush=True)
    worst = max(held, key=lambda item: item["spur"])
    vco, pump, lock, static, spur = (worst[name] for name in ("vco", "pump", "lock", "static", "spur"))
    iup = pump["icp_up_ua"] * 1e-6
    print("pfd_cp: lock run measured", flush=True)

    report("ref_spur_dbc", spur, 2)
    report("ripple_mv", lock["ripple"][0] * 1e3, 4)
    report("kvco_mhz_per_v", vco["kvco"] / 1e6, 1)
    report("vtune_lock_v", vco["vtune"])
    report("band", vco["band"], 0)
    for other in held:
        if other is not worst:
            report("band_other", other["vco"]["band"], 0)
            report("ref_spur_dbc_other", other["spur"], 2)
    for name in ("icp_up_ua", "icp_dn_ua", "offset_pct", "updn_mismatch_pct", "updn_mismatch_worst_pct",
                 "offset_min_pct", "icp_spread_pct"):
        report(name, pump[name])
    report("reset_pulse_ps", lock["reset_pulse_ps"], 1)
    report("pfd_uw", lock["pfd_uw"], 1)
    report("sampler_uw", lock["sampler_uw"], 1)
    report("pump_uw", lock["pump_uw"], 1)
    report("static_error_ns", static * 1e9)
    report("residual_charge_fc", lock["charge_fc_per_cycle"], 2)
    report("r1_kohm", elements["r1"] / 1e3)
    report("c1_pf", elements["c1"] * 1e12, 2)
    report("c2_pf", elements["c2"] * 1e12)
    report("r3_kohm", elements["r3"] / 1e3)
    report("c3_pf", elements["c3"] * 1e12)
    report("icp_r1_over_vdd", iup * elements["r1"] / vdd, 4)

    # Sweep the lock window and try the band search at the corners only
    if sample:
        print("pfd_cp: mismatch sample, lock window and band search not run", flush=True)
    else:
        early, late = pump_lib.window_run(workdir, header, netlist, vctrl=vco["vtune"], vdd=vdd)
        window = pump_lib.window_figures(early, late, static)
        report("window_early_ns", early * 1e9)
        report("window_late_ns", late * 1e9)
        report("window_margin_ns", window["window_margin_ns"])
        report("window_exit_cycles", window["window_exit_cycles"], 0)

        # Hold the preset with fb at the search ratio, pump disabled and enabled
        search = pump_lib.search_run(workdir, header, netlist, vdd=vdd)
        disabled = pump_lib.search_offset(search["time"], search["off"], search["preset"])
        enabled = pump_lib.search_offset(search["time"], search["on"], search["preset"])
        share = pump_lib.dn_share(search["time"], search["dn"], vdd)
        print(f"pfd_cp: band search at ratio {pump_lib.SEARCH_RATIO}, DN high {100 * share:.0f}% of the time, "
              f"vtune {1e3 * disabled:+.3f} mV from the preset with the pump disabled and "
              f"{1e3 * enabled:+.1f} mV with it enabled", flush=True)
        report("search_offset_mv", abs(disabled) * 1e3)


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print(f"pfd_cp: failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        corner.report_time("pfd_cp", started)
